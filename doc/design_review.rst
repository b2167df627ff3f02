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
