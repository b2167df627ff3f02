* AMPLIFIER
* Five-transistor amplifier. out rises when plus rises. The tail is one unit of the core's
* PMOS mirror, so bias is the mirror bank's gate.
.subckt arlumo_amp plus minus out bias vreg vss
xtail tail bias vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ mirror unit, 0.78 uA

* INPUT PAIR
* lvt, so the pair keeps its tail in saturation with 0.8 V inputs on a 1.7 V rail at ss, -40 C
xinput_plus mirror plus tail vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 100 um2 for offset, weak inversion
xinput_minus out minus tail vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=5 as=5.8 ad=5.8 ps=40.58 pd=40.58

* LOAD
xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ long for gain and matching
xload_out out mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends arlumo_amp
