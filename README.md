# arlumo

arlumo is a curvature-corrected 0.8 V bandgap reference hard macro on SKY130 for a processor. It
runs from the 3.0 to 3.6 V I/O rail, drives a 2 pF load with no DC current and wakes from
power-down in under 10 us. It holds 30 ppm/C from -40 to 125 C with the best trim code at each
corner. With the code that arlumo.trim chooses from 27 C readings, the 20 mismatch samples of the
sign-off drift 5.13 to 51.3 ppm/C, and the present trim fails the specification's 60 ppm/C on
some samples beyond those 20. A test mode brings its inner nodes to a test pin so that a
production tester can choose the trim code.

At 3.0 V and -40 C with fast transistors the macro can fail to start, and vreg can then rise
above the 1.98 V rating of its thin-oxide devices. Those crossings are open in signoff/pending
(crossing_ff_3v0_cold).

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
   |        ^ tin                                        arlumo_core (drawn)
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
| vref | output | analog | 0.8 V reference, 2 pF load, no DC load |
| atest | output | analog | buffered test node, high impedance when nothing is selected |

Until the test-mode logic exists, the macro's netlist (netlist/arlumo.spice) takes the logic's
outputs pd, code and sel as its ports.

The phase margins of the core and pre-regulator loops are measured with 2 pF on vref. A lighter
load lowers the margins of the pre-regulator loop and of the core's CTAT loop, so vref should
carry its 2 pF.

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

The 27 C readings must be taken with code 1000 applied, because arlumo.trim counts its code from
1000. Readings taken with another code give a code off by as many steps, and each step moves the
slope by 9.8 to 11.4 ppm/C (drift bench at tt in the sign-off run of the Results, extracted core).
atest is read at least 20 us after each change of sel, once the mux and the buffer have settled.
The tester flow in benches/tester_trim.py holds each selection 40 us and averages its last
quarter.

## Results

Every figure below comes from `signoff run signoff/arlumo.toml` on the netlists of the commit that runs the start-up's detectors on a trickle once the core runs (tt, ss and ff, see the corner table below), except stability_prereg. That run gave no value for stability_prereg at tt, and its figures come from `signoff sim signoff/arlumo.toml stab_prereg` once benches/latches.inc started the start-up's trickle nodes from their running levels. In both runs the core is the extracted layout (Magic, wiring capacitance, doc/arlumo_core.png) and every other block is the schematic, so drift_best_code and wake_time are judged on the extracted core as the specification asks. The run ended with every failing item on signoff/pending. Each column shows the worst value at that corner, and drift_trimmed shows the spread of its 20 mismatch samples.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| vref_typical (V) | 0.796 to 0.804 | 0.80062 |  |  | met |
| vref_corners (V) | 0.784 to 0.816 | 0.80062 | 0.80178 | 0.79995 | met |
| drift_best_code (ppm/C) | at most 30 | 4.16 | 5.53 | 3.17 | met |
| drift_trimmed (ppm/C, 20 samples) | at most 60 | 5.13 to 51.3 |  |  | met |
| wake_time (us, -40 and 125 C) | at most 10 | 7.44 | 9.45 | 6.78 | met |
| supply_current (uA) | at most 40 | 32.8 |  |  | met |
| powerdown_current (nA) | at most 300 |  |  | 16.1 | met |
| line_regulation (mV) | at most 1 | 0 | 0.028 | 0.002 | met |
| testpin_shift (mV) | at most 0.5 | 0.0022 | 0.0041 | 0.0034 | met |
| stability_core (deg) | at least 45 | 52.9 | 58.2 | 46.1 | met |
| stability_prereg (deg) | at least 45 | 48.7 | 51.7 | 49.0 | met |
| stability_testbuf (deg) | at least 45 | 66.3 | | 60.3 | not measured at ss (operating point), pending |
| startup_reference (V) | 0.784 to 0.816 | 0.80062 | 0.80178 | 0.79995 | met |
| startup_idle_current (nA, both supplies of the block) | at most 20 | 6.35 | 5.58 | 12.2 | met |
| drift_typical_stretch (ppm/C) | at most 15 | 4.16 |  |  | met (stretch) |
| noise_stretch (uVrms) | at most 100 | 451 | 411 | 487 | missed (stretch), pending |
| vreg_peak_wake (V, project row) | at most 1.98 | 1.81 | 1.85 | 1.81 | met |
| vreg_peak_startup (V, project row) | at most 1.98 | 1.82 | 1.88 | 1.89 | met |
| vccd_absent_current (nA, project row) | at most 300 | 0.645 | 0.435 | 12.3 | met |
| vreg_peak_supply (V, project row) | at most 1.98 | 1.94 | 1.95 | 1.92 | met |
| supply_return (us, project row) | at most 50 | 7.24 | 9.04 | 6.07 | met |
| vccd_lost_current (nA, project row) | at most 300 | 6.76 | 7.47 | 18.9 | met |
| core_vref (V, project row, `signoff run signoff/arlumo_core.toml` on the commit that clears isense on a re-arm, extracted core alone, unchanged since) | 0.784 to 0.816 | 0.80087 | 0.8021 | 0.80031 | met |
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
| `make layout` | draws the core into build/layout/arlumo_core.gds and redraws doc/arlumo_core.png |
| `make pex-bench CORNER=ff TEMP=125` | wake bench on the extracted core at one corner and temperature |

## Layout

![arlumo_core](doc/arlumo_core.png)

The core is drawn by layout/arlumo_core.py, a klayout.db script that `make layout` runs with
$PYTHON_EXE. It places four parts, each drawn by its own script in layout/, and the two MIM
capacitors, and joins them on met3 and met4:

| Part | Script | Contents |
|---|---|---|
| PNP array | layout/core_pnp.py | the kit's fixed pnp_05v5 cell in a 3 x 6 common centroid (Q1 the two centre units) inside a ring of 22 dummies, one of them the precharge unit |
| resistors | layout/core_resistors.py | every w 1, l 20 unit of R1, R2, the degeneration, the nulling resistors and the string in two rows with dummies, R1 and R2 on one centroid, the short string pieces in a row of their own and the monitor as a serpentine |
| PMOS | layout/core_pmos.py | both mirror banks interdigitated with a dummy at each end, the squared-current mirror, the replica feeds, both amplifiers' lvt input pairs as A B B A quads with dummies, the test buffer's feed switch |
| NMOS | layout/core_nmos.py | the amplifier loads and the flat mirror as A B B A with dummies, the gain devices, replicas and preset switches, the sinks with their thick-oxide cascodes, the trim switches and drivers, and the squarer's four devices each in its own p-well over deep n-well |

A p-tap guard ring on vss surrounds the whole core. The picture in doc/arlumo_core.png is written by
the same script. The GDS is never committed.
signoff/arlumo_core.toml holds the core alone: DRC in KLayout's deck and Magic's full rules, LVS,
the core deck benches/core.sp at tt, ss and ff, and the planted layout fault. Its own run ends in
SIGNOFF PASS, with the core drawn on 88,039 um2 (its LVS figure). In signoff/arlumo.toml the core has its layout,
so every whole-circuit bench simulates the extracted core (Magic, wiring capacitance) with the
other blocks on the schematic.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE block a file, and the hierarchy netlist/arlumo.spice |
| layout/ | the klayout.db script of the core and its parts |
| benches/ | ngspice decks and the command benches |
| arlumo/ | measurement code and arlumo.trim |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases, inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review, design notes |
