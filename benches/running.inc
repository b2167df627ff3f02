* RUNNING STATE
* The core is self-biased and the pass gate is held at vddio until the core's bias exists, so an
* operating point found from scratch is the zero-current state. Each deck first wakes the macro
* in a transient and then sets these parameters to its last values, so the operating point at
* the corner starts from the running state. With the supply nodes alone the operating point at
* ss fell into the zero-current state, so the loop nodes are set too.
.param running_vreg=1.8 running_vref=0.8 running_kick=0.56 running_prereg=2 running_gate=2
.nodeset v(xdut.vreg)={running_vreg} v(vref)={running_vref} v(xdut.xmacro.kick)={running_kick}
.nodeset v(xdut.xmacro.ibias_prereg)={running_prereg} v(xdut.prereg_gate)={running_gate}
.param running_ve1=0.7 running_r1_top=0.7 running_r2_top=0.7 running_ctat_gate=0.6
.param running_gain_ptat=0.5 running_gain_ctat=0.6
.param running_amp_in=0.95 running_tail=2 running_up_mirror=2
.nodeset v(xdut.xmacro.ve1)={running_ve1} v(xdut.xmacro.r1_top)={running_r1_top}
+ v(xdut.xmacro.xcore.r2_top)={running_r2_top} v(xdut.xmacro.xcore.ctat_gate)={running_ctat_gate}
+ v(xdut.gain_ptat)={running_gain_ptat} v(xdut.gain_ctat)={running_gain_ctat}

* With the default limit of 100 iterations, the operating point at ss and ff falls through
* dynamic gmin stepping into true gmin stepping, which lands in the zero-current state.
.option itl1=1000
