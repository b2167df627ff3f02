import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from arlumo.measure import MeasureError, box_drift_ppm, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TEMPERATURES = np.arange(-40, 126, 5)
REFERENCE_TEMPERATURE = 27
# ngspice drops the running state on a temperature step of 1 C or more (the start-up block's
# nodes fail to converge and gmin stepping then finds the zero-current state), so both sweeps
# walk in quarter degrees and the box method reads every twentieth point.
FINE_STEP = 0.25
START = 25
UPWARD = np.arange(START, 125 + FINE_STEP / 2, FINE_STEP)
DOWNWARD = np.arange(START, -40 - FINE_STEP / 2, -FINE_STEP)
RUNNING = (0.7, 0.9)
# The two solutions at 25 C come from separate starts, so a larger gap means two states.
RESTART_TOLERANCE = 20e-6
# Largest change of vref between neighbouring quarter-degree points on the running state
STEP_TOLERANCE = 1e-3
CODES = range(16)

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


def running_nodeset():
    """Start of each DC sweep on the running state, since the zero-current state also solves the macro."""
    return """\
* RUNNING STATE
.nodeset v(xdut.xmacro.kick)=0.555 v(xdut.xmacro.vreg)=1.8 v(vref)=0.8 v(xdut.xmacro.isense)=3.3
.nodeset v(xdut.xmacro.xstartup.run)=3.3 v(xdut.xmacro.xstartup.run_b)=0
.nodeset v(xdut.xmacro.xprereg.gate)=2.06 v(xdut.xmacro.ibias_prereg)=2.05 v(xdut.xmacro.xprereg.bias_ready)=3.3
.nodeset v(xdut.xmacro.xcore.ctat_gate)=0.537 v(xdut.xmacro.ve1)=0.673 v(xdut.xmacro.ve2)=0.619 v(xdut.xmacro.r1_top)=0.673
"""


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


def drift_deck(run, codes, title, fingerprint=None):
    lines = [title, circuit(run), running_nodeset(), f'.include "{ROOT / "benches/static.inc"}"', "vpd pd_in 0 0", "",
             ".control", "set num_threads=1", "set numdgt=12"]
    for code in codes:
        lines += ["", f"* CODE {code}", f"alterparam code={code}", "reset"]
        if fingerprint:
            lines += fingerprint_commands(f"{fingerprint}_code{code}")
        lines += [f"dc temp {UPWARD[0]:g} {UPWARD[-1]:g} {FINE_STEP:g}", f"wrdata drift_code{code}_up.txt v(vref)",
                  f"dc temp {DOWNWARD[0]:g} {DOWNWARD[-1]:g} {-FINE_STEP:g}", f"wrdata drift_code{code}_down.txt v(vref)"]
    lines += [".endc", ".end", ""]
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

def read_sweep(path, temperatures):
    try:
        scale, values = read_wrdata(path)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    if len(scale) != len(temperatures) or not np.allclose(scale, temperatures, atol=1e-6):
        raise BenchError(f"{path} holds temperatures {scale.tolist()} where the sweep has {len(temperatures)} points, "
                         "so the sweep stopped early or the file is stale")
    return values[:, 0]


def pick(temperatures, values, wanted):
    """values at the wanted temperatures, each of which must lie on the sweep."""
    picked = []
    for temperature in wanted:
        index = int(np.argmin(np.abs(temperatures - temperature)))
        if abs(temperatures[index] - temperature) > 1e-6:
            raise BenchError(f"the sweep has no point at {temperature:g} C")
        picked.append(values[index])
    return np.array(picked)


def read_code(folder, code):
    """Reference value at 27 C and vref over TEMPERATURES, every swept point checked to sit on the running state."""
    upward = read_sweep(folder / f"drift_code{code}_up.txt", UPWARD)
    downward = read_sweep(folder / f"drift_code{code}_down.txt", DOWNWARD)
    if abs(upward[0] - downward[0]) > RESTART_TOLERANCE:
        raise BenchError(f"code {code}: the two sweeps start at {START} C on {upward[0]:.6f} V and {downward[0]:.6f} V, "
                         "so they found two different states")
    temperatures = np.concatenate([DOWNWARD[::-1], UPWARD[1:]])
    values = np.concatenate([downward[::-1], upward[1:]])
    low, high = RUNNING
    for temperature, value in zip(temperatures, values):
        if not low <= value <= high:
            raise BenchError(f"code {code} at {temperature:g} C: vref is {value:.4f} V, off the running state "
                             f"({low} to {high} V)")
    jumps = np.abs(np.diff(values))
    if jumps.max() > STEP_TOLERANCE:
        where = int(np.argmax(jumps))
        raise BenchError(f"code {code}: vref jumps {jumps[where] * 1e3:.2f} mV between {temperatures[where]:g} and "
                         f"{temperatures[where + 1]:g} C, so the sweep changed state")
    reference = pick(temperatures, values, [REFERENCE_TEMPERATURE])[0]
    return reference, pick(temperatures, values, TEMPERATURES)


def best_code(drifts):
    """The code of least drift; of equal ones, the lowest code."""
    return min(drifts, key=lambda code: (drifts[code], code))


def sweep_table(folder, codes):
    table = {}
    for code in codes:
        reference, values = read_code(folder, code)
        table[code] = (reference, values, box_drift_ppm(TEMPERATURES, values, reference))
    return table


def write_table(path, table):
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["code", "vref_27c_v", "drift_ppm", *(f"{t:g}" for t in TEMPERATURES)])
        for code, (reference, values, drift) in table.items():
            writer.writerow([code, f"{reference:.9f}", f"{drift:.4f}", *(f"{value:.9f}" for value in values)])


def main():
    try:
        run = settings()
        folder = run["dir"]
        (folder / "drift.sp").write_text(drift_deck(run, CODES, f"arlumo drift over temperature, {len(CODES)} codes"))
        run_ngspice(folder, "drift.sp")
        table = sweep_table(folder, CODES)
        write_table(folder / "drift_table.csv", table)
    except BenchError as error:
        print(f"benches.drift: {error}", file=sys.stderr)
        return 1
    code = best_code({code: drift for code, (_, _, drift) in table.items()})
    print(f"best_ppm = {table[code][2]:.4f}")
    print(f"best_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
