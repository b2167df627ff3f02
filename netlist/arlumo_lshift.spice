.subckt arlumo_lshift in vlow vddio vss out out_b

* INPUT COMPLEMENT ON VLOW
xinvert_p in_b in vlow vlow sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvert_n in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* INPUT PAIR
* Wide against the loads, so that 1.62 V on the gates overcomes a fully-on load at ss, -40 C.
xset out_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xreset out in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* CROSS-COUPLED LOADS
xload_out_b out_b out vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xload_out out out_b vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* SAFE-STATE KEEPER
* Pulls out_b low with its gate on out. It conducts only while out is high, where out_b is
* already low and its load is off, and it is off while out is low, so neither settled state
* draws current through it. With both input devices off (vlow absent), nothing pulls out down
* while this device and the out load keep pulling out_b down and out up, so the latch resolves
* to out high. The coupling capacitor lifts out with a fast vddio ramp before the loads turn on.
xkeep out_b out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcouple vddio out sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* LOW-RAIL DETECTOR
* lost rises when vlow falls below the sense device's threshold, and the force device then pulls
* out_b low, which is the safe state. The pull-up's gate is on vlow and its source sits a diode
* below vddio, so with vlow present it has at most 3.6 - 1.62 - 0.9 V of drive, below its own
* threshold, and its leakage is all that flows.
xlost_diode lost_top lost_top vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlost_pull lost vlow lost_top vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlost_sense lost vlow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xforce out_b lost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ overrides the out_b load at 1.5 V on lost

* WIRE LOADS
cwire_out out vss 5f
cwire_out_b out_b vss 5f
cwire_lost lost vss 2f
.ends arlumo_lshift
