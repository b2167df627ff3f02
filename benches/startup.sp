arlumo start-up on supply ramps
.include ../netlist/arlumo.spice
.include drive.inc
.include static.inc

* SUPPLY RAMP
* One deck runs three cases with pd low throughout: a 1 us and a 1 ms ramp of vddio with vccd
* present, and a 1 us ramp with vccd absent. The start-up block has a supply source of its own,
* which follows vddio, and its feed from vreg passes through an ammeter, so that its current from
* both supplies can be read apart.
.param ramp=1u settle=60u vccd_present=1
vvddio vddio 0 pwl(0 0 {ramp} {vdd})
vstartup vddio_startup 0 pwl(0 0 {ramp} {vdd})
vvccd vccd 0 {vccd*vccd_present}
vpd pd_in 0 0

* MACRO AND LOADS
* The loop ports are joined as in arlumo.
xdut vddio vddio_startup vreg vreg_startup vccd 0 vref atest pd code3 code2 code1 code0 sel2 sel1 sel0
+ gain_ptat gain_ptat gain_ctat gain_ctat prereg_gate prereg_gate atest arlumo_macro
vstartup_vreg vreg vreg_startup 0
cvref vref 0 2p
rtester atest 0 10meg
ctester atest 0 100p

.control
set num_threads=1
save v(vref) v(vreg) i(vvddio) i(vstartup) i(vstartup_vreg)

* FAST RAMP
tran 5n 60u
meas tran vref_v avg v(vref) from=55u to=60u
meas tran vreg_peak_v max v(vreg)
meas tran startup_current avg i(vstartup) from=50u to=60u
meas tran startup_vreg_current avg i(vstartup_vreg) from=50u to=60u
let idle_na = 1e9*(startup_vreg_current - startup_current)
echo "idle_na = $&idle_na"

* SLOW RAMP
alterparam ramp=1m
reset
tran 20n 1.06m 0 200n
meas tran vref_v avg v(vref) from=1.055m to=1.06m
meas tran vreg_peak_v max v(vreg)
meas tran startup_current avg i(vstartup) from=1.05m to=1.06m
meas tran startup_vreg_current avg i(vstartup_vreg) from=1.05m to=1.06m
let idle_na = 1e9*(startup_vreg_current - startup_current)
echo "idle_na = $&idle_na"

* VCCD ABSENT
* The level shifters hold pd_hv high, so the macro must stay in power-down.
alterparam ramp=1u
alterparam vccd_present=0
reset
tran 5n 30u
meas tran vddio_current avg i(vvddio) from=20u to=30u
meas tran startup_current avg i(vstartup) from=20u to=30u
let vccd_absent_na = -1e9*(vddio_current + startup_current)
echo "vccd_absent_na = $&vccd_absent_na"
meas tran vref_absent_v max v(vref) from=20u to=30u
.endc
.end
