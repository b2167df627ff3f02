.subckt arlumo_prereg vddio vss vreg vref ibias isense pd_hv pd_hv_b preset amplifier_out gate divided

* BIAS
* The core sinks its PTAT copy out of ibias; the master is held off in power-down.
xbias ibias ibias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbias_off ibias pd_hv_b vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* ERROR AMPLIFIER
* Large thick-oxide devices, since the input offset reaches vreg times 2.25 and must stay well
* inside the step between the follower's level and the regulated vreg.
xtail tail ibias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xinput_ref up_in vref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xinput_fb down_in feedback tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xup_diode up_in up_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdown_diode down_in down_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xup_sink up_mirror up_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xup_master up_mirror up_mirror vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xup_out amplifier_out up_mirror vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdown_out amplifier_out down_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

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

* SLEW BOOST
* A 1/190 copy of the pass current is compared with a copy held for about 0.5 us. Above 1.25
* times the held value the up side mirrors the excess into the gate, and below two thirds the
* down side mirrors the shortfall out of it, so the gate follows a supply step that the
* amplifier's tail cannot slew. Both mirror diodes are off at rest, which keeps the boost out of
* the loop. The held copy has a sense device of its own, because an RC on the fast diode feeds
* that diode from its cap and holds the up side on. In dropout the held value is large, and the
* bias copy in series then caps the up side's threshold near three times the load.
xboost_sense sensed gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_sensed sensed sensed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_slope vddio sensed sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 0.2 uA in or out of the fast copy on a 0.6 V, 100 ns edge
xboost_recent_sense recent gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_recent recent recent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_memory_r recent memory vss sky130_fd_pr__res_high_po w=0.35 l=2500 $ about 2.5 MOhm with the cap below, 0.5 us
xboost_memory_cap memory vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ small, since the copy's own 0.15 uA must charge it
xboost_memory_copy memory_p memory vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_memory_p memory_p memory_p vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

xboost_limit surge_top ibias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1.3 l=2 as=0.377 ad=0.377 ps=2.88 pd=2.88 $ 0.65 of the bias
xboost_up_source surge memory_p surge_top vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.67 l=4 as=0.1943 ad=0.1943 ps=2.24 pd=2.24 $ 1.6 times the memory
xboost_up_sink surge sensed up_enable vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_floor surge ibias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeps the up side off with no pass current
xboost_up_enable up_enable armed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_up_diode surge surge vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=12 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_up gate surge vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 57 times the excess, short for a light surge node

xboost_down_source starve memory_p vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ two thirds of the memory
xboost_down_sink starve sensed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_down_diode starve starve vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_down gate starve down_enable vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ 23 times the shortfall, short for a light starve node
xboost_down_enable down_enable armed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* BOOST ARMING
* The boost arms about 8 us after isense rises. Armed at once, the up side takes the pass
* current's rise at the take-over for a supply step and starves the core.
xarm_feed arm_feed ibias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xarm_switch armed isense arm_feed vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xarm_cap armed vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, about 8 us on the bias copy
xarm_clear armed pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* SUPPLY DIVIDER
* 0.3 of vddio for the start-up's brown-out detector, off in power-down.
xdivider_top1 vddio divider1 vss sky130_fd_pr__res_high_po w=0.35 l=400 $ seven units over three
xdivider_top2 divider1 divider2 vss sky130_fd_pr__res_high_po w=0.35 l=400
xdivider_top3 divider2 divider3 vss sky130_fd_pr__res_high_po w=0.35 l=400
xdivider_top4 divider3 divider4 vss sky130_fd_pr__res_high_po w=0.35 l=400
xdivider_top5 divider4 divider5 vss sky130_fd_pr__res_high_po w=0.35 l=400
xdivider_top6 divider5 divider6 vss sky130_fd_pr__res_high_po w=0.35 l=400
xdivider_top7 divider6 divided vss sky130_fd_pr__res_high_po w=0.35 l=400
xdivider_bottom1 divided divider8 vss sky130_fd_pr__res_high_po w=0.35 l=400
xdivider_bottom2 divider8 divider9 vss sky130_fd_pr__res_high_po w=0.35 l=400
xdivider_bottom3 divider9 divider_low vss sky130_fd_pr__res_high_po w=0.35 l=400
xdivider_enable divider_low pd_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ no divider current in power-down

* WIRING
cwire_gate gate vss 20f
cwire_feedback feedback vss 10f
cwire_divided divided vss 10f
.ends arlumo_prereg
