* THICK-OXIDE GATES ON VDDIO
.subckt arlumo_testbuf_inverter a y vddio vss
xp y a vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends arlumo_testbuf_inverter

.subckt arlumo_testbuf_nor2 a b y vddio vss
xpa mid a vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpb y b mid vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends arlumo_testbuf_nor2

* Carries no DC current, so on-resistance does not matter.
.subckt arlumo_testbuf_switch a b on vss
xn a on b vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends arlumo_testbuf_switch

.subckt arlumo_testbuf vddio vss tin atest pd_hv bufoff_hv swap_b_hv ibias amplifier

* ENABLE
xenable pd_hv bufoff_hv on vddio vss arlumo_testbuf_nor2
xenable_b on off vddio vss arlumo_testbuf_inverter

* CHOPPER PHASES
* Cross-coupled so that the two phases never overlap, because an overlap would tie tin to atest.
xswap swap_b_hv swap_hv vddio vss arlumo_testbuf_inverter
xnormal swap_hv swapped normal vddio vss arlumo_testbuf_nor2
xswapped swap_b_hv normal swapped vddio vss arlumo_testbuf_nor2

* BIAS
xbias_switch pbias off ibias vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbias_release pbias on vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbias pbias pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail common pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* INPUT PAIR
* Wide and near weak inversion, so the input gm is 1.7 times the mirror's and the mirror's
* offset counts for 0.6 of its own. The wells sit on vddio, and the body effect lifts the
* common source by 0.4 V, which keeps the pair saturated down to 0.1 V at ff and 125 C.
xinput_a drain_a gate_a common vddio sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
xinput_b drain_b gate_b common vddio sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
xload_a drain_a mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ area for matching
xload_b drain_b mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ area for matching

* INPUT AND MIRROR SWAP
* Normal phase: tin on gate_b, the mirror diode on drain_a, the second stage on drain_b. The
* swapped phase exchanges both sides, which keeps the feedback negative and reverses the sign of
* the pair's and the mirror's offset.
xtin_b tin gate_b normal vss arlumo_testbuf_switch
xfeedback_a atest gate_a normal vss arlumo_testbuf_switch
xdiode_a drain_a mirror normal vss arlumo_testbuf_switch
xstage_b drain_b stage normal vss arlumo_testbuf_switch
xtin_a tin gate_a swapped vss arlumo_testbuf_switch
xfeedback_b atest gate_b swapped vss arlumo_testbuf_switch
xdiode_b drain_b mirror swapped vss arlumo_testbuf_switch
xstage_a drain_a stage swapped vss arlumo_testbuf_switch

* OUTPUT STAGE
* Same current density as the mirror, so the first stage sits balanced. The tail current slews
* the Miller capacitor at 0.24 V/us, so the output reaches the precharge level within the break.
xdriver amplifier stage vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 as=23.2 ad=23.2 ps=160.58 pd=160.58
xsource amplifier pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 as=23.2 ad=23.2 ps=160.58 pd=160.58
xmiller amplifier stage sky130_fd_pr__cap_mim_m3_1 w=75 l=75 $ 11 pF against the input pair's 24 uS
xstage_off stage off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* WIRE LOADS
cwire_tin tin vss 10f
cwire_atest atest vss 50f
cwire_pbias pbias vss 20f
cwire_stage stage vss 10f
.ends arlumo_testbuf
