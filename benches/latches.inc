* LATCHES AT THEIR RUNNING LEVELS
* Undecided level shifters and latches can settle in power-down. With sel at 0 the buffer is off.
.nodeset v(xdut.xmacro.pd_hv)=0 v(xdut.xmacro.pd_hv_b)={vdd}
.nodeset v(xdut.xmacro.bufoff_hv)={vdd} v(xdut.xmacro.bufoff_hv_b)=0
.nodeset v(xdut.xmacro.swap_b_hv)={vdd} v(xdut.xmacro.swap_hv)=0
.nodeset v(xdut.xmacro.xbuffer.normal)={vdd} v(xdut.xmacro.xbuffer.swapped)=0
.nodeset v(xdut.xmacro.xstartup.run)={vdd} v(xdut.xmacro.xstartup.run_b)=0 v(xdut.xmacro.isense)={vdd}
.nodeset v(xdut.xmacro.xprereg.bias_ready)={vdd} v(xdut.xmacro.xprereg.up_mirror)={running_up_mirror}
* The start-up's health detector sits high and its re-arm paths low once the core runs.
.nodeset v(xdut.xmacro.xstartup.health)={running_vreg} v(xdut.xmacro.xstartup.timer)={running_vreg}
.nodeset v(xdut.xmacro.xstartup.starved)=0 v(xdut.xmacro.xstartup.brown)=0 v(xdut.xmacro.xstartup.lost)=0
* Once settled its detectors run on nanoamperes, and the nodes below were left to gmin stepping,
* which at tt landed in the zero-current state.
.nodeset v(xdut.xmacro.xstartup.settled)={vdd} v(xdut.xmacro.xstartup.settle_feed)={vdd}
.nodeset v(xdut.xmacro.xstartup.health_mid)={running_vreg} v(xdut.xmacro.xstartup.health_feed)={vdd - 0.55}
.nodeset v(xdut.xmacro.xstartup.brown_tail)={running_vref + 0.38} v(xdut.xmacro.xstartup.brown_mirror)=0.45
.nodeset v(xdut.xmacro.xstartup.brown_feed)={vdd - 0.55}
.nodeset v(xdut.xmacro.xstartup.trickle1)={vdd} v(xdut.xmacro.xstartup.trickle2)={vdd}
.nodeset v(xdut.xmacro.xstartup.trickle3)={vdd} v(xdut.xmacro.xstartup.trickle4)={vdd - 0.1}
.nodeset v(xdut.xmacro.xstartup.trickle5)={vdd - 0.1} v(xdut.xmacro.xstartup.trickle6)={vdd - 0.1}
.nodeset v(xdut.xmacro.xstartup.trickle7)={vdd - 0.2}
* The pre-regulator's amplifier, whose large devices left the operating point to the transient
* fallback, which lands in the zero-current state. The decks take these levels from their wake-up.
.nodeset v(xdut.xmacro.xprereg.up_in)={running_amp_in} v(xdut.xmacro.xprereg.down_in)={running_amp_in}
.nodeset v(xdut.xmacro.xprereg.tail)={running_tail}
