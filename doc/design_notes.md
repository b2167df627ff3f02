# arlumo design notes

Each entry is a design failure met while building the macro: what failed, its cause and its fix. Figures come from schematic runs at tt unless the entry says otherwise.

## Core

**Curvature slope too large.** The first string (R2 of 54 units, 4 fixed units above the trim segments) gave vref a slope of about +100 uV/K at code 1000 with an ideal 1.8 V vreg. The PTAT share of vref was too large for the zero-slope value of 0.800 V. We moved to R2 of 53 units and 2 fixed units with a centring piece in the lower leg, which gives 3.3 ppm/C at tt with the best code.

**Loops nearly unstable.** With 0.8 pF on each amplifier output the PTAT loop had 26 deg of phase margin and the CTAT loop had none (-21 deg) in a loop-gain run with an ideal vreg. The CTAT path has about 10 dB more gain than the PTAT path, and the gain stage into each diode master adds a pole near the crossover. The dominant capacitors are now 3.2 pF (PTAT) and 7.2 pF (CTAT), which gives 54 to 59 deg at tt, ss and ff with an ideal vreg.

**CTAT loop short of margin in the whole circuit.** With vreg from the pre-regulator the CTAT loop had 44.2 deg and the PTAT loop 51.3 deg at tt (stab_core, schematic). The poles at the mirror gate and at the top of each leg lie near 1 MHz, just above the crossovers of about 290 and 470 kHz. A nulling resistor now sits in series with each compensation capacitor, three unit resistors (21 kOhm) in the PTAT loop and two (14 kOhm) in the CTAT loop. The margins are 51.7 to 66.6 deg at tt, ss and ff, and the wake at tt and -40 C grows by about 0.1 us. Larger resistors gave 6 deg more but pushed that wake to 9.98 us.

**Loop-gain operating point on the zero-current state.** With starting values on the supply nodes alone, the stab_core operating point at ss fell through gmin stepping into the zero-current state for one trial of the resistors. The deck caught it and printed an error. It now also starts the loop nodes (ve1, r1_top, r2_top, the mirror gates and gain nodes) from the end of a wake transient.

**A1's offset against the PTAT loop's input capacitance (open).** In five mismatch samples at tt (tester_trim, schematic) the readings of r1_top - ve1 lie between 1.30 and 3.56 mV and vref at 27 C between 0.801 and 0.826 V, about 11 times the reading. A1 alone, over 200 fixed-seed mismatch samples in one deck (200 copies, each held by its own feedback at the output level where its load currents balance, tt, 27 C, inputs at 0.64 V), has 2.39 mV of input offset one sigma. The pair and the load share it about equally, because the kit's threshold mismatch is 10.89 mV um for the lvt PMOS pair against 3.36 mV um for the NMOS load, and the load (w 2, l 4) runs at a gm/Id of 18, near the pair's 17, not in strong inversion. At 125 C the load is still at 14.7 with its diode at 0.54 to 0.56 V, and 0.32 V lies across the pair at ff with 0.43 V on its gates, so the present A1 keeps its headroom when hot. Reaching 0.5 mV takes about 1500 um2 on each pair device. A pair of w 200, l 10 with a load of w 10, l 20 gave 0.44 mV, with the load at a gm/Id of 14.8 and its diode at 0.53 V at 125 C, so the pair stays saturated with 0.45 V on its gates. That pair puts 4.2 pF on ve1 and on r1_top, and the PTAT loop then had -54 to -90 deg of margin with the present 3.2 pF (loop gain from the running state, tt, schematic). A 12.8 pF capacitor gave 67 deg, but the macro then never woke (vref 0.45 V after 40 us at tt, stab_core wake-up). After the preset the PTAT bank runs at about a tenth of its current, and A1's tail is one of its units, so A1 slewed its output at 3.5 mV/us. Four tail units left the loop unstable up to 20 pF. A smaller step, a pair of w 30, l 8 and a load of w 3, l 6 on the present capacitor, gave 1.55 mV. It kept 44.8 deg at ff with the three-unit nulling resistor and 47.0 deg with four units, and with four units it slowed the wake at ss and -40 C from 11.08 to 12.44 us. None of these is in the design. A1 needs either an input device with less mismatch per picofarad, or a wake-up that leaves the PTAT bank near its running current, so that a larger compensation capacitor costs no time.

## Start-up

**Wake took 14 us and vreg reached 2.2 V.** The amplifier preset first ran until the start-up released, so both loops stayed open until the pre-regulator took over. That hand-over waits for 2.25 x vref to pass the follower's level, so vref climbed open-loop to 0.87 V and the pre-regulator then drove vreg to 2.2 V. The preset now ends on its own delay of about 3 us after pd falls, and the loops close on the follower's rail.

**A large kick left on until release lost the core.** A 1 to 2 uA kick that lasts until release is a current step at release that the core cannot follow. vref fell, vreg followed it at 2.25 x vref, and below about 1.4 V the core loses headroom, so vref and vreg collapsed together into the zero-current state with the start-up already released. A small kick (0.14 uA) alone did not start the core at all (vref stayed at 40 mV). The kick is now 10 uA while the preset lasts and 0.14 uA from then until release.

**Preset too weak and at the wrong level.** One kick of 1.1 uA took about 1.5 us to pull down the PTAT bank's gates (several picofarads), and one replica at PTAT level preset both amplifier outputs, so the CTAT output started 0.17 V low because of its leg's degeneration and the CTAT bank was not kicked at all. vref then took 4 us more after the preset. The preset now ties both banks' gates together with eight extra master units, so that a unit carries about a tenth of the kick, near its running current, and the CTAT output has a replica of its own with the degeneration scaled. Wake is now 6.8 to 8.7 us at tt from -40 to 125 C (wake bench, schematic).

**vreg overshoots after a short sleep.** After a 0.05 us sleep vref overshot to about 0.9 V as the preset ended, and the pre-regulator followed it to 2.03 V at 27 C and 2.14 V at -40 C (wake bench, tt, schematic), above the 1.98 V that the thin-oxide devices on vreg take. The pass device took over while the preset was ending. Its gate is now held at vddio through the preset and for about 1 us after it, so the loops close on the follower's rail first. The peak at tt is now 1.80 to 1.81 V over the wake bench. At ss and -40 C the wind-up described below still gives 2.03 V.

**vreg reaches 2.37 V on a slow supply ramp.** On the 1 ms vddio ramp the follower gives only 1.39 to 1.42 V while vddio passes 2.2 to 2.4 V, and the core needs 1.52 V at -40 C. Starved, the CTAT amplifier's output winds up to 1.39 V (0.86 V when running), and the PTAT amplifier's output also rises (0.92 V against 0.60 V), so at the take-over vref runs to 1.87 V and vreg rises toward vddio (startup bench, schematic: 2.37 V at ss and 2.01 V at tt). Four attempts were made, and none is in the design.
- Holding the preset and the pass gate until vddio passes 2.6 V gave 2.62 V. The follower stays below the core's need up to the 3.0 V supply minimum at ss and -40 C, so no threshold helps.
- A second input beside vref that caps the pre-regulator's target needed a level good to about 3 %, which the start-up block does not have. With an ideal 0.82 V cap the peak was 1.85 V but vreg settled at 1.68 V.
- A limit on the pass current at about 25 times the PTAT bias (1.13 times the running load at -40 C) brought the peak to 1.81 V at ss and 1.87 V at tt, and it passed every corner run. The mismatch run then showed that it binds in running. In three of six samples at tt and -40 C (wake-up anchors of tester_trim, schematic) vreg sat at 1.54 to 1.66 V and in one the start-up never released, so vref was off by several millivolts and the drift bench refused the samples. A looser limit (1.9 times the load) with larger devices was too slow to hold the peak. The limit was removed.
- A comparator clamp on the CTAT amplifier's output with that looser limit held the peak to 1.94 V at ss, but at tt the PTAT loop's own wind-up gave 2.01 V, and the clamp, whose reference comes from the PTAT mirror, then pulled the core into the zero-current state after the take-over. It was not kept.

Without the limit the peak after a 0.05 us sleep at ss and -40 C was 2.03 V again (wake bench). The health detector described below is the anti-windup that was missing: it keeps both amplifiers preset while the core starves.

**Pre-regulator offset in mismatch.** In mismatch samples at tt vreg lies up to 0.11 V from 2.25 times vref (wake-up anchors of tester_trim, schematic), which is the error amplifier's offset times 2.25. No row is affected, since vreg stays within 1.6 to 1.98 V, and the drift bench now checks that window and the start-up's release at each anchor temperature.

**Wake 10.7 us at ss and 125 C.** The preset lasted 4.2 to 4.8 us at ss on a 3 MOhm timer. The timer resistor is now 1.5 MOhm, which ends the preset 1.4 to 2.6 us after pd falls, and the slowest window at ss and 125 C is 9.46 us.

**Wake 12.8 us at ss and -40 C.** After the preset vref reaches its value only at about 18.7 us, and the pass gate, held at vddio until then, slews down at about 0.5 V/us, so the pre-regulator takes over near 19.5 us. vref then overshoots to 0.82 V, dips to 0.789 V and needs about 3.5 us more. A follower level 100 mV higher, tried with an ideal source in a private copy, gave no gain (12.87 us), and 150 mV higher kept the follower from ever handing over. The gate is now clamped near the pass device's threshold between the hold and release, by a replica of a quarter of the pass device fed from a fifth of the bias, and the clamp's bias is switched off once the core runs. The worst window at ss and -40 C came to 11.36 us with the pass-current limit described below and is 11.08 us since that limit was removed (CI run of the sign-off), still above the 10 us of the specification after three attempts (the preset hold, the halved timer and this clamp). The rest of the time is set in the core: the preset leaves vref at 0.43 V, which falls to 0.33 V as the preset ends, and the loops take about 3 us to settle after the step of vreg at the take-over. The row stays on the pending list with its best figure.

**Clamp bias drew 1.5 uA when running.** The first clamp kept its bias copy on in the running state, 1.5 uA more at ff. isense now switches the copy off once the start-up releases.

**Preset switches lost against A2 when cold.** At ss and -40 C the CTAT preset switch (nfet_01v8, w 1, l 0.15, gate at vreg near 1.53 V) passed 0.65 to 0.76 V with a drop of about 0.1 V, so A2's output started low and slewed its 7.2 pF for about 5 us (11.08 us, wake bench, schematic). After the 0.05 us sleep the same switch lost against A2, vref reached 0.91 V and vreg 2.03 V. Both preset switches are now nfet_01v8_lvt, w 10, l 0.35, which gave 9.22 us and a vreg peak of 1.82 V in a private run of the first two wakes at ss and -40 C (schematic).

**The core died after a brown-out and never came back.** A brown-out from 3.3 to 2.2 V for 20 us at ss and -40 C (private deck, schematic) let vreg sag to 1.2 V, since the pre-regulator's thick-oxide input pair has no headroom there. The core starved, vref fell to 0, the pre-regulator then aimed at 0 V and the macro stayed dead after vddio returned, with the start-up already released. The start-up now watches the core through a health detector on vreg. An lvt PMOS from vreg, gated by ve1, passes one PTAT unit against a sink of 0.3 unit, so health is high only while the PTAT current flows and vreg stands an lvt threshold above ve1, the headroom of each core amplifier's pair. A dead core lets the mirror gates rise to vreg, and a thick-oxide NMOS on that gate then pulls health low while vreg decays. A starved or dead core clears the release latch, which brings back the bias, the follower and the kick, restarts the preset timer (so both amplifier outputs sit at their replicas instead of winding up) and with it the pass gate's hold. In the same brown-out the core now rides on the follower at 0.36 V of vref, and vref is back within 1 mV about 12 us after vddio returns, with a vreg peak of 1.81 V.

**Follower raised, then lowered again.** With a first health detector (lvt w 1, l 1) the follower's 1.51 to 1.58 V at ss and -40 C never counted as healthy, and the hand-over never began. A resistor of 45 to 60 kOhm in the follower's bias stack lifted the follower to about 1.6 V there, but the stack current grows with vddio, and at tt, -40 C and 3.3 V the follower then sat near 1.75 V. In mismatch samples whose vref read 0.83 V the clamped pass gate could not lift vreg 50 mV above the follower's stack, so the follower stayed on, its comparator held isense low and the start-up never released (about a quarter of the first 79 samples of a 100-sample tester_trim run on seed 7, schematic, each refused at the -40 C anchor). The resistor is gone. With the lvt device at w 4, l 1 and a hysteresis of half the sink, the 1 ms and 10 ms ramps at ss then stopped with the core preset on the follower's 1.51 V for good (startup and supply benches at ss, schematic), because the starved threshold sat just above the follower. The lvt device is now w 8, l 1 (threshold near 1.44 V at ss and -40 C) and the hysteresis a quarter of the sink. The failing sample 70035 releases at -40 C (private rerun of its anchor deck), and at ss every row of the wake, startup and supply benches is met (9.48 us, vreg peaks of 1.83, 1.87 and 1.94 V, returns within 9.2 us, signoff sim at ss, schematic).

**Slow ramps and the take-over.** With the health detector holding the preset and the pass gate while the follower is below the core's need, the 1 ms ramp at ss no longer winds up the amplifiers before the take-over. The startup bench gives a vreg peak of 1.81 V at ss (2.37 V before), and the wake bench gives 9.52 us at ss and -40 C and a peak of 1.81 V (signoff sim at ss, schematic).

**Squarer well junctions shifted vref by 33 mV.** The kit's p-well to deep n-well diode, placed for each of the squarer's isolated wells, drew 3 to 260 nA reverse current in the running circuit at tt and 27 C (about 1.5 pA in a deck of the diode alone at the same bias), which pulled vref to 0.767 V and kept the pre-regulator from taking over (private wake run, schematic). The wells are now estimated as 80 fF each to vreg, capacitance only, until the extracted core carries its own junctions.

**Early release on a slow ramp left the core dead.** In the full sign-off run after the health detector went in, the 1 ms ramp at ff and 125 C (startup bench) and the 10 ms ramp at tt (supply bench) ended with vref at 0. At ff the pre-regulator took over near vddio = 2.2 V, where vref was still 0.57 V (the brown-out detector compares against vref, so it cannot see a low supply before vref settles). vreg then collapsed to 0.4 V within 20 us of the release, faster than the health detector on vreg could act. A thick-oxide detector on vddio now watches vreg and clears the latch once vreg falls below a thick threshold, and the start-up wakes the core again when vddio is higher. Its pull-up sits under two diodes, so with vreg present only leakage flows (3.3 nA at ff from the block's vddio port, startup bench, schematic). The startup bench then passes at ff with a vreg peak of 1.84 V.

**Brown-out divider counted as start-up current.** The first brown-out detector had its 3.6 MOhm divider inside the start-up block, and the startup bench read 700 to 965 nA of idle current at ff (limit 20 nA). The divider now sits in the pre-regulator, switched off in power-down, and only its tap goes to the start-up's comparator.

**Slew boost killed a mismatch sample.** In the 20-sample tester_trim run (sample 4 at tt, signoff run, schematic) the boost armed 8 us after release and its up side pulled the pass gate up at rest, so vreg fell from 1.89 to 1.2 V, the start-up re-armed and the macro then cycled without releasing, about 4 us a cycle. The boost's copies run near 0.15 uA in w 0.42, l 4 thick-oxide devices, deep in weak inversion, so their threshold mismatch counts at about 25 /V and the 1.25 times threshold of the up side was within reach of one sample. Doubling every boost device in width and length kept that sample alive but slowed the boost, and the 0.6 V step at ss then lifted vreg by 0.24 V to 2.05 V (supply bench, ss, schematic). The up side's threshold is now 1.6 times the held copy with the original sizes, which keeps sample 4 alive (private rerun of its anchor deck) and gives a vreg peak of 1.94 V on the ss steps (supply bench, schematic). The matching of the boost remains its weak point.

**Three mismatch samples stayed on the follower at -40 C.** The first full run on the extracted core refused samples 5, 10 and 13 of the 20 at tt (tester_trim, signoff run): at the -40 C anchor the start-up had not released after 30 us. In sample 5 vref sat at 0.779 V, the follower held vreg at 1.659 V and the pass gate rested at the clamp's level. The pre-regulator's amplifier balanced with its feedback 41 mV below vref, an input offset of its w 1, l 2 thick-oxide pair and loads, so its target of about 1.66 V lay on the follower's stack and vreg never rose the 50 mV above the stack that the cut-off needs. The step between the follower (1.67 V at tt and -40 C) and the regulated vreg (2.25 times vref) has to hold vref's own spread times 2.25 as well as these two offsets. Enlarging the amplifier's devices about eight times in area (pair w 4, l 4, loads and mirrors w 4, l 8 and w 4, l 4) cut sample 5's offset to 12 mV and released samples 10 and 13, but sample 5 then stopped 54 mV above the stack, at the cut-off's own threshold. The cut-off's comparator now has larger devices at a ratio of two (about 25 mV), and all three samples release at -40 C (private reruns of their anchor decks under the sign-off's simulator settings, extracted core).

**A brown-out to 2.6 V killed the core after the amplifier grew.** With the larger pre-regulator amplifier, the supply bench's brown-out to 2.6 V at tt returned only after 56.3 us (supply_return, limit 50). The brown-out comparator starved the core as designed, the re-arm cleared the latch and held the pass gate, but isense kept its charge from the running state. As soon as starved fell again, about 0.4 us later, the set path saw health and isense both high and set the latch before the follower had come back. vreg then decayed with the pass gate held and the follower cut, and only the vreg-lost detector woke the core, near 100 us (private rerun of the tt case, extracted core). A thick-oxide switch now clears isense while starved is high. The core rides the follower through the brown-out and vref is back within 1 mV 7.95 us after vddio returns (supply, tt, extracted core).

**The start-up drew about 1.2 uA from vreg once the core ran.** The startup bench read the start-up block's current from its vddio port alone, so it printed 0.06 to 3.2 nA while the block drew 1153 nA at tt, 833 nA at ss and 1654 nA at ff from vreg (startup bench with an ammeter in the block's vreg feed, extracted core, limit 20 nA). The health copy, the health bias and the brown-out tail, each a copy of the PTAT bank on vreg, carried all of it. The bench now counts both supplies, through a port of the macro for the block's vreg feed. The detectors keep their full currents only through the start-up. The health sink and the brown-out tail are now copies of the pre-regulator's bias, itself a PTAT copy on vddio. The health sink stops at release, the brown-out tail a few microseconds later on a small settle delay, and a trickle of a few nanoamperes from the same bias then runs the brown-out comparator and a sink of about 0.4 of it on health. The dead sink, which leaked 24 nA at ff and 125 C from kick's running level of 0.64 V, now has its source on ve1. Four attempts failed on the way (signoff sim, extracted core).
- Both detectors on the trickle from release. The 1 ms ramp at tt peaked at 1.97 V and the 10 ms ramp at ss at 2.10 V. On a slow ramp the release can come with vddio just above the brown-out threshold, and the slow comparator then let vref overshoot at the take-over, where the full one had re-armed.
- Full currents for some microseconds after release, from the former copies on kick switched off by the settle delay. The first wake took 13.3 us at tt and 14.0 us at ss, -40 C, since the switched copies' channel charge lands on the PTAT bank's gates after vref has settled.
- Both full currents from the pre-regulator's bias, switched at the settle delay. The first wake took 21.8 us at tt. The health copy on kick changed its current and its channel charge at the switch, and the brown-out pair's gate charge reached vref.
- The health sink off at release and a brown-out tail of 20 nA until settled. The first wake at ss, -40 C took 11.5 us, because the small tail left the comparator's output high after power-up, and a brown-out to 2.0 V at ff took vreg to 2.02 V, because the slow comparator let vref run further in each re-arm cycle during the dip.
The brown-out tail is back to half a PTAT unit until settled, and its input pair is a quarter of its former width, so the switch-over moves vref by 0.14 to 0.29 mV at tt, ss and ff (wake, first window). The block now draws 6.35, 5.58 and 12.2 nA from both supplies at tt, ss and ff, the supply current at tt falls from 33.9 to 32.8 uA, and the slowest wake is 9.45 us at ss and 125 C (signoff run, extracted core). In a private deck at tt that forces a dead core (kick tied to vreg), a starved core (pass gate tied to vddio) and a lost vreg (vreg shorted), the macro returns to 0.8 V after each. The starved core is re-armed by the vreg-lost detector only once vreg has fallen to about 0.17 V, about 60 us later, as the former start-up did in the same deck (190.7 against 190.1 us).

## Pre-regulator and level shifters

**vreg overstressed on supply steps.** On the supply bench the first pre-regulator let vreg rise by 0.40 V on a 0.6 V step of vddio in 100 ns and sag by 0.36 V on the step back (ff, schematic), and peak at 2.23 V and dip to 1.44 V at tt. The pass gate is held to vreg by the Miller capacitor, and the amplifier's tail (about 0.8 uA) cannot move it by 0.6 V within the edge. A slew boost now compares a 1/190 copy of the pass current with a copy held for about 0.5 us, pulls the gate up when the copy exceeds 1.25 times the held value and down below two thirds of it, and mirrors the excess or shortfall into the gate. A 32 fF capacitor from vddio into the fast copy's diode advances both sides by about 0.2 uA during an edge. With the boost the steps move vreg by at most 0.12 V up and 0.126 V down, counting the swing after each edge (supply bench, tt, ss and ff, schematic), and stab_prereg keeps 59.5 to 63.1 deg.

**Held copy fed from the fast diode.** The first boost took its held value through an RC from the fast copy's own diode. The capacitor then fed that diode while the pass current fell, the up side stayed on, and after the start-up released the gate went to vddio and the core died (private copy of the supply deck, tt, schematic). The held value now has a sense device and diode of its own. Its capacitor is 0.2 pF behind 2.5 MOhm, because 1 pF took 6 us to charge from the copy's 0.15 uA.

**Boost limited the take-over.** Armed at release, the up side treated the rise of the pass current at the take-over as a supply step, vreg fell to 1.2 V and the core died (same private deck). With the pass current gone the held value fell to zero and the up side stayed on. The boost now arms about 8 us after isense rises, on a bias copy into 1 pF, and a small bias copy keeps the up side off when no pass current flows.

**Boost rang.** Pull devices driven rail to rail from the comparison nodes rang the gate drive between 0.39 and 1.48 V after the step up (private deck, tt). A down side with 76 times its shortfall overshot after the step back and took vreg to 2.0 V (supply bench, tt, schematic). Each side now mirrors from a diode on its comparison node, 57 times (up) and 23 times (down).

**Macro stayed on when vccd was lost.** With vccd falling to 0 while running, the pd shifter held its state, and 32.6 uA still flowed 10 us later (supply bench, tt, schematic). Each level shifter now has a detector of its own low rail on vddio, whose force device pulls out_b low once vlow falls below a thick-oxide threshold. For the pd shifter this senses vccd. In the buffer and swap shifters it senses vreg, so they also fall to buffer off when vreg collapses after pd_hv rises. The detector's pull-up sits a diode below vddio with its gate on vlow and draws leakage only while vlow is present. 10 us after the loss the supply current is 4.8 nA at tt, 5.7 nA at ss and 15.7 nA at ff (supply bench, schematic). The macro still wakes at ss, -40 C with vccd at 1.62 V, in 11.08 us as before (wake, schematic).

**Open items.**
- The boost draws about 1 uA at rest in its comparators and copies (wake, tt: 33.56 uA against 32.6 uA), not nothing.
- Brown-outs still peak at 2.15, 2.10 and 1.99 V after dips to 2.0, 2.2 and 2.6 V at tt (supply bench, schematic). The up side's cap in dropout, near three times the load, is too loose to hold the pass current as vddio returns. A tighter cap is a pass-current limit, which bound in running at 1.13 times the load (see Start-up).
- The 10 ms ramp ends with a dead core at ff and 3.6 V, with or without the boost, and peaks at 2.32 V at ss (supply bench, schematic). The start-up's re-arm and supervised hand-over must fix both.

## Test path

**Mux gates half on after the delay.** The selection delay ended in a plain inverter on its slow RC ramp, which left the node gates after it half on for 0.5 us at ff. Their 75 uA pulled vreg down by 130 mV. The delay now ends in a Schmitt trigger with long input devices, which gives the gates a fast edge and keeps its own current under 3 uA at the trip.

**Buffer offset of 14 mV.** In mismatch samples at tt the vref and swapped vref readings lay 38 to 43 mV apart. Without mismatch they agree within 1 uV, so the swap itself adds nothing. The input pair (w 2, l 4) ran in strong inversion, so the mirror's mismatch counted 2.25 times at the input, about 14 mV one sigma. The pair is now w 40, l 2 near weak inversion with its wells on vddio, the mirror is w 6, l 6 and the Miller capacitor grew to 11 pF to keep the margin. A private buffer-only deck over 200 mismatch samples gives 2.4 mV one sigma, and a private deck of the whole macro over 60 samples gives a largest spread of 11 mV (schematic). The wider pair costs a deeper dip of vref when tin joins it (23 mV at ff, back within 0.1 mV in 2.4 us), and the buffer now slews at 0.24 V/us.

**testpin left out the swapped selection.** The sequence skipped the ten ordered pairs into and out of vref with swapped inputs. It now steps through all 42 ordered pairs of the seven selections, counts the pairs it saw on the sel pins, and starts every measure from an impossible value that is checked afterwards.

**Buffer loop-gain point on the power-down state.** Under the simulator's compatibility mode the level shifters and the buffer's phase latch started undecided in stab_testbuf, and a change of 1 uV in a starting value could settle them in power-down. The deck now starts those latch nodes and the CTAT gate from their running levels.

**Trim choice worse than the middle code.** In the first five mismatch samples at tt (tester_trim, schematic) arlumo.trim moved three parts away from code 1000, and each of those drifted more than it would have at code 1000 (32.4 against 12.4 ppm/C at worst). The correction for A1's offset fits these samples, since vref rose 7.0 to 7.8 times the offset in the three samples with the largest offsets. What remains of vref after that correction is taken as a VBE error and turned into code steps, but in these samples it is not one. The row is met in all five samples. The choice from the model, which comes later, has to tell these errors apart.

**String copies could not be observed.** The PTAT and CTAT copies that feed the string cannot match their masters to the 0.25 % that the drift needs without bank gates large enough to slow and starve the core. Tap t1, where the PTAT leg meets the lower leg, now goes to the mux at sel 111 through the same long-channel switch as the other nodes, behind the same break-before-make and precharge. (vref - t1) / (ve1 - ve2) then gives R_P / R1 times the PTAT copy's ratio, and t1 with ve1 and p2mon gives the CTAT copy's. arlumo.trim requires the t1 reading and refuses a PTAT ratio outside 0.3 to 1.5, but its choice does not use t1 yet. At tt atest reads 0.7560 V for t1 against 0.79994 V for vref, and no selection moves vref by more than 0.4 uV (testpin, tt, 27 C, schematic). At ff and 125 C t1 reads 0.7413 V, and every selection, t1 included, moves vref by 3.2 to 3.3 uV, so the off switch on t1 adds no leakage that shows (testpin, ff, schematic).

**testpin lost its last two selections to rounding.** With eight selections the walk over all 56 ordered pairs needs a fifth word of twelve digits. floor() of a quotient that should have been whole came out one low, so slots 55 and 56 were driven as 6 and 1 in place of 7 and 0. The deck counted 54 of the 56 pairs and found no make in slot 55 (testpin, tt, schematic). Each quotient now gets 0.05 before floor(), which is safe because no digit exceeds 7.

## Benches

**Drift sweeps lost the running state.** A DC sweep of temperature fell onto the zero-current state of the self-biased core under the simulator's compatibility mode, which the sign-off runs use. Every point went through dynamic gmin stepping, so a sweep in quarter degrees took about 5 minutes a code, and it still dropped to 0 V at code 0000 and -40 C. The drift bench now runs a wake-up transient at -40, 27 and 125 C, sets a nodeset on every node along a line through their settled values, and solves one operating point at each temperature and code. Nodesets on the trim string's taps and switch gates, taken at code 1000, fought the switches at the other codes and lost the running state at 115 to 125 C, so the string is left to the solver. Each point must lie between 0.7 and 0.9 V, with no jump over 2 mV between neighbouring temperatures, and the points at code 1000 must match the transients within 0.5 mV. The 16 codes at one corner take about 3 minutes (drift bench, tt, schematic: 3.27 ppm/C at code 1000).

**Small-signal benches on the zero-current state.** Once the pass current was limited, stab_prereg at ss and noise at ss and ff solved their operating point into the zero-current state (vref about 2 nV), and the decks printed errors. Nodesets on the supply nodes alone no longer held the solver within its iteration limit, and gmin stepping then found the zero-current state. The decks now also set the core's loop nodes from the end of a wake transient, the level shifters and latches at their running levels, and noise raises itl1 to 1000. The six runs land on the running state. At -40 C on tt or ff models (not a sign-off corner) stab_prereg, noise and stab_core still fall to the zero-current state, and nodesets on every mux node fix it.

**Tester readings took 9 minutes a sample.** Windows of 100 us for each of the six test-pin nodes made the readings transient the longest run of the project. The mux and buffer settle within 20 us, so each window is now 40 us and the last quarter is averaged.

**The wake bench passed a wrong level after a short sleep.** Each window took its final value from its own last 2 %, and vref_v was read in the first wake alone, so a wake that settled dead or at a wrong level after a short sleep still printed a passing settling time. The post line also repeated the deck's edges by hand. The deck now writes its five windows to wake_windows.txt from its own timing parameters, and arlumo.measure holds every window's final value to the first wake's within 1 mV and exits without figures on a miss or on a missing or garbled file. The five final values agree within 0.02 uV at 27, -40 and 125 C (wake, tt, schematic).

**A drift point fell to the zero-current state.** In one mismatch sample at tt the operating point at 115 C landed at vref = 0, and the sample was refused although the circuit runs there. Every point off the running state is now solved again in a second deck by a 20 us transient at its temperature and code, started (uic) from the settled state of the nearest anchor. A retry must move less than 20 uV in its last microsecond and land on the running state, or the sample is refused as before. The point at 75 C and code 1000, the farthest from every anchor, is retried in every run and must agree with its operating point within 0.5 mV, so the retry path runs even when nothing is lost. At tt it gives 0.7998840 V against 0.7998844 V from the operating point, and the retry deck takes about 3 s (drift, tt, schematic, 3.2654 ppm/C at code 1000). Over the 20 mismatch samples at tt no point was lost, and the proof point agreed within 0.42 uV in every sample (tester_trim, tt, 20 samples, schematic: 5.5 to 53.7 ppm/C).

**Test buffer's loop-gain point lost at ss (open).** Once the start-up's health, brown-out and vreg-lost detectors and the pre-regulator's boost were in, the operating point of stab_testbuf failed to converge from its nodesets and fell back to a transient operating point, which lands in the zero-current state (signoff sim, schematic). The deck as it was passes at tt and ff and fails at ss. Four attempts were made, each run at tt, ss and ff or on copies of the failing decks, and none is in the bench.
- Nodesets on the core's loop nodes, the start-up's new nodes and the pre-regulator's hold: ss still failed.
- The same without the deck's shunt option (rshunt of 1e12): ss passed, and tt then failed.
- A nodeset holding the boost disarmed: tt and ff failed, ss passed, and moving the line within the deck changed which corners passed.
- A retry of the operating point with the vreg nodeset moved by 1 % either way: ss still failed.
The buffer itself did not change, and the margins at tt and ff are unchanged. The row stays on the pending list. A deck that takes every nodeset from the settled transient, as the drift bench does, is the likely fix.

**Pre-regulator's loop-gain point lost after the amplifier grew.** Once the pre-regulator's error amplifier had its larger devices (see Start-up), stab_prereg at tt fell back from its nodesets to the transient operating point, which lands in the zero-current state. Three attempts were made, each run at tt, ss and ff (signoff sim, extracted core), and the third is in the bench.
- Fixed starting values for the amplifier's diode and tail nodes: tt 49.1 deg and ff 49.6 deg, ss failed.
- The same nodes started from the deck's own wake-up, like the loop nodes: tt 49.1 deg and ss 52.0 deg, ff failed. This is the bench as it stands, and the three crossings measure 48.5 to 51.5 deg with it.
- A transient operating point (optran) from those starting values at ff: it also ended in the zero-current state.
The margin itself fell from about 62 to about 49 deg with the larger amplifier, still above the 45 deg limit at every corner and crossing measured. Once the start-up's detectors ran on a trickle (see Start-up), the same deck gave no value at tt and held at ss and ff. benches/latches.inc now also starts the start-up's settle, trickle and brown-out nodes from their running levels, and the operating point holds at all three corners, 48.7, 51.7 and 49.0 deg at tt, ss and ff (signoff sim, extracted core).

**The sign-off takes 32 minutes on the extracted core.** .ci/run on a clean clone of the commit that lists the crossing misses took 32.2 minutes on 8 cores with an empty HOME, against 17 to 26 minutes on the schematic core, so it misses the 30 minutes that CI should take. The extracted core carries about 1,500 coupling capacitors, most below 0.1 fF, and the 20 mismatch samples of tester_trim take most of the time. Neither a leaner extraction nor a shorter tester flow was tried yet.

**make bench failed under the default shell.** The bench targets turn CODE into a number with bash's base syntax, which /bin/sh refuses, so `make bench` and `make pex-bench` stopped before the simulator ran. CI never calls them, so no run showed it. The Makefile now sets its shell to bash, and `make pex-bench CORNER=ff TEMP=125` runs the wake bench on the extracted core (6.69 us worst window).

## Layout

The core is drawn by layout/arlumo_core.py with klayout.db. Four parts, each a script of its own in layout/, hold the PNP array, the resistor arrays, the PMOS rows and the NMOS row with the squarer's wells, and the top script places them with the two MIM capacitors. Inside a part, every net runs on a met2 track of its own in a channel, in an order written out in the part. Between parts, each net has one met4 track in a band across the core, and met3 drops join the parts' met2 pads to it. The script stops if two drops of different nets come closer than 0.8 um.

**Extracted core short of phase margin.** On the first extracted core stab_core gave 45.0 deg (PTAT) and 43.3 deg (CTAT) at ff against 49.1 deg on the schematic (signoff sim, ff). With every extracted capacitor removed from a copy of the deck the margins were 50.6 and 54.0 deg, and removing the capacitors of the two mirror gates alone gave most of that back. The NMOS row ran ptat_gate, gain_ctat and ctat_gate on neighbouring met2 tracks for about 150 um, because the preset switches sat at the far end of the row, so each gain device's gate coupled to the other loop's mirror gate (13 to 16 fF). In the PMOS part the tracks followed the order in which the devices appear, so each mirror gate ran beside an amplifier tail and the test buffer's feed. The preset switches now sit beside the gain devices, the PMOS channels follow a written order in which each mirror gate runs beside vreg or a static net, and the band's tracks are 1.2 um apart with a static net between loop nodes. The margins came back to 47.5 and 47.6 deg at ff, and after the bank change below they are 46.9 and 46.1 deg (stab_core, ff, extracted core), 46.0 deg at ff, 125 C and 3.0 V.

**Wake 10.18 us at ss and -40 C on the extracted core.** The first full run on the extracted core missed wake_time at ss and -40 C (first wake 10.18 us against 9.48 us on the schematic). Removing every extracted capacitor from a copy of the first window's deck gave 9.93 us, so most of the loss was in the devices. The gain devices were drawn as two fingers of w 4 while their replicas were fingers of w 8, and narrow-width effects then set the replica's gate level apart from the gain device's. The same split in the schematic alone gave 9.85 us against 9.50 us. The mirror bank units, drawn as two fingers of w 2.5, cost another 0.24 us in the same test, since the replica feeds and the preset master are wider devices. The gain devices are now one finger of w 8, the same as each replica finger, and every bank unit is one finger of w 5 as in the schematic. The first wake at ss and -40 C takes 9.61 us and the later ones 8.27 to 9.33 us (wake, ss, -40 C, extracted core).

**The planted compensation fault went unseen.** The fault that shrinks the PTAT compensation capacitor patched the schematic alone. Once the core has a layout, every bench simulates the extracted core, so the patch changed only what LVS compares and stab_core passed. The patch now shrinks the capacitor in the layout script too, the core still passes LVS, and stab_core must miss its margin.

**Squarer wells without junctions.** Magic extracts no device for the junction between each squarer p-well and its deep n-well, and the extracted netlist carries 12 to 15 fF from the wells' nodes to vreg, against the 80 fF a well that the schematic estimated. The junctions are left out of the simulated core, as the estimates now are from the schematic.

Kit facts met while drawing, beyond those in the tool notes we started from:
- lvtn needs 0.38 um of spacing, so two input quads take one lvtn box or a gap of that size.
- The resistor's contact slots need 0.51 um between their long sides (licon.2c in KLayout's deck), also within one strip, and Magic wants the contact head 2.16 um past its own body, the marker less 0.08 um at each end.
- res_high_po of w 0.35 extracts as sky130_fd_pr__res_high_po_0p35 and still matches the schematic's res_high_po of w 0.35.
- Magic's LU.3 looks for an n-tap near p-diffusion only, so a part of resistors and p-taps needs no n-well.

## Crossings of the corners

We ran each block's shortest bench once, outside CI, at the crossings that the specification's ranges allow, through private configurations that add corners to signoff/arlumo.toml and signoff/arlumo_core.toml (signoff sim, extracted core with the other blocks on the schematic, netlists and layout of the commit that lists these misses). Slow and cold at low supply (ss, -40 C, 3.0 V, high resistors and capacitors) is the ss corner of every sign-off run and is not repeated here. The wake and supply benches were run as well, since they exercise the start-up, the pre-regulator and the level shifters together.

| Bench | ss, -40 C, 3.0 V, low R and C | ff, 125 C, 3.6 V, high R and C | ff, 125 C, 3.0 V, low R and C |
|---|---|---|---|
| core (vref_v) | 0.8016 V | 0.8012 V | 0.8003 V |
| stab_core | 49.1 deg | 53.8 deg | 45.9 deg |
| stab_prereg | 48.5 deg | 51.5 deg | 49.3 deg |
| stab_testbuf | not measured (operating point) | 66.0 deg | 60.4 deg |
| testpin | 0.0027 mV | 0.0057 mV | 0.0035 mV |
| startup | vref 0.8014 V, idle 0.064 nA, vreg peak 1.88 V | vref 0.8008 V, idle 3.21 nA, vreg peak 1.84 V | vref 0.7999 V, idle 2.72 nA, vreg peak 1.89 V |
| supply | vreg peak 1.95 V, return 6.74 us, 5.8 nA after vccd loss | 1.93 V, 7.56 us, 20.8 nA | 1.92 V, 5.64 us, 17.0 nA |
| wake | 7.76 us, vreg peak 1.84 V | 10.22 us at 125 C, missed | not settled at -40 C, missed; 7.23 us at 125 C |

The startup row's idle figures count the start-up block's vddio port alone, as the bench did then, and the crossings were not run again after the detectors moved to a trickle. Two misses are on the pending list. At ff, 3.0 V and -40 C the follower gives about 1.48 V, and vref crawls from 0.66 to 0.77 V through the first 30 us window before the start-up re-arms. First-window reruns of that case with the pre-regulator's former amplifier, with the former cut-off comparator, and without the isense clear (private copies of the deck) all stayed below 0.8 V within 40 us, and the last one died, so the low follower level at that crossing is the cause rather than those changes. The session before had measured 10.29 us there on the schematic. At ff, 3.6 V and 125 C with high resistors and capacitors one window of ten takes 10.22 us. The supply current of 44.5 uA at ff, 3.0 V and 125 C is not a row at that crossing (the specification holds it at tt).

## Tester flow over 100 samples

`make tester-trim SEED=7 SAMPLES=100` was started on the final netlists and the extracted core with two jobs, and stopped after 6 samples when the session's time ran short. Its worst drift, the spread of codes, the count of samples moved to a worse drift than code 1000 and vref at 27 C after trim are not recorded. An earlier start on the schematic of the session before was stopped too, and its samples ran on netlists that have since changed. The 20 samples of every sign-off run give 5.18 to 51.3 ppm/C (signoff run, extracted core).
