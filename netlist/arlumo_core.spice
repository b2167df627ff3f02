* RESISTOR UNITS
* R1, R2 and the string are built from one res_high_po unit (w 1, l 20, about 6.9 kOhm), so
* their ratios keep the temperature coefficient and the head resistance.
.subckt arlumo_core_unit a b sub
xunit a b sub sky130_fd_pr__res_high_po w=1 l=20
.ends arlumo_core_unit

.subckt arlumo_core_triple a b sub
xunit1 a n1 sub sky130_fd_pr__res_high_po w=1 l=20
xunit2 n1 n2 sub sky130_fd_pr__res_high_po w=1 l=20
xunit3 n2 b sub sky130_fd_pr__res_high_po w=1 l=20
.ends arlumo_core_triple

* SQUARER
* Weak-inversion translinear loop, vgs1 + vgs2 = vgs3 + vgs4, so square = ptat^2 / flat. Each
* device sits in its own p-well over deep n-well with its source tied to the well, which keeps
* the exponent at 2 instead of 1 + n.
.subckt arlumo_core_squarer ptat flat square vreg vss
xstack_low low low vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=82.58 pd=82.58 $ W/L 40 keeps IC under 0.1 at 125 C
xstack_high ptat ptat low low sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=82.58 pd=82.58
xfollower vreg ptat flat flat sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=82.58 pd=82.58
xoutput square flat vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=82.58 pd=82.58

.ends arlumo_core_squarer

* STRING
* vref is the top. The PTAT copy flows through the PTAT leg to t1, where the CTAT copy and the
* squared current join it on the way through the lower leg to vss.
.subckt arlumo_core_string vref t1 code3 code2 code1 code0 vreg vss
* upper fixed part, 2 units
xfixed1 vref f1 vss arlumo_core_unit
xfixed2 f1 s8 vss arlumo_core_unit

* binary segments, about 1.7 kOhm each
xseg8a s8 s8a vss sky130_fd_pr__res_high_po w=1 l=4.3
xseg8b s8a s8b vss sky130_fd_pr__res_high_po w=1 l=4.3
xseg8c s8b s8c vss sky130_fd_pr__res_high_po w=1 l=4.3
xseg8d s8c s8d vss sky130_fd_pr__res_high_po w=1 l=4.3
xseg8e s8d s8e vss sky130_fd_pr__res_high_po w=1 l=4.3
xseg8f s8e s8f vss sky130_fd_pr__res_high_po w=1 l=4.3
xseg8g s8f s8g vss sky130_fd_pr__res_high_po w=1 l=4.3
xseg8h s8g s4 vss sky130_fd_pr__res_high_po w=1 l=4.3
xseg4a s4 s4a vss sky130_fd_pr__res_high_po w=1 l=4.3
xseg4b s4a s4b vss sky130_fd_pr__res_high_po w=1 l=4.3
xseg4c s4b s4c vss sky130_fd_pr__res_high_po w=1 l=4.3
xseg4d s4c s2 vss sky130_fd_pr__res_high_po w=1 l=4.3
xseg2a s2 s2a vss sky130_fd_pr__res_high_po w=1 l=4.3
xseg2b s2a s1 vss sky130_fd_pr__res_high_po w=1 l=4.3
xseg1a s1 t1 vss sky130_fd_pr__res_high_po w=1 l=4.3

* trim switches
* Sized to 10 % of their segment at ss, -40 C, where the gate has about 0.9 V over a 0.8 V source.
xswitch8 s8 gate3 s4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xswitch4 s4 gate2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xswitch2 s2 gate1 s1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xswitch1 s1 gate0 t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58

* switch drivers on vreg
* The segments sit near 0.8 V, so a gate from vccd at 1.62 V would leave almost no overdrive.
xinvert3 bar3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinvert3p bar3 code3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xdrive3 gate3 bar3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdrive3p gate3 bar3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinvert2 bar2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinvert2p bar2 code2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xdrive2 gate2 bar2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdrive2p gate2 bar2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinvert1 bar1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinvert1p bar1 code1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xdrive1 gate1 bar1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdrive1p gate1 bar1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinvert0 bar0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinvert0p bar0 code0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xdrive0 gate0 bar0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdrive0p gate0 bar0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* lower leg, 24 units and a centring piece
* The piece sets the zero-slope value to 0.800 V at code 1000, half a code step that the
* whole units cannot reach.
xcentre t1 l0 vss sky130_fd_pr__res_high_po w=1 l=1.8
xlower1 l0 l1 vss arlumo_core_triple
xlower2 l1 l2 vss arlumo_core_triple
xlower3 l2 l3 vss arlumo_core_triple
xlower4 l3 l4 vss arlumo_core_triple
xlower5 l4 l5 vss arlumo_core_triple
xlower6 l5 l6 vss arlumo_core_triple
xlower7 l6 l7 vss arlumo_core_triple
xlower8 l7 vss vss arlumo_core_triple

.ends arlumo_core_string

* CORE
* The kick port is the PTAT master's gate, from which the start-up sinks its kick current. Each
* amplifier output and its gain device's gate are two ports, joined outside the cell, so that the
* loop-gain benches can break both loops without a probe inside the drawn core.
.subckt arlumo_core vreg vss vref ve1 ve2 r1_top p2mon t1 vpre ptat_gate preset code3 code2 code1 code0 ibias_prereg ibias_testbuf bufoff
+ amp_ptat gain_ptat amp_ctat gain_ctat

* PNP ARRAY
* Q1 is two units and Q2 sixteen, each its own instance, so that every unit draws its own mismatch.
xq1a vss vss ve1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1b vss vss ve1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2i vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2j vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2k vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2l vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2m vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2n vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2o vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2p vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* precharge unit, one of the ring's dummies, fed with about 0.1 uA
xqprecharge vss vss vpre sky130_fd_pr__pnp_05v5_W3p40L3p40
xprecharge vpre ptat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=0.6 l=10 as=0.17 ad=0.17 ps=2.38 pd=2.38 $ about 1/8 of a mirror unit

* PTAT LOOP
* A1 holds ve1 and r1_top equal, so each leg carries dVBE / R1, about 1.56 uA at 27 C.
xr1a r1_top r1a vss arlumo_core_unit
xr1b r1a r1b vss arlumo_core_unit
xr1c r1b ve2 vss arlumo_core_triple

xamp_ptat ve1 r1_top amp_ptat ptat_gate vreg vss arlumo_amp
* Each compensation capacitor has a nulling resistor in series. Its zero wins back part of the
* phase lost at the mirror gate and the leg top, whose poles lie near 1 MHz, just above each
* loop's crossover. Larger resistors give more margin but lengthen the wake, which is near its
* limit at -40 C.
xcomp_ptat comp_ptat vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ dominant pole of the PTAT loop, about 3.2 pF
xnull_ptat gain_ptat comp_ptat vss arlumo_core_triple $ three units, 21 kOhm, zero near 2.4 MHz
xgain_ptat ptat_gate gain_ptat vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ four times the load's W/L, so its gate sits at the load's level

* PTAT mirror bank, unit w 5 l 10 at 0.78 uA
xptat_master1 ptat_gate ptat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xptat_master2 ptat_gate ptat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xptat_a1 ve1 ptat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xptat_a2 ve1 ptat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xptat_b1 r1_top ptat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xptat_b2 r1_top ptat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xptat_string1 vref ptat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xptat_string2 vref ptat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xptat_square square_ptat ptat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xptat_flat flat_node ptat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xptat_flat2 flat_node ptat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xptat_prereg1 sink_prereg ptat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xptat_prereg2 sink_prereg ptat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xptat_testbuf testbuf_feed ptat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xptat_testbuf2 testbuf_feed ptat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xtestbuf_switch sink_testbuf bufoff testbuf_feed vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ the buffer's copy flows only while the buffer is on
xptat_replica replica_feed ptat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ eight units' current, so the preset charges both compensation capacitors within a microsecond

* CTAT LOOP
* A2 holds the top of R2 at ve1, so the leg carries VBE1 / R2, about 1.8 uA at 27 C.
xamp_ctat ve1 r2_top amp_ctat ptat_gate vreg vss arlumo_amp
xcomp_ctat comp_ctat vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ dominant pole of the CTAT loop, about 7.2 pF, as its path gain is 10 dB above the PTAT loop's
xnull_ctat1 gain_ctat null_ctat vss arlumo_core_unit $ two units, 14 kOhm, zero near 1.6 MHz
xnull_ctat2 null_ctat comp_ctat vss arlumo_core_unit
xgain_ctat ctat_gate gain_ctat degenerate vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
* Degeneration takes the path gain from A2's output to r2_top from about 16 down to about 3,
* so A2's output, not the leg, carries the dominant pole (and slews little at wake-up).
xdegenerate1 degenerate deg1 vss arlumo_core_unit
xdegenerate2 deg1 deg2 vss arlumo_core_unit
xdegenerate3 deg2 deg3 vss arlumo_core_unit
xdegenerate4 deg3 deg4 vss arlumo_core_unit
xdegenerate5 deg4 deg5 vss arlumo_core_unit
xdegenerate6 deg5 deg6 vss arlumo_core_unit
xdegenerate7 deg6 deg7 vss arlumo_core_unit
xdegenerate8 deg7 deg8 vss arlumo_core_unit
xdegenerate9 deg8 deg9 vss arlumo_core_unit
xdegenerate10 deg9 vss vss arlumo_core_unit

* R2, 53 units
xr2_1 r2_top r2n1 vss arlumo_core_triple
xr2_2 r2n1 r2n2 vss arlumo_core_triple
xr2_3 r2n2 r2n3 vss arlumo_core_triple
xr2_4 r2n3 r2n4 vss arlumo_core_triple
xr2_5 r2n4 r2n5 vss arlumo_core_triple
xr2_6 r2n5 r2n6 vss arlumo_core_triple
xr2_7 r2n6 r2n7 vss arlumo_core_triple
xr2_8 r2n7 r2n8 vss arlumo_core_triple
xr2_9 r2n8 r2n9 vss arlumo_core_triple
xr2_10 r2n9 r2n10 vss arlumo_core_triple
xr2_11 r2n10 r2n11 vss arlumo_core_triple
xr2_12 r2n11 r2n12 vss arlumo_core_triple
xr2_13 r2n12 r2n13 vss arlumo_core_triple
xr2_14 r2n13 r2n14 vss arlumo_core_triple
xr2_15 r2n14 r2n15 vss arlumo_core_triple
xr2_16 r2n15 r2n16 vss arlumo_core_triple
xr2_17 r2n16 r2n17 vss arlumo_core_triple
xr2_18 r2n17 r2n18 vss arlumo_core_unit
xr2_19 r2n18 vss vss arlumo_core_unit

* CTAT mirror bank, same unit at 0.9 uA
xctat_master1 ctat_gate ctat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xctat_master2 ctat_gate ctat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xctat_leg1 r2_top ctat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xctat_leg2 r2_top ctat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xctat_string1 t1 ctat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xctat_string2 t1 ctat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xctat_string3 t1 ctat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xctat_flat1 flat_node ctat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xctat_flat2 flat_node ctat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58

* SQUARER AND ITS MIRRORS
* flat_node takes two PTAT and two CTAT units and sinks them through an NMOS mirror into the
* squarer's follower.
xflat_diode flat_node flat_node vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xflat_sink flat_square flat_node vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsquarer square_ptat flat_square square vreg vss arlumo_core_squarer
xsquare_diode square square vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.18 uA
xsquare_string t1 square vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsquare_monitor p2mon square vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
* monitor resistor, about 1 MOhm, so p2mon sits near 0.19 V
xmonitor1 p2mon m1 vss sky130_fd_pr__res_high_po w=0.35 l=240
xmonitor2 m1 m2 vss sky130_fd_pr__res_high_po w=0.35 l=240
xmonitor3 m2 m3 vss sky130_fd_pr__res_high_po w=0.35 l=240
xmonitor4 m3 vss vss sky130_fd_pr__res_high_po w=0.35 l=240

* STRING
xstring vref t1 code3 code2 code1 code0 vreg vss arlumo_core_string

* BIAS SINKS
* Copies for the vddio blocks turn into sinks; the thick-oxide cascode keeps vddio off the thin NMOS.
xsink_prereg_diode sink_prereg sink_prereg vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsink_prereg sink_prereg_low sink_prereg vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsink_prereg_cascode ibias_prereg vreg sink_prereg_low vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink_testbuf_diode sink_testbuf sink_testbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsink_testbuf sink_testbuf_low sink_testbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsink_testbuf_cascode ibias_testbuf vreg sink_testbuf_low vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* PRESET
* While preset is high the start-up sinks its full kick from both mirror banks' gates, tied
* together, and eight extra master units share it with the four masters. Both amplifier outputs
* are tied to replicas of their gain devices' gates. The banks then sit near their running
* current, a unit carrying about a tenth of the kick, and neither output slews from a rail.
xpreset_master preset_master ptat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ eight units, short, as only its current matters
xpreset_master_switch preset_master preset ptat_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpreset_banks ctat_gate preset ptat_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* PTAT replica, eight gain devices fed by eight units
xreplica_ptat replica_feed replica_feed replica_ptat_low vss sky130_fd_pr__nfet_01v8 w=64 l=4 as=18.56 ad=18.56 ps=129.16 pd=129.16
xreplica_ptat_enable replica_ptat_low preset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpreset_ptat gain_ptat preset replica_feed vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ lvt and wide, as it passes 0.6 to 0.9 V from a gate at vreg near 1.5 V when cold

* CTAT replica, eight degenerated gain devices at the CTAT master's current
xreplica_ctat_feed replica_ctat ptat_gate vreg vreg sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ twenty units, as the CTAT unit carries a little more than the PTAT unit
xreplica_ctat replica_ctat replica_ctat replica_ctat_source vss sky130_fd_pr__nfet_01v8 w=64 l=4 as=18.56 ad=18.56 ps=129.16 pd=129.16
xreplica_ctat_degenerate replica_ctat_source replica_ctat_piece vss arlumo_core_unit $ ten units over eight
xreplica_ctat_quarter replica_ctat_piece replica_ctat_low vss sky130_fd_pr__res_high_po w=1 l=5
xreplica_ctat_enable replica_ctat_low preset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpreset_ctat gain_ctat preset replica_ctat vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ lvt and wide, as A2 must not win against it after a short sleep

.ends arlumo_core
