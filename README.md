# arlumo

arlumo is a curvature-corrected 0.8 V bandgap reference hard macro on SKY130 for a processor. It
runs from the 3.0 to 3.6 V I/O rail, drives up to 2 pF with no DC load, wakes from power-down in
under 10 us and holds 30 ppm/C from -40 to 125 C after a trim at 27 C. A test mode brings its
inner nodes to a test pin so that a production tester can choose the trim code.

A current-mode core makes a PTAT current and a CTAT current around a 1:8 pnp_05v5 array. A
weak-inversion translinear squarer divides the squared PTAT current by the flat current, and the
three currents are summed in a tapped res_high_po string. The PTAT-squared current cancels the
bow that a first-order reference leaves. Four trim bits shunt binary segments of the string's PTAT
leg.

## Block diagram

```
 vddio (3.0-3.6 V)
   |-- arlumo_startup --- follower feed of vreg, kick, preset, -------+
   |                      health and brown-out re-arm                 |
   |-- arlumo_prereg ---- vreg (1.8 V = 2.25 x vref), slew boost --+  |
   |-- arlumo_lshift x3 (pd, buffer off, buffer swap), each safe   |  |
   |                    when its low rail is lost                  |  |
   |-- arlumo_testbuf -----------------------------------> atest   v  v
   |        ^ tin                                        arlumo_core (drawn later)
   |   arlumo_testmux <- ve1, ve2, p2mon, vref, r1_top, t1  PTAT loop, CTAT loop,
   |        ^ sel[2:0]                                      squarer, string --> vref (2 pF)
 vccd (1.8 V)
   |-- test-mode logic (not built yet): pd, code[3:0], sel[2:0]
```

| Port | Direction | Domain | Function |
|---|---|---|---|
| vddio | supply | 3.0 to 3.6 V | analog supply |
| vccd | supply | 1.62 to 1.98 V | logic supply |
| vss | ground | | ground for both domains |
| pd | input | vccd | 1 powers the reference down |
| code[3:0] | input | vccd | trim code, 1000 is the centre |
| sel[2:0] | input | vccd | test-pin selection (table below) |
| vref | output | analog | 0.8 V reference, at most 2 pF, no DC load |
| atest | output | analog | buffered test node, high impedance when nothing is selected |

Until the test-mode logic exists, the macro's netlist (netlist/arlumo.spice) takes the logic's
outputs pd, code and sel as its ports.

| sel | Node on atest |
|---|---|
| 000 | none (buffer off, tin precharged) |
| 001 | ve1, emitters of Q1 |
| 010 | ve2, emitter of Q2 |
| 011 | p2mon, PTAT-squared monitor |
| 100 | vref |
| 101 | vref, buffer inputs swapped |
| 110 | r1_top, top of R1 |
| 111 | t1, string tap where the PTAT leg meets the lower leg |

## Results

All figures come from the schematic, through `signoff run signoff/arlumo.toml` in .ci/run (tt, ss and ff, see the corner table below). No block is drawn yet, so the two rows that the specification holds on the extracted core are judged on its schematic for now.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| vref_typical (V) | 0.796 to 0.804 | 0.79994 | | | met |
| vref_corners (V) | 0.784 to 0.816 | 0.79994 | 0.80116 | 0.79909 | met |
| drift_best_code (ppm/C) | at most 30 | 3.27 | 1.51 | 4.59 | met on the schematic core |
| drift_trimmed (ppm/C, 20 samples) | at most 60 | 5.5 to 53.7 | | | met |
| wake_time (us, -40 and 125 C) | at most 10 | 8.27 | 11.08 | 6.17 | missed at ss and -40 C, pending |
| supply_current (uA) | at most 40 | 32.6 | | | met |
| powerdown_current (nA) | at most 300 | | | 11.1 | met |
| line_regulation (mV) | at most 1 | 0.001 | 0.003 | 0.004 | met |
| testpin_shift (mV) | at most 0.5 | 0.0004 | 0.0011 | 0.0035 | met |
| stability_core (deg) | at least 45 | 57.7 | 62.4 | 51.7 | met |
| stability_prereg (deg) | at least 45 | 60.7 | 63.2 | 59.6 | met |
| stability_testbuf (deg) | at least 45 | 66.3 | 71.8 | 60.3 | met |
| startup_reference (V) | 0.784 to 0.816 | 0.79994 | 0.80116 | 0.79909 | met |
| startup_idle_current (nA) | at most 20 | 0.05 | 0.04 | 0.44 | met |
| drift_typical_stretch (ppm/C) | at most 15 | 3.27 | | | met (stretch) |
| noise_stretch (uVrms) | at most 100 | 448 | 412 | 480 | missed (stretch) |
| vreg_peak_wake (V, project row) | at most 1.98 | 1.81 | 2.03 | 1.81 | missed at ss, pending |
| vreg_peak_startup (V, project row) | at most 1.98 | 2.01 | 2.37 | 1.88 | missed at tt and ss, pending |
| vccd_absent_current (nA, project row) | at most 300 | 0.33 | 0.24 | 10.4 | met |
| model_agreement, logic and flow rows | | | | | not built yet, pending |

| Corner | Process | vddio | vccd | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.8 V | 27 C | typical |
| ss | ss | 3.0 V | 1.62 V | -40 C | high |
| ff | ff | 3.6 V | 1.98 V | 125 C | low |

The wake_time row runs at both temperature ends at every corner, and its column shows the worst of the two. Every other row runs at the corner's own temperature.

Rows that are not met or not built yet are listed in signoff/pending, which `make test` prints.

## Use

The project needs `signoff`, the project's sign-off command, installed on the machine with
ngspice 45 and the SKY130 kit under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make setup && make bench CORNER=tt TEMP=27 CODE=1000
make test
```

The first line makes a Python environment in build/venv and runs the main bench (wake-up, supply
current and reference value) at one corner. The second runs the unit tests and `signoff run` on
every configuration in signoff/, then prints the pending list. Other targets:

| Target | What it runs |
|---|---|
| `make bench CORNER=ss TEMP=-40 CODE=0110` | wake bench at one corner, temperature and code |
| `make tester-trim SAMPLES=3` | the first mismatch samples through the tester's trim flow |
| `make tester-trim SEED=7 SAMPLES=100 JOBS=6` | another draw of mismatch samples, on more cores |

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE block a file, and the hierarchy netlist/arlumo.spice |
| benches/ | ngspice decks and the command benches |
| arlumo/ | measurement code and arlumo.trim |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases, inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review, design notes |
