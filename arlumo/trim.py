import csv
import math
import sys
from pathlib import Path

# DESIGN CONSTANTS
# vref at 27 C that gives zero slope, set by the string's resistor ratios (V)
TARGET_VOLTS = 0.800
# vref change for one code step; a higher code lowers vref (V)
STEP_VOLTS = 2.4e-3
# vref shift for 1 V of PTAT amplifier offset, which moves the value and barely the slope
OFFSET_GAIN = 7.5
MIDDLE_CODE = 8
CODES = 16

# PLAUSIBLE READINGS
DELTA_VBE_RANGE = (0.040, 0.075)
VREF_RANGE = (0.70, 0.90)
P2MON_RANGE = (0.05, 0.5)
SWAP_SPREAD_LIMIT = 0.030
AMPLIFIER_OFFSET_LIMIT = 0.020
# (vref - t1) / delta VBE is R_P / R1 times the PTAT copy's ratio, 0.4 to 1.14 over the codes
PTAT_RATIO_RANGE = (0.3, 1.5)

NODES = ("ve1", "ve2", "p2mon", "vref", "vref_swapped", "r1_top", "t1")


class TrimError(Exception):
    pass


def read_readings(path):
    """{node: volts} from a CSV with the header node,volts and one row for each test-pin node."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path} is missing")
    with path.open(newline="") as stream:
        rows = [row for row in csv.reader(stream) if any(cell.strip() for cell in row)]
    if not rows or [cell.strip() for cell in rows[0]] != ["node", "volts"]:
        raise TrimError(f"{path}: the first line must be the header node,volts")

    readings = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 2:
            raise TrimError(f"{path}, line {number}: {len(row)} fields where node,volts has 2")
        node, text = row[0].strip(), row[1].strip()
        if node not in NODES:
            raise TrimError(f"{path}, line {number}: unknown node {node!r}")
        if node in readings:
            raise TrimError(f"{path}, line {number}: {node} is read twice")
        try:
            volts = float(text)
        except ValueError:
            raise TrimError(f"{path}, line {number}: {text!r} is not a number of volts") from None
        if not math.isfinite(volts):
            raise TrimError(f"{path}, line {number}: {text!r} is not a finite number of volts")
        readings[node] = volts

    missing = [node for node in NODES if node not in readings]
    if missing:
        raise TrimError(f"{path}: no reading of {', '.join(missing)}")
    return readings


def derived(readings):
    """Quantities in which the test buffer's offset cancels."""
    vref = (readings["vref"] + readings["vref_swapped"]) / 2
    delta_vbe = readings["ve1"] - readings["ve2"]
    return {
        "vref": vref,
        "amplifier_offset": readings["r1_top"] - readings["ve1"],
        "delta_vbe": delta_vbe,
        "p2mon": vref + readings["p2mon"] - readings["vref"],
        "swap_spread": abs(readings["vref"] - readings["vref_swapped"]),
        "ptat_ratio": (readings["vref"] - readings["t1"]) / delta_vbe if delta_vbe else math.inf,
    }


def check(readings, values):
    """Refuse readings that cannot come from this macro."""
    if readings["ve1"] < readings["ve2"]:
        raise TrimError(f"ve1 ({readings['ve1']:.4f} V) is below ve2 ({readings['ve2']:.4f} V)")
    limits = [
        ("delta VBE", values["delta_vbe"], DELTA_VBE_RANGE),
        ("vref", values["vref"], VREF_RANGE),
        ("p2mon", values["p2mon"], P2MON_RANGE),
    ]
    for name, value, (low, high) in limits:
        if not low <= value <= high:
            raise TrimError(f"{name} is {value * 1e3:.1f} mV, outside {low * 1e3:.0f} to {high * 1e3:.0f} mV")
    if values["swap_spread"] > SWAP_SPREAD_LIMIT:
        raise TrimError(f"vref and vref_swapped are {values['swap_spread'] * 1e3:.1f} mV apart, "
                        f"more than {SWAP_SPREAD_LIMIT * 1e3:.0f} mV")
    low, high = PTAT_RATIO_RANGE
    if not low <= values["ptat_ratio"] <= high:
        raise TrimError(f"(vref - t1) / delta VBE is {values['ptat_ratio']:.3f}, outside {low} to {high}")
    if abs(values["amplifier_offset"]) > AMPLIFIER_OFFSET_LIMIT:
        raise TrimError(f"the PTAT amplifier offset (r1_top - ve1) is {values['amplifier_offset'] * 1e3:.1f} mV, "
                        f"over {AMPLIFIER_OFFSET_LIMIT * 1e3:.0f} mV")


def choose_code(readings):
    values = derived(readings)
    check(readings, values)
    corrected = values["vref"] - OFFSET_GAIN * values["amplifier_offset"]
    code = math.floor(MIDDLE_CODE + (corrected - TARGET_VOLTS) / STEP_VOLTS + 0.5)
    return min(max(code, 0), CODES - 1), values


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m arlumo.trim readings.csv", file=sys.stderr)
        return 2
    try:
        code, values = choose_code(read_readings(arguments[0]))
    except TrimError as error:
        print(f"arlumo.trim: {error}", file=sys.stderr)
        return 1
    print(f"vref_v = {values['vref']:.6f}")
    print(f"amplifier_offset_mv = {values['amplifier_offset'] * 1e3:.4f}")
    print(f"delta_vbe_mv = {values['delta_vbe'] * 1e3:.4f}")
    print(f"p2mon_v = {values['p2mon']:.6f}")
    print(f"ptat_ratio = {values['ptat_ratio']:.5f}")
    print(f"code = {code}")
    print(f"code_bits = {code:04b}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
