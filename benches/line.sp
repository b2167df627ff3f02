arlumo line regulation
.include ../netlist/arlumo.spice
.include drive.inc
.include static.inc

* SUPPLIES
* The reference wakes at 3.0 V, then vddio steps to 3.3 and 3.6 V with 2 us edges.
vvddio vddio 0 pwl(0 3.0 30u 3.0 32u 3.3 50u 3.3 52u 3.6 70u 3.6)
vvccd vccd 0 {vccd}
vpd pd_in 0 pwl(0 {vccd} 1u {vccd} 1.001u 0)

* MACRO AND LOADS
xdut vddio vccd 0 vref atest pd code3 code2 code1 code0 sel2 sel1 sel0 arlumo
cvref vref 0 2p
rtester atest 0 10meg
ctester atest 0 100p

.control
set num_threads=1
save v(vref) v(vddio)
tran 20n 70u
meas tran vref_low avg v(vref) from=25u to=30u
meas tran vref_middle avg v(vref) from=45u to=50u
meas tran vref_high avg v(vref) from=65u to=70u
meas tran supply_low avg v(vddio) from=25u to=30u
meas tran supply_high avg v(vddio) from=65u to=70u
compose levels values $&vref_low $&vref_middle $&vref_high
let span = 1000*(vecmax(levels) - vecmin(levels))
let supply_step = supply_high - supply_low

* A reference that never woke, or a supply that did not move, would give a small span, so
* either prints no figure.
if vecmin(levels) > 0.7 & vecmax(levels) < 0.9 & supply_step > 0.59 & supply_step < 0.61
  echo "delta_mv = $&span"
else
  echo "Error: line: the reference is not running or the supply did not step"
end
.endc
.end
