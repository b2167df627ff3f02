.subckt arlumo_startup vddio vss vreg vref ve1 divided ibias pd_hv pd_hv_b isense kick preset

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
* about 25 mV above the stack, where the follower carries little. Without it a slow supply ramp
* releases while the follower still carries most of the load. A 50 mV step with small devices
* held some mismatch samples on the follower for good, as vref's own spread times 2.25 eats
* into the step between the follower and the regulated vreg.
xcut_tail cut_tail sink_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcut_vreg follower_on vreg cut_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcut_level cut_master stack_mid cut_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ twice the vreg side, for the 25 mV step
xcut_master cut_master cut_master vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcut_copy follower_on cut_master vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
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
* A re-arm clears isense too. Left charged, it set the latch again as soon as starved fell, with
* the pass gate held and the follower cut, and the core died in a brown-out to 2.6 V.
xsense_rearm isense starved vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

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
xset_enable set_mid pd_hv_b set_low vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xset_health set_low health vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ no release while the core starves
* A starved or dead core clears the latch, which returns the bias, the follower, the kick and
* the preset. The set path above is disabled meanwhile, so the two never fight.
xrearm run starved vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ overrides the latch's pull-up from a gate near 1.2 V at ss, -40 C

* VREG LOST
* A core that dies after release takes vreg down with it, and the health detector then has no
* supply left to act. lost rises from vddio once vreg falls below a thick-oxide threshold and
* clears the latch. The pull-up's gate is on vreg and two diodes sit above it, so with vreg
* present each device has at most 0.6 V of drive and only leakage flows.
xlost_diode1 lost_top1 lost_top1 vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlost_diode2 lost_top2 lost_top2 lost_top1 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlost_pull lost vreg lost_top2 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlost_sense lost vreg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrearm_lost run lost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* SETTLE DELAY
* settled rises from vss to vddio on a small bias copy after release, and some microseconds later
* cuts the brown-out detector's full tail. On a slow supply ramp the release can come with vddio
* just above the brown-out threshold, and the full tail must still catch an overshoot of vref at
* the take-over. The copy stops once the capacitor reaches vddio.
xsettle_switch settle_feed run_b vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsettle_copy settled ibias settle_feed vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ about 1/40 of the bias master
xsettle_cap settled vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 0.25 pF
xsettle_clear settled run_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, as it holds vddio off at 125 C

* HEALTH DETECTOR ON VREG
* health is high while the core's PTAT current flows and vreg stands about one lvt threshold
* above ve1, the headroom of each core amplifier's input pair. Until release the PTAT copy must
* beat a sink of about a third of itself through the lvt device, which sets the threshold near
* 1.45 V at ss, -40 C and 1.1 V at tt. The sink is a copy of the pre-regulator's bias, itself a
* PTAT copy, because a switched copy on the core's mirror gates disturbs the PTAT loop. A dead
* core lets those gates rise to vreg, which turns on the dead sink.
xhealth_headroom health_mid ve1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ wide, so the follower's 1.51 V at ss, -40 C counts as healthy
xhealth_copy health kick health_mid vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ one PTAT unit
xhealth_switch health_feed run vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ off once released
xhealth_bias health_bias ibias health_feed vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 0.19 of the bias master, about a third of the copy
xhealth_diode health_bias health_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhealth_sink health health_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhealth_dead health kick ve1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ source on ve1, since kick's running level leaks through it from vss at ff, 125 C
* Hysteresis. A quarter more sink while starved, so that health returns only with margin.
xhealth_hysteresis health health_bias health_extra vss sky130_fd_pr__nfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhealth_extra health_extra starved vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* Once released the sink is about 0.4 of the brown-out detector's tail, which falls to a trickle
* once settled. With so small a sink health falls only once vreg has sagged well below the core's
* need, so a core that starves after release is re-armed by the brown-out or vreg-lost detector.
xhealth_trickle health brown_mirror health_trickle_low vss sky130_fd_pr__nfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhealth_trickle_enable health_trickle_low run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xstarved_p starved health vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xstarved_n starved health vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* BROWN-OUT DETECTOR
* vddio below about 2.67 V (divided, 0.3 of vddio, from the pre-regulator), under the supply
* range, counts as a starved core. The start-up then re-arms and hands over again once vddio
* returns, because the pass gate cannot follow a return of 1 V or more in 1 us from dropout
* without lifting vreg above 1.98 V. Until the core has settled the tail is half a PTAT unit,
* from the pre-regulator's bias. After that only a trickle flows, so a brown-out takes longer to
* show, and the re-arm brings the full tail back.
xbrown_switch brown_feed settled vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ off once settled
xbrown_tail brown_tail ibias brown_feed vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 0.3 of the bias master, half a PTAT unit
* trickle, about 1/360 of the bias master at tt, in eight long devices
xbrown_trickle1 trickle1 ibias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbrown_trickle2 trickle2 ibias trickle1 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbrown_trickle3 trickle3 ibias trickle2 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbrown_trickle4 trickle4 ibias trickle3 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbrown_trickle5 trickle5 ibias trickle4 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbrown_trickle6 trickle6 ibias trickle5 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbrown_trickle7 trickle7 ibias trickle6 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbrown_trickle8 brown_tail ibias trickle7 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbrown_reference brown_mirror vref brown_tail vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, as its gate charge reaches vref when the tail drops
xbrown_supply brown divided brown_tail vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbrown_diode brown_mirror brown_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbrown_load brown brown_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbrown_pull health brown vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ overrides the health copy

* PRESET
* The amplifiers are preset for 1.4 to 2.6 us after pd falls, while the replicas charge their
* compensation capacitors, and then close their loops on the follower's rail. The preset ends on
* this delay, not on release, because release waits for vref itself.
xtimer_charge timer_feed pd_hv vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtimer_r1 timer_feed timer vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 0.9 MOhm with the cap below, 0.9 us after health
xtimer_cap timer vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
xtimer_clear timer pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtimer_starved timer starved vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ the preset, and the pass gate's hold after it, restart on every re-arm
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
cwire_health health vss 5f
cwire_lost lost vss 2f
cwire_starved starved vss 10f
.ends arlumo_startup
