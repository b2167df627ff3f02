.subckt arlumo_prereg vddio vss vreg vref ibias isense pd_hv pd_hv_b preset amplifier_out gate

* BIAS
* The core sinks its PTAT copy out of ibias; the master is held off in power-down.
xbias ibias ibias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbias_off ibias pd_hv_b vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* ERROR AMPLIFIER
xtail tail ibias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xinput_ref up_in vref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinput_fb down_in feedback tail tail sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xup_diode up_in up_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdown_diode down_in down_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xup_sink up_mirror up_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xup_master up_mirror up_mirror vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xup_out amplifier_out up_mirror vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdown_out amplifier_out down_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* COMPENSATION
xnulling vreg miller vss sky130_fd_pr__res_high_po w=0.35 l=4
xmiller miller gate sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* PASS DEVICE AND SENSE COPY
xpass vreg gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xsense isense gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=1 as=0.3625 ad=0.3625 ps=3.08 pd=3.08

* DIVIDER
xtop1 vreg top1 vss sky130_fd_pr__res_high_po w=0.35 l=110
xtop2 top1 top2 vss sky130_fd_pr__res_high_po w=0.35 l=110
xtop3 top2 top3 vss sky130_fd_pr__res_high_po w=0.35 l=110
xtop4 top3 top4 vss sky130_fd_pr__res_high_po w=0.35 l=110
xtop5 top4 feedback vss sky130_fd_pr__res_high_po w=0.35 l=110
xbottom1 feedback bottom1 vss sky130_fd_pr__res_high_po w=0.35 l=110
xbottom2 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=0.35 l=110
xbottom3 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=0.35 l=110
xbottom4 bottom3 vss vss sky130_fd_pr__res_high_po w=0.35 l=110

* VREG CAPACITOR
xvreg_cap1 vreg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xvreg_cap2 vreg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xvreg_cap3 vreg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xvreg_cap4 vreg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* POWER-ON HOLD
* The pass gate stays at vddio in power-down, until the core's bias current exists, and while the
* core's amplifiers are preset. The hold ends about 1 us after the preset, when the core's loops
* have closed on the follower's rail. A hand-over during the preset's end lets the vref overshoot
* through to vreg, which reached 2.1 V after a short sleep.
xhold_pd gate pd_hv_b vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhold_bias gate bias_ready vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xready bias_ready ibias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xready_load1 bias_ready bias_ready ready1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xready_load2 ready1 ready1 ready2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xready_load3 ready2 ready2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xready_clear bias_ready pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xready_preset bias_ready preset vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ overrides the bias copy, about 1.5 uA
xready_delay bias_ready vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, charged by the bias copy to the hold's threshold in about 1 us

* GATE CLAMP
* Between the hold and the detector's trip, the gate is kept down at a replica's level, where the
* pass device carries a few times the replica's bias, below the detector's threshold. Without it the
* amplifier slews the gate down from vddio at about 0.5 V/us once vref passes the feedback, and the
* hand-over came 1.5 us later at ss and -40 C.
xclamp_feed clamp_feed isense vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ off once running
xclamp_copy clamp_bias ibias clamp_feed vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ about a fifth of the bias
xclamp_diode clamp_bias clamp_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclamp_sink clamp_low clamp_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclamp_top clamp_ref clamp_ref vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ a quarter of the pass device
xclamp_level clamp_low clamp_low clamp_ref vddio sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ cancels the clamp's own threshold
xclamp_open clamp_source isense gate vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclamp clamp_drain clamp_low clamp_source vddio sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xclamp_enable clamp_drain bias_ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ off during the hold, which it would fight

* WIRING
cwire_gate gate vss 20f
cwire_feedback feedback vss 10f
.ends arlumo_prereg
