Design review
=============

The plan was reviewed before any circuit was designed, by reading it against the specification
and working concrete cases through it step by step. Every finding below came with a failing case. The
plan was changed for each one, and no limit was eased. Findings R12 to R14 came from a second
reading of the plan and were worked into the first cut of the circuits.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss, -40 C, wake from vreg = 0. Released on the first core current while vref was still
       0.4 to 0.6 V, the pre-regulator aimed below vreg, the pass device stayed off and vreg sagged
       below what the core needs.
     - Fatal
     - A thick-oxide follower feeds vreg at about 1.7 V during wake-up and cuts off by itself once
       the pre-regulator lifts vreg. The start-up releases on a sense copy of the pass-device
       current only.
     - wake bench (wake_time at both temperature ends), startup bench
   * - R2
     - ff, vddio ramped to 3.6 V in 1 us with the macro enabled. The pass gate floats near 1 V and
       vreg follows vddio toward 3.5 V.
     - Fatal
     - A power-on state holds the pass gate at vddio until the amplifier's bias exists.
     - startup bench (fast ramp) and the project rows on the peak of vreg
   * - R3
     - Every corner. Three gain stages in the pre-regulator loop put crossover far above the vreg
       pole, with no phase margin left.
     - Fatal
     - Single-stage amplifier whose PMOS mirror drives the pass gate, Miller capacitor with a
       nulling resistor.
     - stab_prereg
   * - R4
     - ss, -40 C, ve1 selected while running. A grounded tin shares charge with node A, the PTAT
       loop starves and vref sags by about 0.2 V.
     - Serious
     - tin is precharged to about one VBE from a dummy PNP unit while unselected, and the mux is
       break-before-make.
     - testpin bench with a transient step of sel
   * - R5
     - vddio up before vccd. Both inputs of a cross-coupled shifter sit at 0 V and pd_hv may come
       up low, drawing 21 uA and driving atest.
     - Serious
     - A weak thick-oxide pull toward the safe state on each shifter, overridden by the input.
     - startup bench, vccd-absent case (vccd_absent_current)
   * - R6
     - The tester repeats a frame and one tck edge is missed. Odd parity passes the slipped frame.
     - Serious
     - Key, payload and CRC-4 for every command. The key restarts the bit count.
     - logic bench (not built yet, listed as pending)
   * - R7
     - tt, mismatch. String copies of 16 um2 move the slope by about 28 ppm/C rms, which no
       reading shows, and A1's offset read as slope shifts the code.
     - Serious
     - Copies matched to 0.25 %, Q1 of two units, vref on the mux, and a trim that works from
       offset-free differences.
     - tester_trim bench, arlumo.trim tests
   * - R8
     - ss, -40 C. The CTAT path after A2 has a gain of 5 to 13, so A2 carries the dominant pole and
       slews for 4.5 to 11 us at wake-up.
     - Serious
     - The CTAT gain device is degenerated, and both amplifier outputs are preset to a replica
       gate voltage during the kick.
     - wake bench, stab_core
   * - R9
     - ff, 125 C, 3.6 V. A 1/100 copy of the PTAT current in the start-up's detector alone draws
       22 nA against the 20 nA row.
     - Serious
     - The detector has no DC path after release.
     - startup bench (startup_idle_current)
   * - R10
     - tt. With R2 at 450 kOhm the flat current rose with temperature and weakened the PTAT-squared
       term, leaving 16 to 23 ppm/C against the 15 ppm/C stretch.
     - Moderate
     - R2 near 370 kOhm, squared current near 0.19 uA, squarer devices in isolated p-wells so the
       exponent is 2.
     - drift bench (drift_best_code, drift_typical_stretch)
   * - R11
     - tt. A1 at 1 uA of tail gives about 130 uVrms from 10 Hz to 100 kHz.
     - Minor
     - Recorded as a trade against the supply row. The stretch row gates nothing.
     - noise bench (noise_stretch)
   * - R12
     - The reference runs, pd pulses high for 0.2 us. vreg empties fast while vref keeps about
       0.5 V, the pre-regulator aims at 1.1 V and the start-up can release before the core runs.
     - Serious
     - vref is pulled to vss in power-down, ahead of vreg. The wake bench repeats the enable edge
       after short sleeps.
     - wake bench, short-sleep cases
   * - R13
     - Two parts, one with VBE 10 mV high and one with -0.4 mV of A1 offset, give nearly the same
       offset-free differences but need codes three steps apart.
     - Serious
     - Two more mux selections: vref with the buffer's inputs swapped (an offset-free absolute
       vref) and the top of R1 (A1's offset against ve1). The trim corrects vref for A1's offset.
     - arlumo.trim tests, tester_trim bench
   * - R14
     - p2mon is read, then ve1 is selected. tin at 0.19 V joins node A at 0.67 V, A drops by about
       0.24 V and the core can stop.
     - Serious
     - tin is precharged in every break-before-make interval, which is long enough for it to
       settle.
     - testpin bench over every ordered pair of selections

Review of the first circuit
---------------------------

The first circuit, every block as transistors on the schematic, was read against its benches
and run through supply events that no bench ran yet. Findings R15 to R28 came from that reading
and its simulations. R29 to R33 came from a second reading of the revised plan, worked by hand,
and replace parts of R16 and R17.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - ss, -40 C, first wake. The CTAT preset switch drops about 0.1 V, A2's output starts low and
       slews its compensation capacitor for about 5 us (11.08 us). After a 0.05 us sleep the switch
       loses against A2 and vreg reaches 2.03 V. The CTAT replica sits 0.06 to 0.1 V low when cold.
     - Serious
     - Both preset switches are lvt, w 10, l 0.35. The CTAT replica's level still comes from the
       kick and sits 0.06 to 0.1 V low when cold. The wake rows are met without changing it.
     - wake bench (wake_time, vreg_peak_wake) at every corner and both temperature ends
   * - R16
     - ss, 1 ms vddio ramp. A2 winds up while the core starves on the follower, and at the
       take-over the pre-regulator's loop turns positive: vreg reaches 2.37 V.
     - Fatal
     - Replaced by R30.
     - startup bench (vreg_peak_startup)
   * - R17
     - Every corner. A string copy of 50 um2 matches its master to 0.5 to 0.95 % one sigma, two to
       four times the plan, and no reading observes it.
     - Serious
     - Replaced by R31.
     - tester_trim bench
   * - R18
     - tt, mismatch. r1_top - ve1 spans several millivolts, mostly from A1's load mirror, and
       reaches vref times 7.5.
     - Serious
     - Open. A1 alone measures 2.39 mV one sigma over 200 fixed-seed samples, split between pair
       and load. Sizes that reach 0.5 mV put about 4 pF on ve1 and r1_top, which the PTAT loop and
       the wake-up cannot take yet (design notes, Core).
     - tester_trim readings, stab_core
   * - R19
     - tt, .noise. 448 uVrms, 81 % of the power from A1's load mirror.
     - Minor
     - Open, with R18. The stretch row gates nothing.
     - noise bench (noise_stretch)
   * - R20
     - tt, 10 ms ramp, and ss, brown-out to 2.2 V for 20 us. The start-up releases, the core then
       falls to its zero-current state and stays there once vddio returns.
     - Fatal
     - A health detector on vreg re-arms the start-up whenever the core's PTAT current vanishes or
       vreg falls below the core's need, and vddio below about 2.67 V counts as starved.
     - supply bench (10 ms ramp, brown-outs) at every corner
   * - R21
     - vddio from 3.0 to 3.6 V in 100 ns. vreg peaks at 2.25 V at ss, and the step back sags it to
       1.45 V.
     - Fatal
     - A slew boost of the pre-regulator's amplifier that compares the pass current with a held
       copy and pulls the gate in proportion to the excess or shortfall (R32). It draws about 1 uA
       at rest, not nothing.
     - supply bench (steps both ways), stab_prereg
   * - R22
     - Any corner. Each wake window takes its final value from its own end, so a wake that settles
       dead or at a wrong level after a short sleep passes.
     - Serious
     - Every window's final value is held to the first wake's within 1 mV, and the windows come
       from one place.
     - wake bench
   * - R23
     - tt, vccd lost while the reference runs. pd_hv stays low, 32.6 uA flow and vref moves.
     - Serious
     - Each level shifter watches its own low rail with a thick-oxide detector on vddio and falls
       to its safe state when the rail is lost.
     - supply bench, vccd-loss case
   * - R24
     - Zero-volt probe sources sit inside the core, the pre-regulator and the test buffer. LVS
       refuses them.
     - Serious
     - Each loop leaves its cell as two ports that the hierarchy joins. The loop-gain benches open
       the pair in a wrapper of their own and probe between.
     - stab_core, stab_prereg, stab_testbuf, and the drawn core's LVS, which refuses ideal elements
   * - R25
     - tt, one mismatch sample. The drift point at 115 C lands in the zero-current state and the
       sample is refused.
     - Serious
     - A point that lands off the running state is solved again by a transient from the nearest
       settled anchor, and one proof point is retried in every run.
     - drift bench, tester_trim
   * - R26
     - ss, no mismatch. arlumo.trim picks 1001 (9.7 ppm/C) where 1000 gives 1.5 ppm/C, and in
       mismatch samples it moves parts to a worse code.
     - Serious
     - The code comes from the model's sensitivities at the corner (open, with the model).
     - tester_trim at every corner, arlumo.trim tests, model_agreement
   * - R27
     - Every corner. Two PTAT units feed the test buffer's sink while the buffer is off.
     - Minor
     - The copy is switched off with the buffer.
     - wake bench (supply_current)
   * - R28
     - The squarer's well junctions and the wire loads of kick, preset, isense, the mux nets and the
       code and sel lines are missing.
     - Minor
     - Junctions and wire loads added to the schematic. Since the core is drawn, its estimates are
       gone and every bench simulates the extracted core with its wiring. Magic extracts no device
       for the squarer's well junctions, so the simulated core lacks them (design notes, Layout).
     - every whole-circuit bench
   * - R29
     - ff and tt, 125 C. A strong-inversion load leaves A1's pair and output without headroom at an
       input common mode of 0.47 V.
     - Serious
     - Not seen in simulation: the present load runs at gm/Id of 14.7 to 21 /V, with 0.32 V across
       the pair at ff and 125 C. A larger load must keep that.
     - stab_core with A1's DC gain at every corner
   * - R30
     - ss, -40 C, first wake. Re-presetting the amplifiers at release opens both loops while the
       pre-regulator holds vreg, and a pass-current limit cannot both hold vreg and feed the load.
     - Fatal
     - A supervised hand-over. The preset and the pass gate's hold restart until the health
       detector sees the core's current and its headroom.
     - wake, startup and supply benches
   * - R31
     - ss, -40 C. Banks large enough for 0.25 % copies put 3.3 to 5 pF on each bank gate, slow the
       wake and raise the core's minimum rail.
     - Serious
     - Tap t1 on the mux at sel 111, so that both copy ratios can be read at 27 C.
     - testpin, tester_trim
   * - R32
     - Every corner, 0.6 V steps in 100 ns. A capacitor from vddio to the pass gate cannot hold vreg
       at 45 degrees of margin.
     - Serious
     - A slew boost triggered by the gate's error, nothing at rest.
     - supply bench, stab_prereg
   * - R33
     - Brown-out deep enough to starve the core while its PTAT copy survives. A2 winds up and the
       runaway of R16 follows on the supply's return.
     - Fatal
     - The health detector also re-arms when vreg falls below the core's need.
     - supply bench, brown-outs to 2.0, 2.2 and 2.6 V
   * - R34
     - Core running. The detectors drew 0.83 to 1.65 uA from vreg, uncounted by the startup bench.
     - Serious
     - Full detector currents until settled, then a trickle of nanoamperes.
     - startup bench, both supplies
