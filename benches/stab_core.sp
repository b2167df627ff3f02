arlumo core stability
.include ../netlist/arlumo.spice
.include drive.inc
.include static.inc

* SUPPLIES AND MACRO
* pd is low at the operating point. The transient wakes the macro from power-down at 2 us.
vvddio vddio 0 {vdd}
vvccd vccd 0 {vccd}
vpd pd_in 0 dc 0 pwl(0 {vccd} 2u {vccd} 2.002u 0)
xdut vddio vccd 0 vref atest pd code3 code2 code1 code0 sel2 sel1 sel0 arlumo_probed
cvref vref 0 2p
rtester atest 0 10meg
ctester atest 0 100p

* PROBED MACRO
* arlumo with both core loops joined through probes, so that the macro keeps its node names
.subckt arlumo_probed vddio vccd vss vref atest pd code3 code2 code1 code0 sel2 sel1 sel0
xmacro vddio vddio vreg vreg vccd vss vref atest pd code3 code2 code1 code0 sel2 sel1 sel0
+ amp_ptat gain_ptat amp_ctat gain_ctat prereg_gate prereg_gate atest arlumo_macro
vprobe_ptat amp_ptat gain_ptat 0
vprobe_ctat amp_ctat gain_ctat 0
.ends arlumo_probed

* INJECTION
* Current into the amplifier side of each probe, zero until its own AC run
iinject_ptat 0 xdut.amp_ptat dc 0 ac 0
iinject_ctat 0 xdut.amp_ctat dc 0 ac 0

.include running.inc

.control
set num_threads=1

* WAKE-UP
save v(xdut.vreg) v(vref) v(xdut.xmacro.kick) v(xdut.xmacro.ibias_prereg) v(xdut.prereg_gate)
+ v(xdut.xmacro.ve1) v(xdut.xmacro.r1_top) v(xdut.xmacro.xcore.r2_top) v(xdut.xmacro.xcore.ctat_gate)
+ v(xdut.gain_ptat) v(xdut.gain_ctat)
tran 20n 40u
let last = length(v(vref)) - 1
let woken_vreg = v(xdut.vreg)[last]
let woken_vref = v(vref)[last]
let woken_kick = v(xdut.xmacro.kick)[last]
let woken_prereg = v(xdut.xmacro.ibias_prereg)[last]
let woken_gate = v(xdut.prereg_gate)[last]
let woken_ve1 = v(xdut.xmacro.ve1)[last]
let woken_r1_top = v(xdut.xmacro.r1_top)[last]
let woken_r2_top = v(xdut.xmacro.xcore.r2_top)[last]
let woken_ctat_gate = v(xdut.xmacro.xcore.ctat_gate)[last]
let woken_gain_ptat = v(xdut.gain_ptat)[last]
let woken_gain_ctat = v(xdut.gain_ctat)[last]
if woken_vref lt 0.75 | woken_vref gt 0.85
  echo "Error: stab_core: the macro did not wake, vref is $&woken_vref V after 40 us"
end
alterparam running_vreg=$&woken_vreg
alterparam running_vref=$&woken_vref
alterparam running_kick=$&woken_kick
alterparam running_prereg=$&woken_prereg
alterparam running_gate=$&woken_gate
alterparam running_ve1=$&woken_ve1
alterparam running_r1_top=$&woken_r1_top
alterparam running_r2_top=$&woken_r2_top
alterparam running_ctat_gate=$&woken_ctat_gate
alterparam running_gain_ptat=$&woken_gain_ptat
alterparam running_gain_ctat=$&woken_gain_ctat
reset

* OPERATING POINT
save v(vref) v(xdut.vreg) v(xdut.amp_ptat) v(xdut.gain_ptat)
+ v(xdut.amp_ctat) v(xdut.gain_ctat)
+ i(v.xdut.vprobe_ptat) i(v.xdut.vprobe_ctat) v(xdut.xmacro.ve1) v(xdut.xmacro.r1_top)
op
let vref_op = v(vref)
let vreg_op = v(xdut.vreg)

* DOUBLE INJECTION, PTAT LOOP, THEN CTAT LOOP
* The probe files are written only from the running state, so a bad operating point leaves the
* margin with no input.
if vref_op lt 0.75 | vref_op gt 0.85 | vreg_op lt 1.7 | vreg_op gt 1.9
  echo "Error: stab_core: the operating point is off the running state (vref $&vref_op V, vreg $&vreg_op V)"
else
  alter @v.xdut.vprobe_ptat[acmag]=1
  ac dec 20 1 1g
  wrdata ptat_voltage.txt v(xdut.amp_ptat) v(xdut.gain_ptat)
  * A1's gain at 1 Hz
  let a1_input = mag(v(xdut.xmacro.ve1)[0] - v(xdut.xmacro.r1_top)[0])
  let a1_output = mag(v(xdut.amp_ptat)[0])
  if a1_input gt 0
    let a1_gain_db = 20*log10(a1_output/a1_input)
    echo "a1_gain_db = $&a1_gain_db"
  else
    echo "Error: stab_core: A1 sees no input in the PTAT voltage run"
  end
  alter @v.xdut.vprobe_ptat[acmag]=0
  alter @iinject_ptat[acmag]=1
  ac dec 20 1 1g
  wrdata ptat_current.txt i(v.xdut.vprobe_ptat)
  alter @iinject_ptat[acmag]=0

  alter @v.xdut.vprobe_ctat[acmag]=1
  ac dec 20 1 1g
  wrdata ctat_voltage.txt v(xdut.amp_ctat) v(xdut.gain_ctat)
  alter @v.xdut.vprobe_ctat[acmag]=0
  alter @iinject_ctat[acmag]=1
  ac dec 20 1 1g
  wrdata ctat_current.txt i(v.xdut.vprobe_ctat)
end
.endc
.end
