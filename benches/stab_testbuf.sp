arlumo test buffer stability
.include ../netlist/arlumo.spice
.include drive.inc
.include static.inc

* vref routed to the buffer
.param sel=4
.param rtester=10meg ctester=100p

* SUPPLIES AND MACRO
* pd is low at the operating point. The transient wakes the macro from power-down at 2 us.
vvddio vddio 0 {vdd}
vvccd vccd 0 {vccd}
vpd pd_in 0 dc 0 pwl(0 {vccd} 2u {vccd} 2.002u 0)
xdut vddio vccd 0 vref atest pd code3 code2 code1 code0 sel2 sel1 sel0 arlumo_probed
cvref vref 0 2p
rtester atest 0 {rtester}
ctester atest 0 {ctester}

* PROBED MACRO
* arlumo with the buffer's loop joined through the probe, so that the macro keeps its node names
.subckt arlumo_probed vddio vccd vss vref atest pd code3 code2 code1 code0 sel2 sel1 sel0
xmacro vddio vddio vreg vreg vccd vss vref atest pd code3 code2 code1 code0 sel2 sel1 sel0
+ gain_ptat gain_ptat gain_ctat gain_ctat prereg_gate prereg_gate buffer_out arlumo_macro
vprobe_buffer buffer_out atest 0
.ends arlumo_probed

* INJECTION
* Current into the amplifier side of the probe, zero until the second AC run
iinject 0 xdut.buffer_out dc 0 ac 0

* RUNNING STATE
* The core is self-biased and the pass gate is held at vddio until the core's bias exists, so an
* operating point found from scratch is the zero-current state. The transient wakes the macro,
* and its last values become the nodesets of the operating point at this corner.
.param running_vreg=1.8 running_vref=0.8 running_kick=0.56 running_prereg=2 running_gate=2
.param running_atest=0.8 running_testbuf=2 running_stage=0.5 running_ctat=0.5
.nodeset v(xdut.vreg)={running_vreg} v(vref)={running_vref} v(xdut.xmacro.kick)={running_kick}
.nodeset v(xdut.xmacro.ibias_prereg)={running_prereg} v(xdut.prereg_gate)={running_gate}
.nodeset v(atest)={running_atest} v(xdut.xmacro.tin)={running_vref} v(xdut.xmacro.ibias_testbuf)={running_testbuf}
.nodeset v(xdut.xmacro.xbuffer.stage)={running_stage} v(xdut.xmacro.xcore.ctat_gate)={running_ctat}
* The level shifters and the buffer's phase gates are latches. An operating point that starts
* them undecided can settle the shifters in the power-down state, which drops the core to its
* zero-current state.
.nodeset v(xdut.xmacro.pd_hv)=0 v(xdut.xmacro.pd_hv_b)={vdd}
.nodeset v(xdut.xmacro.bufoff_hv)=0 v(xdut.xmacro.bufoff_hv_b)={vdd}
.nodeset v(xdut.xmacro.swap_b_hv)={sel = 5 ? 0 : vdd} v(xdut.xmacro.swap_hv)={sel = 5 ? vdd : 0}
.nodeset v(xdut.xmacro.xbuffer.normal)={sel = 5 ? 0 : vdd} v(xdut.xmacro.xbuffer.swapped)={sel = 5 ? vdd : 0}
* With the default limit of 100 iterations, the operating point at ss and ff falls through
* dynamic gmin stepping into true gmin stepping, which lands in the zero-current state.
.option itl1=1000
.option rshunt=1e12

.control
set num_threads=1

* WAKE-UP
save v(xdut.vreg) v(vref) v(xdut.xmacro.kick) v(xdut.xmacro.ibias_prereg) v(xdut.prereg_gate)
+ v(atest) v(xdut.xmacro.ibias_testbuf) v(xdut.xmacro.xbuffer.stage) v(xdut.xmacro.xcore.ctat_gate)
tran 20n 40u
let last = length(v(vref)) - 1
let woken_vreg = v(xdut.vreg)[last]
let woken_vref = v(vref)[last]
let woken_kick = v(xdut.xmacro.kick)[last]
let woken_prereg = v(xdut.xmacro.ibias_prereg)[last]
let woken_gate = v(xdut.prereg_gate)[last]
let woken_atest = v(atest)[last]
let woken_testbuf = v(xdut.xmacro.ibias_testbuf)[last]
let woken_stage = v(xdut.xmacro.xbuffer.stage)[last]
let woken_ctat = v(xdut.xmacro.xcore.ctat_gate)[last]
if woken_vref lt 0.75 | woken_vref gt 0.85
  echo "Error: stab_testbuf: the macro did not wake, vref is $&woken_vref V after 40 us"
end
alterparam running_vreg=$&woken_vreg
alterparam running_vref=$&woken_vref
alterparam running_kick=$&woken_kick
alterparam running_prereg=$&woken_prereg
alterparam running_gate=$&woken_gate
alterparam running_atest=$&woken_atest
alterparam running_testbuf=$&woken_testbuf
alterparam running_stage=$&woken_stage
alterparam running_ctat=$&woken_ctat

* OPEN PIN, THEN TESTER LOAD
* An open pin is 1e15 ohm and 1 aF. The nodesets come from the loaded wake-up, which differs
* from the open pin only by the 80 nA that the tester resistor draws.
save v(vref) v(atest) v(xdut.vreg) v(xdut.buffer_out)
+ i(v.xdut.vprobe_buffer)
foreach resistance 1e15 10e6
  if $resistance gt 1e9
    set load = open
    alterparam ctester=1e-18
  else
    set load = tester
    alterparam ctester=100p
  end
  alterparam rtester=$resistance
  reset
  op
  let vref_op = v(vref)
  let vreg_op = v(xdut.vreg)
  let follow_op = v(atest) - v(vref)
  if vref_op lt 0.75 | vref_op gt 0.85 | vreg_op lt 1.7 | vreg_op gt 1.9 | abs(follow_op) gt 0.02
    echo "Error: stab_testbuf: $load, the operating point is off the running state (vref $&vref_op V, atest - vref $&follow_op V)"
  else
    alter @v.xdut.vprobe_buffer[acmag]=1
    ac dec 20 1 1g
    wrdata {$load}_voltage.txt v(xdut.buffer_out) v(atest)
    alter @v.xdut.vprobe_buffer[acmag]=0
    alter @iinject[acmag]=1
    ac dec 20 1 1g
    wrdata {$load}_current.txt i(v.xdut.vprobe_buffer)
    alter @iinject[acmag]=0
  end
end
.endc
.end
