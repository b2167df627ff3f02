import re
import subprocess
import sys
from pathlib import Path

import pytest

from arlumo import trim
from arlumo.trim import TrimError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# True vref 0.8065 V, buffer offset +4 mV, PTAT amplifier offset -0.4 mV
HIGH = {"ve1": 0.6540, "ve2": 0.6003, "p2mon": 0.1940, "vref": 0.8105, "vref_swapped": 0.8025, "r1_top": 0.6536,
        "t1": 0.7670}


def run_trim(path):
    return subprocess.run([sys.executable, "-m", "arlumo.trim", str(path)], cwd=ROOT, capture_output=True, text=True)


def write_readings(path, readings):
    path.write_text("node,volts\n" + "".join(f"{node},{volts:.6f}\n" for node, volts in readings.items()))
    return path


# KNOWN ANSWERS
# trim_high.csv: corrected vref 0.8095 V gives 8 + 3.96, so code 12. A swapped offset correction gives 9,
# a doubled step 10, no offset correction 11, the raw vref reading 14.
# trim_low.csv: true vref 0.795 V, buffer offset -3 mV, amplifier offset +1.2 mV, corrected 0.786 V,
# 8 - 5.83 gives code 2. A swapped correction gives 10, a doubled step 5, the raw vref reading 1.

@pytest.mark.parametrize("case, code, bits", [("trim_high.csv", 12, "1100"), ("trim_low.csv", 2, "0010")])
def test_known_code(case, code, bits):
    assert trim.choose_code(trim.read_readings(CASES / case))[0] == code
    done = run_trim(CASES / case)
    assert done.returncode == 0, done.stderr
    assert re.search(rf"(?m)^code = {code}$", done.stdout)
    assert re.search(rf"(?m)^code_bits = {bits}$", done.stdout)


def test_buffer_offset_cancels():
    swapped = dict(HIGH, vref=HIGH["vref_swapped"], vref_swapped=HIGH["vref"])
    assert trim.choose_code(swapped)[0] == trim.choose_code(HIGH)[0] == 12
    shifted = {node: volts + 0.002 for node, volts in HIGH.items()}
    shifted["vref_swapped"] = HIGH["vref_swapped"] - 0.002
    assert trim.choose_code(shifted)[0] == 12


def test_derived_quantities():
    values = trim.derived(HIGH)
    assert values["vref"] == pytest.approx(0.8065, abs=1e-9)
    assert values["amplifier_offset"] == pytest.approx(-0.0004, abs=1e-9)
    assert values["delta_vbe"] == pytest.approx(0.0537, abs=1e-9)
    assert values["p2mon"] == pytest.approx(0.1900, abs=1e-9)
    assert values["ptat_ratio"] == pytest.approx(0.0435 / 0.0537, abs=1e-9)


@pytest.mark.parametrize("t1", [0.7670 - 0.0100, 0.7670, 0.7670 + 0.0100])
def test_t1_does_not_move_the_code(t1):
    # The choice does not use t1 yet, so any plausible t1 leaves it at code 12.
    assert trim.choose_code(dict(HIGH, t1=t1))[0] == 12


@pytest.mark.parametrize("vref, code", [(0.8300, 15), (0.7700, 0)])
def test_code_clamps_at_both_ends(vref, code):
    readings = dict(HIGH, vref=vref + 0.004, vref_swapped=vref - 0.004, t1=vref + 0.004 - 0.0435)
    assert trim.choose_code(readings)[0] == code


def test_readings_just_inside_limits_pass():
    readings = dict(HIGH, ve2=HIGH["ve1"] - 0.0405, r1_top=HIGH["ve1"] + 0.0195)
    readings.update(vref=0.8065 + 0.01475, vref_swapped=0.8065 - 0.01475)
    assert 0 <= trim.choose_code(readings)[0] <= 15


# MALFORMED FILES

@pytest.mark.parametrize("case, message", [
    ("trim_missing_node.csv", "no reading of r1_top"),
    ("trim_duplicate.csv", "ve1 is read twice"),
    ("trim_garbled.csv", "1 fields"),
    ("trim_not_number.csv", "not a number"),
])
def test_malformed_case_fails(case, message):
    with pytest.raises(TrimError, match=message):
        trim.read_readings(CASES / case)
    done = run_trim(CASES / case)
    assert done.returncode != 0
    assert message in done.stderr
    assert "code" not in done.stdout


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("ve1,0.65\n", "header"),
    ("node,volts\nve1,nan\n", "finite"),
    ("node,volts\nve1,0.65,0.66\n", "3 fields"),
    ("node,volts\nvbe,0.65\n", "unknown node"),
])
def test_malformed_text_fails(tmp_path, text, message):
    (tmp_path / "readings.csv").write_text(text)
    with pytest.raises(TrimError, match=message):
        trim.read_readings(tmp_path / "readings.csv")


def test_missing_t1_fails(tmp_path):
    readings = dict(HIGH)
    del readings["t1"]
    with pytest.raises(TrimError, match="no reading of t1$"):
        trim.read_readings(write_readings(tmp_path / "readings.csv", readings))


def test_missing_file_fails(tmp_path):
    done = run_trim(tmp_path / "readings.csv")
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "code" not in done.stdout


# READINGS THAT CANNOT COME FROM THIS MACRO

@pytest.mark.parametrize("changes, message", [
    ({"ve2": 0.6600}, "below ve2"),
    ({"ve2": 0.6540 - 0.0390}, "delta VBE"),
    ({"ve2": 0.6540 - 0.0760}, "delta VBE"),
    ({"vref": 0.6940, "vref_swapped": 0.6860}, "vref is"),
    ({"vref": 0.9140, "vref_swapped": 0.9060}, "vref is"),
    ({"vref": 0.8220, "vref_swapped": 0.7910}, "apart"),
    ({"vref": 0.7910, "vref_swapped": 0.8220}, "apart"),
    ({"p2mon": 0.0440}, "p2mon"),
    ({"p2mon": 0.5150}, "p2mon"),
    ({"r1_top": 0.6540 + 0.0210}, "amplifier offset"),
    ({"r1_top": 0.6540 - 0.0210}, "amplifier offset"),
    ({"t1": 0.8105 - 0.0155}, r"\(vref - t1\) / delta VBE is 0.289"),
    ({"t1": 0.8105 - 0.0810}, r"\(vref - t1\) / delta VBE is 1.508"),
    ({"t1": 767.0}, "t1"),
])
def test_implausible_readings_fail(tmp_path, changes, message):
    path = write_readings(tmp_path / "readings.csv", dict(HIGH, **changes))
    with pytest.raises(TrimError, match=message):
        trim.choose_code(trim.read_readings(path))
    done = run_trim(path)
    assert done.returncode != 0
    assert "code" not in done.stdout
