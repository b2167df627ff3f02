.subckt arlumo_startup vddio vss vreg vref pd_hv pd_hv_b isense kick preset

* BIAS
* Runs only while pd is low and the latch has not released.
xbias bias_p bias_p vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbias_r1 bias_p bias_r1 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xbias_r2 bias_r1 bias_r2 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xbias_enable bias_r2 pd_hv_b bias_enable vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbias_run bias_enable run_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbias_off_run bias_p run_b vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbias_off_pd bias_p pd_hv_b vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* FOLLOWER GATE
xstack_feed follower_gate bias_p vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xreplica follower_gate follower_gate stack_mid vss sky130_fd_pr__nfet_05v0_nvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlevel vss vss stack_mid stack_mid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgate_cap follower_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xgate_off_run follower_gate run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgate_off_pd follower_gate pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmid_off stack_mid run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* FOLLOWER
* Native devices leak at zero gate drive, so two series switches cut their drain in
* power-down and after release.
xfeed_pd feed_mid pd_hv vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfeed_run feed run feed_mid vddio sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfollow1 feed follower_gate vreg vss sky130_fd_pr__nfet_05v0_nvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfollow2 feed follower_gate vreg vss sky130_fd_pr__nfet_05v0_nvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfollow3 feed follower_gate vreg vss sky130_fd_pr__nfet_05v0_nvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfollow4 feed follower_gate vreg vss sky130_fd_pr__nfet_05v0_nvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfollow5 feed follower_gate vreg vss sky130_fd_pr__nfet_05v0_nvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* FOLLOWER CUT-OFF
* follower_on stays high, and clamps the detector, until the pre-regulator has lifted vreg
* about 50 mV above the stack, where the follower carries almost nothing. Without it a
* slow supply ramp releases while the follower still carries most of the load.
xcut_tail cut_tail sink_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcut_vreg follower_on vreg cut_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcut_level cut_master stack_mid cut_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcut_master cut_master cut_master vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcut_copy follower_on cut_master vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcut_off follower_on run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xblock isense follower_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* KICK AND THRESHOLD SINKS
xsink_feed sink_n bias_p vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsink_diode sink_n sink_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xkick kick sink_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 0.14 uA holds the core off its zero-current state until release
* The full kick, 10 uA, flows only while the amplifiers are preset, since the PTAT bank's gates
* hold several picofarads. A kick that large left on until release is a current step that the
* core cannot follow, and vref falls with vreg into the zero-current state.
xkick_fast kick sink_n kick_fast vss sky130_fd_pr__nfet_g5v0d10v5 w=36 l=2 as=10.44 ad=10.44 ps=72.58 pd=72.58
xkick_fast_enable kick_fast preset vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xthreshold isense sink_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink_off_run sink_n run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink_off_pd sink_n pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* SENSE DETECTOR
xsense_cap isense vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsense_clear isense pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* RELEASE LATCH
* Skewed so that it powers up with run low.
xrun_p run run_b vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrun_n run run_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrun_b_p run_b run vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrun_b_n run_b run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrun_cap run vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrun_b_cap run_b vddio sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xreset run pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xset run_b isense set_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xset_enable set_mid pd_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* PRESET
* The amplifiers are preset for 1.4 to 2.6 us after pd falls, while the replicas charge their
* compensation capacitors, and then close their loops on the follower's rail. The preset ends on
* this delay, not on release, because release waits for vref itself.
xtimer_charge timer_feed pd_hv vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtimer_r1 timer_feed timer vss sky130_fd_pr__res_high_po w=0.35 l=1650 $ 1.5 MOhm with the cap below, 1.5 us
xtimer_cap timer vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
xtimer_clear timer pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpreset_pa preset_mid timer vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpreset_pb preset run preset_mid vreg sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpreset_na preset timer vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, so the slow timer edge draws little crowbar current
xpreset_nb preset run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* POWER-DOWN CLAMPS
xvreg_off vreg pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvref_off vref pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* WIRING
cwire_follower_gate follower_gate vss 10f
cwire_run run vss 10f
cwire_preset preset vss 10f
.ends arlumo_startup
