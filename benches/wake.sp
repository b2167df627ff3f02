arlumo wake-up and power-down
.include ../netlist/arlumo.spice
.include drive.inc
.include static.inc

* TIMING
* Power-up in power-down, enable at 10 us, then four short sleeps of 0.05, 0.2, 1 and 5 us,
* each followed by another enable edge. A short sleep leaves vreg and vref partly charged.
.param vdd=3.3 vccd=1.8
.param enable=10u run=30u nap1=0.05u nap2=0.2u nap3=1u nap4=5u
.param sleep1={enable + run} wake1={sleep1 + nap1}
.param sleep2={wake1 + run} wake2={sleep2 + nap2}
.param sleep3={wake2 + run} wake3={sleep3 + nap3}
.param sleep4={wake3 + run} wake4={sleep4 + nap4}
.param stop={wake4 + run}
.csparam enable={enable} wake1={wake1} wake2={wake2} wake3={wake3} wake4={wake4}
.csparam sleep1={sleep1} sleep2={sleep2} sleep3={sleep3} sleep4={sleep4} stop={stop}

* SUPPLIES AND ENABLE
vvddio vddio 0 pwl(0 0 2u {vdd})
vvccd vccd 0 {vccd}
vpd pd_in 0 pwl(0 {vccd} {enable} {vccd} {enable + 2n} 0
+ {sleep1} 0 {sleep1 + 2n} {vccd} {wake1} {vccd} {wake1 + 2n} 0
+ {sleep2} 0 {sleep2 + 2n} {vccd} {wake2} {vccd} {wake2 + 2n} 0
+ {sleep3} 0 {sleep3 + 2n} {vccd} {wake3} {vccd} {wake3 + 2n} 0
+ {sleep4} 0 {sleep4 + 2n} {vccd} {wake4} {vccd} {wake4 + 2n} 0)

* MACRO AND LOADS
xdut vddio vccd 0 vref atest pd code3 code2 code1 code0 sel2 sel1 sel0 arlumo
cvref vref 0 2p
rtester atest 0 10meg
ctester atest 0 100p

.control
set num_threads=1
set numdgt=12
save v(vref) v(xdut.vreg) i(vvddio)
tran 5n $&stop

* POWER-DOWN CURRENT
meas tran pd_current avg i(vvddio) from=7u to=10u
let pd_iddio_na = -1e9*pd_current
echo "pd_iddio_na = $&pd_iddio_na"

* RUNNING, AT THE END OF THE FIRST WAKE
let settled_from = sleep1 - 4u
meas tran vref_v avg v(vref) from=$&settled_from to=$&sleep1
meas tran run_current avg i(vvddio) from=$&settled_from to=$&sleep1
let iddio_ua = -1e6*run_current
echo "iddio_ua = $&iddio_ua"
meas tran vreg_peak_v max v(xdut.vreg)

* SETTLING RECORD
* The post script cuts one record for each enable edge, from the edge to the next sleep, and holds
* each record's final value to the first wake's. The windows go to a file so that the post script
* takes them from the timing above.
wrdata wake_vref.txt v(vref)
echo "window $&enable $&sleep1" > wake_windows.txt
echo "window $&wake1 $&sleep2" >> wake_windows.txt
echo "window $&wake2 $&sleep3" >> wake_windows.txt
echo "window $&wake3 $&sleep4" >> wake_windows.txt
echo "window $&wake4 $&stop" >> wake_windows.txt
.endc
.end
