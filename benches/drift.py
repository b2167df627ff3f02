import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from arlumo.measure import box_drift_ppm

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TEMPERATURES = np.arange(-40, 126, 5)
REFERENCE_TEMPERATURE = 27
SWEEP_TEMPERATURES = np.array(sorted({*TEMPERATURES.tolist(), REFERENCE_TEMPERATURE}))
CODES = range(16)
MIDDLE_CODE = 8
RUNNING = (0.7, 0.9)

# The macro has a second, zero-current solution, and under the simulator's compatibility mode a DC
# temperature sweep falls onto it. Each point is therefore its own operating point, steered by
# nodesets that run through the node voltages of settled wake-up transients at both ends and in
# the middle of the range.
ANCHORS = (-40, 27, 125)
ANCHOR_CODE = MIDDLE_CODE
WAKE = 1e-6  # pd falls here
SETTLED_AT = 30e-6  # end of each anchor transient, well past the wake time
KEPT = 1e-6  # span at the end of each transient that is written out
# Largest change of vref between neighbouring points of one code on the running state
STEP_TOLERANCE = 2e-3
# Each anchor transient and the sweep's point at its temperature and code must be one state.
ANCHOR_TOLERANCE = 0.5e-3
# A starved or current-limited rail also leaves vref between 0.7 and 0.9 V, so at every anchor the
# start-up must have released (isense high) and vreg must lie in its running window. The
# pre-regulator's own offset moves vreg by up to about 0.1 V in mismatch samples.
VREG = "xdut.vreg"
ISENSE = "xdut.xmacro.isense"
VREG_RANGE = (1.6, 1.98)
# An operating point can still land on the zero-current state in a mismatch sample. Such a point is
# solved again by a transient that starts from the settled state of the nearest anchor. The proof
# point is retried in every run and must agree with its operating point, so the retry is known to
# reach the running state.
RETRY_END = 40e-6
PROOF_TEMPERATURE = 75  # farthest sweep point from every anchor
# A point taken from a transient moves less than this in its last microsecond.
SETTLE_TOLERANCE = 20e-6
# Sources and logic nodes, which carry no nodeset
DRIVEN = re.compile(r"^(vddio|vccd|word|pd|pd_in|code\d(_in)?|sel\d(_in)?)$")
# The string's taps and switch gates follow the code, so a nodeset taken at the middle code would
# fight the switches at the others. The solver finds them from vref and the code. The extracted
# core is flat, so there the string's nodes carry its name with an underscore.
STRING = ("xdut.xmacro.xcore.xstring.", "xdut.xmacro.xcore.xstring_")

FINGERPRINT = [("m", "show", "delvto"), ("r", "show", "resistance"), ("c", "show", "capacitance"),
               ("q", "showmod", "is")]
LOG_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                       r"Timestep too small|no such command|is not a valid .* line, ignored|Undefined parameter|"
                       r"Unable to open|could not find a valid modelname|Too (few|many) parameters for subcircuit")


class BenchError(Exception):
    pass


# RUN SETTINGS

def settings():
    found = {}
    for key in ("header", "netlist", "dir", "vdd", "vccd"):
        value = os.environ.get(f"SIGNOFF_{key.upper()}", "")
        if not value:
            raise BenchError(f"SIGNOFF_{key.upper()} is not set; signoff sets it when it runs this bench")
        found[key] = value
    for key in ("header", "netlist"):
        if not Path(found[key]).is_file():
            raise BenchError(f"SIGNOFF_{key.upper()} names {found[key]}, which is missing")
    found["dir"] = Path(found["dir"])
    if not found["dir"].is_dir():
        raise BenchError(f"the run folder {found['dir']} is missing")
    for key in ("vdd", "vccd"):
        try:
            found[key] = float(found[key])
        except ValueError:
            raise BenchError(f"SIGNOFF_{key.upper()} is {found[key]!r}, not a number of volts") from None
    return found


def kit_cells(run):
    """The kit logic cells that the drivers and the macro use and the cells' netlist does not define."""
    texts = [Path(run["netlist"]).read_text(), (ROOT / "netlist/arlumo.spice").read_text(), (ROOT / "benches/drive.inc").read_text()]
    defined = {name.lower() for text in texts for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    used = {name.lower() for text in texts for name in re.findall(r"(?im)^\s*x\S*\s.*?\b(sky130_fd_sc_hd__\w+)", text)}
    wanted = sorted(used - defined)
    path = run["dir"] / "kit_cells.spice"
    if not wanted:
        path.write_text("* no kit logic cells needed\n")
        return path
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set, so the kit logic cells cannot be found")
    library = Path(os.environ["PDK_ROOT"], KIT_CELLS).read_text()
    parts = []
    for name in wanted:
        match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", library)
        if not match:
            raise BenchError(f"the kit has no logic cell {name}")
        parts.append(match[0])
    path.write_text("\n".join(parts) + "\n")
    return path


# DECKS

def circuit(run):
    """Models, cells and the macro with its loads. Every deck of a run shares this text, so a mismatch sample
    draws the same devices in each."""
    return f"""\
.include "{run['header']}"
.include "{run['netlist']}"
.include "{kit_cells(run)}"
.include "{ROOT / 'netlist/arlumo.spice'}"
.include "{ROOT / 'benches/drive.inc'}"
.option reltol=1e-5

* SUPPLIES AND MACRO
vvddio vddio 0 {run['vdd']:g}
vvccd vccd 0 {run['vccd']:g}
xdut vddio vccd 0 vref atest pd code3 code2 code1 code0 sel2 sel1 sel0 arlumo

* LOADS
cload vref 0 2p
rtest atest 0 10meg
ctest atest 0 100p
"""


def word_logic(run, pd_source):
    """The trim code comes from one source, word, so that a run can step it with alter. sel stays 000."""
    vccd = run["vccd"]
    lines = ["* LOGIC", f"vword word 0 {MIDDLE_CODE}"]
    for bit in range(4):
        lines.append(f"bcode{bit} code{bit}_in 0 v={vccd:g}*(floor(v(word)/{2 ** bit}+0.01)-2*floor(v(word)/{2 ** (bit + 1)}+0.01))")
    lines += [f"vsel{bit} sel{bit}_in 0 0" for bit in range(3)]
    lines.append(pd_source)
    return "\n".join(lines) + "\n"


def fingerprint_commands(tag):
    lines = ["set width=1000"]
    for device, command, parameter in FINGERPRINT:
        lines.append(f"{command} {device} : {parameter} > fingerprint_{tag}_{device}.txt")
    return lines


def read_fingerprint(folder, tag):
    """Every mismatch-bearing device parameter that ngspice reports, in its own order and spelling."""
    values = []
    for device, command, parameter in FINGERPRINT:
        path = folder / f"fingerprint_{tag}_{device}.txt"
        if not path.is_file():
            raise BenchError(f"{path} is missing, so ngspice did not list its devices")
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0] == parameter:
                values += words[1:]
    if not values:
        raise BenchError(f"ngspice listed no device parameters for fingerprint {tag}")
    return values


def anchor_deck(run, title):
    """Wake-up transients at the anchor temperatures, each written out over its settled end."""
    vccd = run["vccd"]
    pd_source = f"vpd pd_in 0 pwl(0 {vccd:g} {WAKE:.9g} {vccd:g} {WAKE + 2e-9:.9g} 0)"
    lines = [title, circuit(run), word_logic(run, pd_source), ".control", "set num_threads=1", "set filetype=ascii",
             *fingerprint_commands("anchor_first")]
    for temperature in ANCHORS:
        lines += ["", f"* ANCHOR {temperature} C", f"option temp={temperature}",
                  f"tran 0.1u {SETTLED_AT:.9g} {SETTLED_AT - KEPT:.9g} 100n", f"write {anchor_file(temperature)}", "destroy all"]
    lines += ["", *fingerprint_commands("anchor_last"), ".endc", ".end", ""]
    return "\n".join(lines)


def anchor_file(temperature):
    return f"anchor_{temperature:+d}c.raw".replace("+", "p").replace("-", "m")


def read_anchor(path):
    """{node: volts} at the last point of an ascii raw file, node voltages of undriven nodes only."""
    if not path.is_file():
        raise BenchError(f"{path} is missing, so its anchor transient did not run")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise BenchError(f"{path} is not an ascii raw file of ngspice") from None
    variables = [line.split() for line in lines[first:first + count]]
    words = " ".join(lines[values_at:]).split()
    if points < 2 or len(words) != points * (count + 1):
        raise BenchError(f"{path} holds {len(words)} numbers where {points} points of {count} vectors need "
                         f"{points * (count + 1)}, so the file is cut")
    try:
        last = [float(word) for word in words[-count:]]
    except ValueError:
        raise BenchError(f"{path}: its last point holds a word that is not a number") from None
    nodes = {}
    for (index, name, kind), value in zip(variables, last):
        if kind != "voltage" or "#" in name:
            continue
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if not DRIVEN.match(node):
            nodes[node] = value
    if "vref" not in nodes:
        raise BenchError(f"{path} holds no vref")
    return nodes


def nodeset_lines(anchors):
    """Nodesets piecewise linear in the parameter tguess through the anchor transients' end values."""
    low, middle, high = ANCHORS
    tables = [anchors[temperature] for temperature in ANCHORS]
    common = set(tables[0]).intersection(*tables[1:])
    lines = [f".param tguess={REFERENCE_TEMPERATURE}"]
    for node in sorted(node for node in common if not node.startswith(STRING)):
        a, b, c = (table[node] for table in tables)
        lines.append(f".nodeset v({node})={{{a:.6f}+{b - a:.6f}*min(tguess-({low}),{middle - low})/{middle - low}"
                     f"+{c - b:.6f}*max(tguess-{middle},0)/{high - middle}}}")
    return "\n".join(lines) + "\n"


def initial_lines(anchors):
    """Initial conditions, for the retry transients alone, at the settled state of the anchor nearest to tguess."""
    low, middle, high = ANCHORS
    tables = [anchors[temperature] for temperature in ANCHORS]
    common = set(tables[0]).intersection(*tables[1:])
    lines = []
    for node in sorted(common):
        a, b, c = (table[node] for table in tables)
        lines.append(f".ic v({node})={{tguess < {(low + middle) / 2:g} ? {a:.6f} : tguess < {(middle + high) / 2:g} ? {b:.6f} : {c:.6f}}}")
    return "\n".join(lines) + "\n"


def proof_point(codes):
    return PROOF_TEMPERATURE, ANCHOR_CODE if ANCHOR_CODE in codes else min(codes)


def sweep_deck(run, anchors, codes, title):
    """One operating point at every temperature and code, each read out on its own line."""
    lines = [title, circuit(run), word_logic(run, "vpd pd_in 0 0"), nodeset_lines(anchors), ".control",
             "set num_threads=1", *fingerprint_commands("sweep_first")]
    for temperature in SWEEP_TEMPERATURES:
        lines += ["", f"* {temperature} C", f"alterparam tguess={temperature}", "reset", f"option temp={temperature}"]
        for code in codes:
            # A failed operating point would leave the last plot's vref to be read.
            lines += [f"alter vword dc={code}", "destroy all", "op", "let value = v(vref)",
                      f'echo "point {temperature} {code}"', "print value"]
    lines += ["", *fingerprint_commands("sweep_last"), ".endc", ".end", ""]
    return "\n".join(lines)


def retry_deck(run, anchors, points, title):
    """A transient at each point from the settled state of the nearest anchor, its last microsecond kept."""
    lines = [title, circuit(run), word_logic(run, "vpd pd_in 0 0"), f".param tguess={REFERENCE_TEMPERATURE}",
             initial_lines(anchors), ".control", "set num_threads=1", *fingerprint_commands("retry_first")]
    for temperature, code in points:
        lines += ["", f"* {temperature:g} C, CODE {code}", f"alterparam tguess={temperature:g}", "reset",
                  f"option temp={temperature:g}", f"alter vword dc={code}", "destroy all",
                  f"tran 0.1u {RETRY_END:.9g} {RETRY_END - KEPT:.9g} 100n uic",
                  "let value = v(vref)[length(v(vref)) - 1]", "let change = abs(value - v(vref)[0])",
                  f'echo "retried {temperature:g} {code}"', "print value", "print change"]
    lines += ["", *fingerprint_commands("retry_last"), ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(folder, deck):
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise BenchError("ngspice is not installed")
    log = folder / Path(deck).with_suffix(".log").name
    with log.open("w") as stream:
        done = subprocess.run([ngspice, "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if LOG_ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice reported '{errors[0][:160]}' in {log}")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {log}")


# RESULTS

POINT = re.compile(r"^(point|retried) (\S+) (\S+)$")
VALUE = re.compile(r"^(?P<name>value|change) = (?P<number>\S+)$")


def parse_log(path, kind):
    """{(temperature, code): vref} of the operating points (kind point), or {(temperature, code): (vref, change)}
    of the retry transients (kind retried), from a log in which every entry is a marker line followed by its
    value, and a retry's value by its change over the last microsecond."""
    if not path.is_file():
        raise BenchError(f"{path} is missing, so its run did not happen")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    wanted = ["value", "change"] if kind == "retried" else ["value"]
    found = {}
    for number, line in enumerate(lines):
        marker = POINT.match(line)
        if not marker:
            continue
        where = f"the {'retry of the ' if marker[1] == 'retried' else ''}point at {marker[2]} C, code {marker[3]}"
        if marker[1] != kind:
            raise BenchError(f"{path}: {where} does not belong in this log, so the logs are mixed")
        following = [VALUE.match(text) for text in lines[number + 1:number + 1 + len(wanted)]]
        try:
            key = (float(marker[2]), int(marker[3]))
            numbers = [float(match["number"]) if match and match["name"] == name else None
                       for match, name in zip(following, wanted)]
        except ValueError:
            raise BenchError(f"{path}, line {number + 1}: {where} has a word that is not a number") from None
        if len(numbers) != len(wanted) or any(value is None or not np.isfinite(value) for value in numbers):
            raise BenchError(f"{path}: {where} has no readable {' and '.join(wanted)}")
        if key in found:
            raise BenchError(f"{path}: {where} appears twice, so the log is mixed")
        found[key] = numbers[0] if kind == "point" else tuple(numbers)
    return found


def retry_points(found, codes):
    """The points off the running state and the proof point, in the sweep's order."""
    low, high = RUNNING
    proof = proof_point(codes)
    return sorted({key for key, value in found.items() if not low <= value <= high} | {(float(proof[0]), proof[1])})


def read_points(folder, codes):
    """{code: vref at each of SWEEP_TEMPERATURES} from the sweep's log, with the retry log's points in place
    of those off the running state, and the count of points so replaced. The retry log must hold exactly
    those points and the proof point, each settled, and at the proof point it must agree with the
    operating point."""
    path = folder / "sweep.log"
    found = parse_log(path, "point")
    table = {}
    for code in codes:
        missing = [f"{t:g}" for t in SWEEP_TEMPERATURES if (float(t), code) not in found]
        if missing:
            raise BenchError(f"{path}: code {code} has no point at {', '.join(missing[:5])} C, so the sweep stopped early")
    if len(found) != len(codes) * len(SWEEP_TEMPERATURES):
        raise BenchError(f"{path} holds {len(found)} points where the sweep has {len(codes) * len(SWEEP_TEMPERATURES)}")

    retry_path = folder / "retry.log"
    retried = parse_log(retry_path, "retried")
    expected = retry_points(found, codes)
    if sorted(retried) != expected:
        odd = sorted(set(retried) ^ set(expected))[0]
        raise BenchError(f"{retry_path}: the point at {odd[0]:g} C, code {odd[1]} has {'a' if odd in retried else 'no'} "
                         "retry, so the logs do not belong together")
    for (temperature, code), (value, change) in retried.items():
        if change > SETTLE_TOLERANCE:
            raise BenchError(f"{retry_path}: the retry at {temperature:g} C, code {code} still moves "
                             f"{change * 1e6:.0f} uV in its last microsecond")
    low, high = RUNNING
    proof = (float(proof_point(codes)[0]), proof_point(codes)[1])
    if low <= found[proof] <= high and abs(retried[proof][0] - found[proof]) > ANCHOR_TOLERANCE:
        raise BenchError(f"{retry_path}: at the proof point ({proof[0]:g} C, code {proof[1]}) the retry gives "
                         f"{retried[proof][0]:.6f} V and the operating point {found[proof]:.6f} V, so they are not one state")
    lost = [key for key in retried if not low <= found[key] <= high]
    for key in lost:
        found[key] = retried[key][0]
    for code in codes:
        table[code] = np.array([found[(float(t), code)] for t in SWEEP_TEMPERATURES])
    return table, len(lost)


def check_code(code, values):
    """Every point on the running state, and no jump between neighbouring temperatures."""
    low, high = RUNNING
    for temperature, value in zip(SWEEP_TEMPERATURES, values):
        if not low <= value <= high:
            raise BenchError(f"code {code} at {temperature:g} C: vref is {value:.4f} V, off the running state "
                             f"({low} to {high} V)")
    jumps = np.abs(np.diff(values))
    if jumps.max() > STEP_TOLERANCE:
        where = int(np.argmax(jumps))
        raise BenchError(f"code {code}: vref jumps {jumps[where] * 1e3:.2f} mV between {SWEEP_TEMPERATURES[where]:g} and "
                         f"{SWEEP_TEMPERATURES[where + 1]:g} C, so the points lie on two states")


def check_rail(anchors, vdd):
    """At every anchor the start-up has released and vreg lies in its running window."""
    low, high = VREG_RANGE
    for temperature, nodes in anchors.items():
        for node in (VREG, ISENSE):
            if node not in nodes:
                raise BenchError(f"the anchor at {temperature} C holds no {node}")
        if nodes[ISENSE] < vdd / 2:
            raise BenchError(f"at {temperature} C isense is {nodes[ISENSE]:.3f} V, so the start-up never released")
        if not low <= nodes[VREG] <= high:
            raise BenchError(f"at {temperature} C vreg is {nodes[VREG]:.4f} V, outside its running window "
                             f"({low} to {high} V)")


def check_anchors(anchors, table):
    """The sweep's points at the anchor code and temperatures are the settled ends of the transients."""
    for temperature, nodes in anchors.items():
        swept = table[ANCHOR_CODE][list(SWEEP_TEMPERATURES).index(temperature)]
        if abs(swept - nodes["vref"]) > ANCHOR_TOLERANCE:
            raise BenchError(f"at {temperature} C and code {ANCHOR_CODE} the operating point gives {swept:.6f} V and the "
                             f"wake-up transient {nodes['vref']:.6f} V, so they are not one state")


def drift_table(folder, anchors, codes):
    """{code: (vref at 27 C, vref at TEMPERATURES, box drift)} and the count of retried points, from a finished
    sweep."""
    points, retried = read_points(folder, codes)
    for code in codes:
        check_code(code, points[code])
    if ANCHOR_CODE in codes:
        check_anchors(anchors, points)
    table = {}
    for code in codes:
        values = dict(zip(SWEEP_TEMPERATURES, points[code]))
        reference = values[REFERENCE_TEMPERATURE]
        box = np.array([values[t] for t in TEMPERATURES])
        table[code] = (reference, box, box_drift_ppm(TEMPERATURES, box, reference))
    return table, retried


DRIFT_FINGERPRINTS = ["anchor_first", "anchor_last", "sweep_first", "sweep_last", "retry_first", "retry_last"]


def check_same_sample(folder, tags):
    """Every deck of the run lists the same device parameters, so the mismatch sample never changed."""
    first = read_fingerprint(folder, tags[0])
    for tag in tags[1:]:
        other = read_fingerprint(folder, tag)
        if len(first) != len(other):
            raise BenchError(f"the fingerprints {tags[0]} and {tag} list {len(first)} and {len(other)} device parameters, "
                             "so the decks hold different circuits")
        differences = sum(one != two for one, two in zip(first, other))
        if differences:
            raise BenchError(f"{differences} of {len(first)} device parameters differ between the fingerprints "
                             f"{tags[0]} and {tag}, so the mismatch sample changed")
    return len(first)


def best_code(drifts):
    """The code of least drift; of equal ones, the lowest code."""
    return min(drifts, key=lambda code: (drifts[code], code))


def write_table(path, table):
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["code", "vref_27c_v", "drift_ppm", *(f"{t:g}" for t in TEMPERATURES)])
        for code, (reference, values, drift) in table.items():
            writer.writerow([code, f"{reference:.9f}", f"{drift:.4f}", *(f"{value:.9f}" for value in values)])


def run_drift(run, codes, title):
    """Anchor transients, then the sweep over temperature and codes, read and checked."""
    folder = run["dir"]
    (folder / "anchors.sp").write_text(anchor_deck(run, f"arlumo wake-up anchors, {title}"))
    run_ngspice(folder, "anchors.sp")
    anchors = {temperature: read_anchor(folder / anchor_file(temperature)) for temperature in ANCHORS}
    check_rail(anchors, run["vdd"])
    (folder / "sweep.sp").write_text(sweep_deck(run, anchors, codes, f"arlumo drift over temperature, {title}"))
    run_ngspice(folder, "sweep.sp")
    points = retry_points(parse_log(folder / "sweep.log", "point"), codes)
    (folder / "retry.sp").write_text(retry_deck(run, anchors, points, f"arlumo drift points by transient, {title}"))
    run_ngspice(folder, "retry.sp")
    table, retried = drift_table(folder, anchors, codes)
    write_table(folder / "drift_table.csv", table)
    return table, retried


def main():
    try:
        run = settings()
        table, retried = run_drift(run, CODES, f"{len(CODES)} codes")
        check_same_sample(run["dir"], DRIFT_FINGERPRINTS)
    except BenchError as error:
        print(f"benches.drift: {error}", file=sys.stderr)
        return 1
    code = best_code({code: drift for code, (_, _, drift) in table.items()})
    print(f"best_ppm = {table[code][2]:.4f}")
    print(f"best_code = {code}")
    print(f"retried_points = {retried}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
