import re
import subprocess
import sys

import numpy as np

from arlumo.measure import MeasureError, read_wrdata, time_average
from arlumo.trim import MIDDLE_CODE
from benches.drift import (ANCHOR_CODE, DRIFT_FINGERPRINTS, RUNNING, BenchError, check_same_sample, circuit,
                           fingerprint_commands, run_drift, run_ngspice, settings, ROOT)

# Test-pin nodes in the order the tester reads them, with their mux selection
SELECTIONS = [("ve1", 1), ("ve2", 2), ("p2mon", 3), ("vref", 4), ("vref_swapped", 5), ("r1_top", 6), ("t1", 7)]
POWER_UP = 2e-6  # pd falls here
FIRST_WINDOW = 20e-6  # wake-up is over by then
WINDOW = 40e-6  # each node is held this long, mux delay included
AVERAGED = 0.25  # share of each window, at its end, that is averaged
SETTLED = 50e-6  # largest change between the two halves of an averaged span (V)
EDGE = 10e-9


def logic_source(name, node, levels, vccd):
    """PWL source of a logic input at levels[0] until the first window, then at levels[k] in window k."""
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels[1:], 1):
        start = FIRST_WINDOW + (k - 1) * WINDOW
        points += [(start, points[-1][1]), (start + EDGE, level)]
    text = " ".join(f"{time:.9g} {vccd * level:g}" for time, level in points)
    return f"{name} {node} 0 pwl({text})"


def readings_deck(run):
    vccd = run["vccd"]
    lines = ["arlumo tester readings on atest at 27 C", circuit(run), "* LOGIC"]
    lines.append(f"vpd pd_in 0 pwl(0 {vccd:g} {POWER_UP:.9g} {vccd:g} {POWER_UP + EDGE:.9g} 0)")
    for bit in range(4):
        lines.append(f"vcode{bit} code{bit}_in 0 {vccd * (MIDDLE_CODE >> bit & 1):g}")
    for bit in range(3):
        levels = [0] + [selection >> bit & 1 for _, selection in SELECTIONS]
        lines.append(logic_source(f"vsel{bit}", f"sel{bit}_in", levels, vccd))
    end = FIRST_WINDOW + len(SELECTIONS) * WINDOW
    lines += ["", ".control", "set num_threads=1", "set numdgt=12", *fingerprint_commands("readings"), "option temp=27",
              f"tran 0.1u {end:.9g} 0 1u", "wrdata readings_atest.txt v(atest) v(vref)", ".endc", ".end", ""]
    return "\n".join(lines)


def read_readings(folder):
    try:
        time, values = read_wrdata(folder / "readings_atest.txt", 2)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    atest, vref = values[:, 0], values[:, 1]
    end = FIRST_WINDOW + len(SELECTIONS) * WINDOW
    if np.any(np.diff(time) < 0):
        raise BenchError("the readings transient's time scale runs backwards, so the file is mixed")
    if abs(time[-1] - end) > 1e-9:
        raise BenchError(f"the readings transient ends at {time[-1]:g} s, not {end:g} s")

    readings = {}
    for k, (node, _) in enumerate(SELECTIONS):
        stop = FIRST_WINDOW + (k + 1) * WINDOW
        start = stop - AVERAGED * WINDOW
        middle = (start + stop) / 2
        early, late = time_average(time, atest, start, middle), time_average(time, atest, middle, stop)
        if abs(late - early) > SETTLED:
            raise BenchError(f"the reading of {node} moves {abs(late - early) * 1e6:.0f} uV within its averaged span, "
                             "so atest has not settled")
        readings[node] = time_average(time, atest, start, stop)
        low, high = RUNNING
        level = time_average(time, vref, start, stop)
        if not low <= level <= high:
            raise BenchError(f"vref is {level:.4f} V while {node} is read, off the running state")
    return readings


def choose_code(folder, readings):
    path = folder / "readings.csv"
    path.write_text("node,volts\n" + "".join(f"{node},{volts:.9f}\n" for node, volts in readings.items()))
    done = subprocess.run([sys.executable, "-m", "arlumo.trim", str(path)], cwd=ROOT, capture_output=True, text=True)
    (folder / "trim.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"(?m)^code = (\d+)$", done.stdout)
    if done.returncode != 0 or len(found) != 1:
        raise BenchError(f"arlumo.trim chose no code: {done.stderr.strip() or done.stdout.strip()}")
    return int(found[0])


def main():
    try:
        run = settings()
        folder = run["dir"]
        (folder / "readings.sp").write_text(readings_deck(run))
        run_ngspice(folder, "readings.sp")
        readings = read_readings(folder)
        code = choose_code(folder, readings)

        # The middle code is swept too, because its points are checked against the wake-up transients.
        codes = sorted({code, ANCHOR_CODE})
        table, retried = run_drift(run, codes, f"trim code {code}")
        compared = check_same_sample(folder, ["readings", *DRIFT_FINGERPRINTS])
    except BenchError as error:
        print(f"benches.tester_trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"drift_ppm = {table[code][2]:.4f}")
    print(f"vref_27c_v = {table[code][0]:.6f}")
    print(f"middle_drift_ppm = {table[ANCHOR_CODE][2]:.4f}")
    print(f"delta_vbe_mv = {(readings['ve1'] - readings['ve2']) * 1e3:.4f}")
    print(f"mismatch_values = {compared}")
    print(f"retried_points = {retried}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
