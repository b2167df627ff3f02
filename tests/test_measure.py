import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from arlumo import measure
from arlumo.measure import MeasureError
from benches import drift

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_measure(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "arlumo.measure", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figure(output, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", output)
    assert len(found) == 1, output
    return float(found[0])


def spice_number(text):
    scales = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1}
    number, suffix = re.fullmatch(r"([-+.\de]+?)(meg|[kmunpf]?)", text.lower()).groups()
    return float(number) * scales[suffix]


def write_transient(path, time, signal):
    path.write_text("".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(time, signal)))


def write_complex(path, frequency, *vectors):
    rows = []
    for k, f in enumerate(frequency):
        rows.append("".join(f" {f:.8e}  {v[k].real:.8e}  {v[k].imag:.8e}" for v in vectors) + " \n")
    path.write_text("".join(rows))


# SETTLING

EDGE = 20e-6
TIME = np.arange(0, 60e-6 + 1e-12, 10e-9)


def step(start, final, tau):
    after = np.clip(TIME - EDGE, 0, None)
    return final + (start - final) * np.exp(-after / tau)


def test_settle_rising_exponential(tmp_path):
    write_transient(tmp_path / "vref.txt", TIME, step(0.0, 0.8, 1e-6))
    expected = 1e6 * 1e-6 * math.log(0.8 / 1e-3)
    assert measure.settle_us(tmp_path / "vref.txt", EDGE) == pytest.approx(expected, abs=0.01)


def test_settle_falling_exponential_narrow_band(tmp_path):
    write_transient(tmp_path / "vref.txt", TIME, step(1.2, 0.8, 2e-6))
    expected = 2 * math.log(0.4 / 0.5e-3)
    assert measure.settle_us(tmp_path / "vref.txt", EDGE, band=0.5e-3) == pytest.approx(expected, abs=0.01)


def test_settle_ringing_takes_last_exit(tmp_path):
    def ringing(time):
        after = np.clip(time - EDGE, 0, None)
        return 0.8 + 0.3 * np.exp(-after / 2e-6) * np.cos(2 * np.pi * 1e6 * after) * (time >= EDGE)

    write_transient(tmp_path / "vref.txt", TIME, ringing(TIME))
    fine = np.arange(EDGE, 60e-6, 0.1e-9)
    last = fine[np.flatnonzero(np.abs(ringing(fine) - 0.8) > 1e-3)[-1]]
    assert measure.settle_us(tmp_path / "vref.txt", EDGE) == pytest.approx((last - EDGE) * 1e6, abs=0.01)


def test_settle_command_prints_figure(tmp_path):
    write_transient(tmp_path / "vref.txt", TIME, step(0.0, 0.8, 1e-6))
    done = run_measure(tmp_path, "settle", "vref.txt", "--edge", "20e-6", "--name", "wake_us")
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "wake_us") == pytest.approx(math.log(800), abs=0.01)


def two_wakes():
    """A wake from 0 V at EDGE, a drop at 40 us and a second, slower wake from 0.5 V at 42 us."""
    time = np.arange(0, 80e-6 + 1e-12, 10e-9)
    first = 0.8 * (1 - np.exp(-np.clip(time - EDGE, 0, None) / 1e-6))
    second = 0.8 + (0.5 - 0.8) * np.exp(-np.clip(time - 42e-6, 0, None) / 2e-6)
    signal = np.where(time < 40e-6, first, np.where(time < 42e-6, 0.5, second))
    return time, signal


def test_settle_windows_print_one_figure_each(tmp_path):
    time, signal = two_wakes()
    write_transient(tmp_path / "vref.txt", time, signal)
    done = run_measure(tmp_path, "settle", "vref.txt", "--window", "20e-6", "40e-6", "--window", "42e-6", "80e-6")
    assert done.returncode == 0, done.stderr
    found = [float(value) for value in re.findall(r"(?m)^settle_us = (\S+)$", done.stdout)]
    assert found == pytest.approx([math.log(800), 2 * math.log(300)], abs=0.02)


def test_settle_windows_in_either_order(tmp_path):
    time, signal = two_wakes()
    write_transient(tmp_path / "vref.txt", time, signal)
    done = run_measure(tmp_path, "settle", "vref.txt", "--window", "42e-6", "80e-6", "--window", "20e-6", "40e-6")
    found = [float(value) for value in re.findall(r"(?m)^settle_us = (\S+)$", done.stdout)]
    assert found == pytest.approx([2 * math.log(300), math.log(800)], abs=0.02)


def test_settle_window_cuts_the_record(tmp_path):
    # Without its end, the first window would run into the drop at 40 us and never settle.
    time, signal = two_wakes()
    write_transient(tmp_path / "vref.txt", time, signal)
    assert measure.settle_us(tmp_path / "vref.txt", EDGE, end=40e-6) == pytest.approx(math.log(800), abs=0.02)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle_us(tmp_path / "vref.txt", EDGE, end=41e-6)


def test_settle_window_beyond_record_fails(tmp_path):
    time, signal = two_wakes()
    write_transient(tmp_path / "vref.txt", time, signal)
    done = run_measure(tmp_path, "settle", "vref.txt", "--window", "42e-6", "90e-6")
    assert done.returncode != 0 and "before the window's end" in done.stderr
    assert "settle_us" not in done.stdout


def test_settle_without_edge_fails(tmp_path):
    time, signal = two_wakes()
    write_transient(tmp_path / "vref.txt", time, signal)
    done = run_measure(tmp_path, "settle", "vref.txt")
    assert done.returncode != 0 and "needs an --edge" in done.stderr


def wakes_to(second_level):
    """two_wakes with the second wake settling at second_level instead of 0.8 V."""
    time, signal = two_wakes()
    after = np.clip(time - 42e-6, 0, None)
    second = second_level + (0.5 - second_level) * np.exp(-after / 2e-6)
    return time, np.where(time < 42e-6, signal, second)


def write_windows(path, *windows):
    path.write_text("".join(f"window {edge:.9g} {end:.9g}\n" for edge, end in windows))


def test_settle_window_file_known_answer(tmp_path):
    write_transient(tmp_path / "vref.txt", *two_wakes())
    write_windows(tmp_path / "windows.txt", (20e-6, 40e-6), (42e-6, 80e-6))
    done = run_measure(tmp_path, "settle", "vref.txt", "--window-file", "windows.txt", "--agree", "1e-3")
    assert done.returncode == 0, done.stderr
    found = [float(value) for value in re.findall(r"(?m)^settle_us = (\S+)$", done.stdout)]
    assert found == pytest.approx([math.log(800), 2 * math.log(300)], abs=0.02)


def test_settle_returns_final_value(tmp_path):
    write_transient(tmp_path / "vref.txt", *wakes_to(0.7962))
    microseconds, final = measure.settle(tmp_path / "vref.txt", 42e-6, end=80e-6)
    assert final == pytest.approx(0.7962, abs=1e-6)
    assert microseconds == pytest.approx(2 * math.log(296.2), abs=0.02)


@pytest.mark.parametrize("level", [0.7985, 0.8015, 0.0])
def test_settle_refuses_a_wake_at_another_level(tmp_path, level):
    # The second wake settles cleanly, 1.5 mV low, 1.5 mV high or dead.
    write_transient(tmp_path / "vref.txt", *wakes_to(level))
    write_windows(tmp_path / "windows.txt", (20e-6, 40e-6), (42e-6, 80e-6))
    alone = run_measure(tmp_path, "settle", "vref.txt", "--window-file", "windows.txt")
    assert alone.returncode == 0, alone.stderr
    done = run_measure(tmp_path, "settle", "vref.txt", "--window-file", "windows.txt", "--agree", "1e-3")
    assert done.returncode != 0
    assert "from the first wake's" in done.stderr
    assert "=" not in done.stdout


@pytest.mark.parametrize("level", [0.7995, 0.8005])
def test_settle_accepts_a_wake_within_tolerance(tmp_path, level):
    write_transient(tmp_path / "vref.txt", *wakes_to(level))
    write_windows(tmp_path / "windows.txt", (20e-6, 40e-6), (42e-6, 80e-6))
    done = run_measure(tmp_path, "settle", "vref.txt", "--window-file", "windows.txt", "--agree", "1e-3")
    assert done.returncode == 0, done.stderr


def test_finals_held_to_the_earliest_edge_in_either_order():
    measure.check_finals([(20e-6, 40e-6), (42e-6, 80e-6)], [0.8000, 0.8008], 1e-3)
    measure.check_finals([(42e-6, 80e-6), (20e-6, 40e-6)], [0.8008, 0.8000], 1e-3)
    # Against the later wake the third final would pass, against the first it must not.
    windows = [(90e-6, 99e-6), (20e-6, 40e-6), (42e-6, 80e-6)]
    with pytest.raises(MeasureError, match="from 9e-05 s"):
        measure.check_finals(windows, [0.8014, 0.8000, 0.8008], 1e-3)
    with pytest.raises(MeasureError, match="0.798800 V"):
        measure.check_finals([(20e-6, 40e-6), (42e-6, 80e-6)], [0.8000, 0.7988], 1e-3)


def test_settle_agree_needs_positive_tolerance(tmp_path):
    write_transient(tmp_path / "vref.txt", *two_wakes())
    write_windows(tmp_path / "windows.txt", (20e-6, 40e-6), (42e-6, 80e-6))
    done = run_measure(tmp_path, "settle", "vref.txt", "--window-file", "windows.txt", "--agree", "0")
    assert done.returncode != 0 and "positive" in done.stderr
    assert "=" not in done.stdout


@pytest.mark.parametrize("text, message", [
    ("", "holds no windows"),
    ("window 20e-6 40e-6\nwindow 42e-6\n", "not a line"),
    ("window 20e-6 40e-6\nwindow 42e-6 8O e-6\n", "not a line"),
    ("window 20e-6 40e-6\nwindow 42e-6 8Oe-6\n", "not a line"),
    ("edge 20e-6 40e-6\n", "not a line"),
    ("window 40e-6 20e-6\n", "empty or negative"),
    ("window 20e-6 nan\n", "empty or negative"),
    ("window 20e-6 45e-6\nwindow 42e-6 80e-6\n", "before the last one ends"),
])
def test_window_file_refuses_garbled_lines(tmp_path, text, message):
    (tmp_path / "windows.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_windows(tmp_path / "windows.txt")


def test_settle_refuses_missing_or_garbled_window_file(tmp_path):
    write_transient(tmp_path / "vref.txt", *two_wakes())
    done = run_measure(tmp_path, "settle", "vref.txt", "--window-file", "windows.txt", "--agree", "1e-3")
    assert done.returncode != 0 and "wrote no windows" in done.stderr
    assert "=" not in done.stdout
    (tmp_path / "windows.txt").write_text("window 20e-6 40e-6\nwindow 42e-6 garbled\n")
    done = run_measure(tmp_path, "settle", "vref.txt", "--window-file", "windows.txt", "--agree", "1e-3")
    assert done.returncode != 0 and "not a line" in done.stderr
    assert "=" not in done.stdout


def test_window_file_of_ngspice_echo(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    deck = tmp_path / "windows.sp"
    deck.write_text("window echo\n.param enable=10u run=30u nap=0.05u\n.param sleep={enable + run} wake={sleep + nap}\n"
                    ".param stop={wake + run}\n.csparam enable={enable} sleep={sleep} wake={wake} stop={stop}\n"
                    "r1 a 0 1k\nv1 a 0 1\n.control\necho \"window $&enable $&sleep\" > windows.txt\n"
                    "echo \"window $&wake $&stop\" >> windows.txt\n.endc\n.end\n")
    subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True)
    windows = measure.read_windows(tmp_path / "windows.txt")
    assert np.array(windows) == pytest.approx(np.array([[10e-6, 40e-6], [40.05e-6, 70.05e-6]]), rel=1e-9)


def test_settle_reads_wrdata_of_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    deck = tmp_path / "step.sp"
    deck.write_text("rc step\nvstep in 0 pwl(0 0 20u 0 20.001u 0.8)\nr1 in out 1k\nc1 out 0 1n\n"
                    ".control\nset num_threads=1\ntran 10n 60u\nwrdata vref.txt v(out)\n.endc\n.end\n")
    subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, check=True)
    expected = math.log(0.8 / 1e-3) + 0.0005
    assert measure.settle_us(tmp_path / "vref.txt", EDGE) == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("text, message", [
    ("", "no samples"),
    (" 0 0 \n 1e-6 0.1 \n garbled line \n 3e-6 0.8 \n", "not a row of numbers"),
    (" 0 0 0 \n 1e-6 0.1 0.1 \n", "columns"),
    (" 0 0 \n 1e-6 0.1 \n 2e-6 \n", "columns"),
    (" 0 0 \n 1e-6 nan \n 2e-6 0.8 \n", "not finite"),
    (" 0 0 1e-6 0 \n 1e-6 0.1 2e-6 0.1 \n", "columns"),
    (" 0 0 \n 2e-6 0.1 \n 1e-6 0.8 \n", "does not rise"),
])
def test_settle_refuses_garbled_file(tmp_path, text, message):
    (tmp_path / "vref.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.settle_us(tmp_path / "vref.txt", 0.5e-6)


def test_settle_refuses_missing_file(tmp_path):
    done = run_measure(tmp_path, "settle", "vref.txt", "--edge", "20e-6")
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "=" not in done.stdout


def test_settle_refuses_edge_after_record(tmp_path):
    write_transient(tmp_path / "vref.txt", TIME, step(0.0, 0.8, 1e-6))
    with pytest.raises(MeasureError, match="no samples after the edge"):
        measure.settle_us(tmp_path / "vref.txt", 70e-6)


def test_settle_refuses_unsettled_record(tmp_path):
    write_transient(tmp_path / "vref.txt", TIME, step(0.0, 0.8, 20e-6))
    done = run_measure(tmp_path, "settle", "vref.txt", "--edge", "20e-6")
    assert done.returncode != 0
    assert "not settled" in done.stderr
    assert "=" not in done.stdout


def test_settle_refuses_signal_that_never_moves(tmp_path):
    write_transient(tmp_path / "vref.txt", TIME, np.full_like(TIME, 0.8))
    with pytest.raises(MeasureError, match="never leaves"):
        measure.settle_us(tmp_path / "vref.txt", EDGE)


def test_relative_name_needs_run_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        measure.run_path("vref.txt")


# LOOP GAIN

FREQUENCY = np.logspace(0, 9, 9 * 40 + 1)


def write_network(folder, z11, z12, z21, z22, prefix="loop"):
    """Probe files of a linear network given by its z parameters at a (driver) and b (load)."""
    probe_current = 1 / (z12 - z11 - z22 + z21)
    write_complex(folder / f"{prefix}_voltage.txt", FREQUENCY, (z12 - z11) * probe_current, (z22 - z21) * probe_current)
    write_complex(folder / f"{prefix}_current.txt", FREQUENCY, (z11 - z21) / (z11 - z12 - z21 + z22))


def amplifier_parts(frequency):
    """Two-pole amplifier with 2 kOhm || 0.5 pF of output impedance driving 10 kOhm || 20 pF."""
    s = 2j * np.pi * frequency
    gain = 2000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 5e6)))
    output = 2e3 / (1 + s * 2e3 * 0.5e-12)
    load = 10e3 / (1 + s * 10e3 * 20e-12)
    return gain, output, load


def amplifier_loop(frequency):
    gain, output, load = amplifier_parts(frequency)
    return gain * load / (output + load)


def amplifier_network(common=0.0):
    """z parameters and loop gain; the common impedance carries only the injected current, so it moves Tv and Ti but not T."""
    gain, output, load = amplifier_parts(FREQUENCY)
    return (output + common, -gain * load + common, np.full(len(FREQUENCY), common), load + common), amplifier_loop(FREQUENCY)


def analytic_margin(loop_of_frequency):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_of_frequency(middle)) > 1 else (low, middle)
    return 180 + math.degrees(np.angle(loop_of_frequency(low)))


@pytest.mark.parametrize("common", [0.0, 500.0])
def test_margin_of_amplifier_with_output_impedance(tmp_path, common):
    parameters, loop = amplifier_network(common)
    write_network(tmp_path, *parameters)
    frequency, gain = measure.loop_gain(tmp_path / "loop_voltage.txt", tmp_path / "loop_current.txt")
    assert np.allclose(gain, loop, rtol=1e-6)
    expected = analytic_margin(amplifier_loop)
    assert 20 < expected < 70
    assert measure.margin_deg(tmp_path / "loop") == pytest.approx(expected, abs=0.5)


def write_loop(folder, loop, prefix="loop"):
    """Probe files that give the loop gain T, with Ti held at 1000."""
    current = 1 / (1 + 1000) + 0 * loop
    voltage_ratio = (1 + loop * 1002) / (1000 - loop)
    node_b = -1 / (1 + voltage_ratio)
    write_complex(folder / f"{prefix}_voltage.txt", FREQUENCY, -voltage_ratio * node_b, node_b)
    write_complex(folder / f"{prefix}_current.txt", FREQUENCY, current)


def shaped_loop(decades, phase_degrees):
    return np.exp(decades * np.log(10)) * np.exp(1j * np.radians(phase_degrees))


DECADES = np.log10(FREQUENCY)
# |T| falls through 1 at 100 Hz, rises through it at 1 kHz and falls again at 10 kHz
MAGNITUDE_DECADES = -(DECADES - 2) * (DECADES - 3) * (DECADES - 4) / 6


@pytest.mark.parametrize("phase, worst", [
    (-60 - 20 * DECADES, 40),
    (np.where(DECADES <= 2, -60 - 40 * DECADES, -140 + 20 * (DECADES - 2)), 40),
])
def test_margin_takes_worst_crossing_in_either_order(tmp_path, phase, worst):
    write_loop(tmp_path, shaped_loop(MAGNITUDE_DECADES, phase))
    assert measure.margin_deg(tmp_path / "loop") == pytest.approx(worst, abs=0.01)


def test_margin_of_ngspice_two_pole_loop(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    deck = tmp_path / "two_pole_loop.sp"
    shutil.copy(CASES / "two_pole_loop.sp", deck)
    done = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    values = {name: spice_number(text) for name, text in re.findall(r"(\w+)=(\S+)", re.search(r"(?m)^\.param (.*)$", deck.read_text())[1])}
    dc_gain = values["gm1"] * values["r1"] * values["gm2"] / (1 / values["ro"] + 1 / values["rload"])
    first_pole = 1 / (2 * math.pi * values["r1"] * values["c1"])
    second_pole = (1 / values["ro"] + 1 / values["rload"]) / (2 * math.pi * (values["co"] + values["cload"]))
    # (1 + (f/p1)^2)(1 + (f/p2)^2) = dc_gain^2, a quadratic in f^2
    a = 1 / (first_pole * second_pole) ** 2
    b = 1 / first_pole ** 2 + 1 / second_pole ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - dc_gain ** 2))) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossing / first_pole) + math.atan(crossing / second_pole))
    assert 40 < expected < 70

    done = run_measure(tmp_path, "margin", "loop")
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "pm_deg") == pytest.approx(expected, abs=0.5)


def sloped_loop(margin):
    """|T| falls a decade a decade through 1 at 1 kHz while the phase falls linearly to 180 - margin there."""
    return shaped_loop(3 - DECADES, -(180 - margin) * DECADES / 3)


@pytest.mark.parametrize("prefixes, margins", [
    (["ptat", "ctat"], [62.0, 48.0]),
    (["ctat", "ptat"], [48.0, 62.0]),
])
def test_margin_prints_one_figure_a_prefix_in_order(tmp_path, prefixes, margins):
    write_loop(tmp_path, sloped_loop(62.0), "ptat")
    write_loop(tmp_path, sloped_loop(48.0), "ctat")
    done = run_measure(tmp_path, "margin", *prefixes)
    assert done.returncode == 0, done.stderr
    found = [float(value) for value in re.findall(r"(?m)^pm_deg = (\S+)$", done.stdout)]
    assert found == pytest.approx(margins, abs=0.01)


@pytest.mark.parametrize("remove", ["ctat_voltage.txt", "ctat_current.txt"])
def test_margin_refuses_missing_second_prefix(tmp_path, remove):
    write_loop(tmp_path, sloped_loop(62.0), "ptat")
    write_loop(tmp_path, sloped_loop(48.0), "ctat")
    (tmp_path / remove).unlink()
    done = run_measure(tmp_path, "margin", "ptat", "ctat")
    assert done.returncode != 0
    assert f"{remove} is missing" in done.stderr
    assert "=" not in done.stdout


def test_margin_refuses_garbled_second_prefix(tmp_path):
    write_loop(tmp_path, sloped_loop(62.0), "ptat")
    write_loop(tmp_path, sloped_loop(48.0), "ctat")
    lines = (tmp_path / "ctat_current.txt").read_text().splitlines()
    lines[50] = "garbled"
    (tmp_path / "ctat_current.txt").write_text("\n".join(lines) + "\n")
    done = run_measure(tmp_path, "margin", "ptat", "ctat")
    assert done.returncode != 0
    assert "not a row of numbers" in done.stderr
    assert "=" not in done.stdout


def test_margin_needs_a_prefix(tmp_path):
    done = run_measure(tmp_path, "margin")
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_margin_refuses_no_loop_gain(tmp_path):
    parameters, loop = amplifier_network()
    write_loop(tmp_path, loop / 5000)
    with pytest.raises(MeasureError, match="not above 1"):
        measure.margin_deg(tmp_path / "loop")


def test_margin_refuses_gain_that_never_falls(tmp_path):
    write_loop(tmp_path, np.full(len(FREQUENCY), 100 * np.exp(-0.5j)))
    with pytest.raises(MeasureError, match="never falls below 1"):
        measure.margin_deg(tmp_path / "loop")


def test_margin_refuses_positive_feedback(tmp_path):
    parameters, loop = amplifier_network()
    write_loop(tmp_path, -loop)
    with pytest.raises(MeasureError, match="positive feedback"):
        measure.margin_deg(tmp_path / "loop")


def test_margin_refuses_missing_current_file(tmp_path):
    parameters, loop = amplifier_network()
    write_network(tmp_path, *parameters)
    (tmp_path / "loop_current.txt").unlink()
    done = run_measure(tmp_path, "margin", "loop")
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "=" not in done.stdout


def test_margin_refuses_garbled_voltage_file(tmp_path):
    parameters, loop = amplifier_network()
    write_network(tmp_path, *parameters)
    lines = (tmp_path / "loop_voltage.txt").read_text().splitlines()
    lines[100] = lines[100][:30]
    (tmp_path / "loop_voltage.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        measure.margin_deg(tmp_path / "loop")


def test_margin_refuses_one_vector_in_voltage_file(tmp_path):
    parameters, loop = amplifier_network()
    write_network(tmp_path, *parameters)
    shutil.copy(tmp_path / "loop_current.txt", tmp_path / "loop_voltage.txt")
    with pytest.raises(MeasureError, match="columns"):
        measure.margin_deg(tmp_path / "loop")


def test_margin_refuses_files_of_two_sweeps(tmp_path):
    parameters, loop = amplifier_network()
    write_network(tmp_path, *parameters)
    lines = (tmp_path / "loop_current.txt").read_text().splitlines()
    (tmp_path / "loop_current.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="one frequency grid"):
        measure.margin_deg(tmp_path / "loop")


# DRIFT

def test_box_drift_known_answer():
    drift = measure.box_drift_ppm([-40, 27, 125], [0.7998, 0.8000, 0.8010], 0.8)
    assert drift == pytest.approx(0.0012 / (0.8 * 165) * 1e6, rel=1e-9)
    assert drift == pytest.approx(9.0909, abs=1e-4)


def test_box_drift_takes_extremes_in_either_order():
    temperatures = np.arange(-40, 126, 5)
    bow = 0.8 + 1e-6 * (temperatures - 40) ** 2
    expected = (bow.max() - bow.min()) / (0.8 * 165) * 1e6
    assert measure.box_drift_ppm(temperatures, bow, 0.8) == pytest.approx(expected, rel=1e-12)
    assert measure.box_drift_ppm(temperatures[::-1], bow[::-1], 0.8) == pytest.approx(expected, rel=1e-12)
    assert measure.box_drift_ppm(temperatures, -bow + 1.6, 0.8) == pytest.approx(expected, rel=1e-12)


def test_box_drift_scales_with_reference():
    assert measure.box_drift_ppm([-40, 125], [0.8, 0.8033], 0.4) == pytest.approx(50.0, rel=1e-9)


@pytest.mark.parametrize("temperatures, values, reference", [
    ([-40, 125], [0.8], 0.8),
    ([27], [0.8], 0.8),
    ([27, 27], [0.8, 0.801], 0.8),
    ([-40, 125], [0.8, float("nan")], 0.8),
    ([-40, 125], [0.8, 0.801], 0.0),
    ([-40, 125], [0.8, 0.801], -0.8),
])
def test_box_drift_refuses_bad_input(temperatures, values, reference):
    with pytest.raises(ValueError):
        measure.box_drift_ppm(temperatures, values, reference)


# DRIFT TABLE OF THE COMMAND BENCHES

def write_sweep_log(folder, codes, vref, skip=None, repeat=None, retry=None, change=1e-6):
    """Sweep and retry logs as ngspice prints them, with vref(temperature, code) at every operating point,
    and retry(temperature, code) at the proof point and at every point off the running state."""
    retry = retry or vref
    proof = drift.proof_point(codes)
    lines = ["Circuit: arlumo drift over temperature", "Note: Simulation executed from .control section"]
    retries = ["Circuit: arlumo drift points by transient"]
    for temperature in drift.SWEEP_TEMPERATURES:
        for code in codes:
            if (temperature, code) == skip:
                continue
            value = vref(temperature, code)
            lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", f"point {temperature} {code}",
                      f"value = {value:.10e}"]
            if (temperature, code) == repeat:
                lines += lines[-2:]
            if (temperature, code) == proof or not drift.RUNNING[0] <= value <= drift.RUNNING[1]:
                retries += ["Operating point simulation skipped by 'uic',", f"retried {temperature} {code}",
                            f"value = {retry(temperature, code):.10e}", f"change = {change:.10e}"]
    (folder / "sweep.log").write_text("\n".join(lines) + "\n")
    (folder / "retry.log").write_text("\n".join(retries) + "\n")


def bowed(temperature, code=8):
    return 0.8 - 1e-7 * (temperature - 40) ** 2 - 2.4e-3 * (code - 8)


def anchors_of(vref):
    return {temperature: {"vref": vref(temperature, drift.ANCHOR_CODE)} for temperature in drift.ANCHORS}


def test_drift_table_known_answer(tmp_path):
    write_sweep_log(tmp_path, [3, 8], bowed)
    table, retried = drift.drift_table(tmp_path, anchors_of(bowed), [3, 8])
    assert retried == 0
    reference, values, ppm = table[3]
    assert reference == pytest.approx(bowed(27, 3))
    assert len(values) == 34
    assert ppm == pytest.approx((bowed(40, 3) - bowed(125, 3)) / (bowed(27, 3) * 165) * 1e6, rel=1e-6)
    assert ppm == pytest.approx(5.3927, abs=1e-3)


def test_best_code_in_either_order():
    assert drift.best_code({0: 9.0, 1: 4.0, 2: 7.0}) == 1
    assert drift.best_code({0: 4.0, 1: 9.0, 2: 7.0}) == 0
    assert drift.best_code({0: 9.0, 1: 7.0, 2: 4.0}) == 2
    assert drift.best_code({5: 4.0, 6: 4.0}) == 5


def test_drift_table_refuses_zero_current_state(tmp_path):
    # The retry lands on the zero-current state too, so the state is really wrong.
    write_sweep_log(tmp_path, [0], lambda t, c: 1e-8 if t == 125 else bowed(t, c))
    with pytest.raises(drift.BenchError, match="code 0 at 125 C: vref is 0.0000 V, off the running state"):
        drift.drift_table(tmp_path, {}, [0])


def test_drift_table_takes_retry_of_a_lost_point(tmp_path):
    lost = lambda t, c: 1e-8 if (t, c) in ((115, 8), (-40, 3)) else bowed(t, c)
    write_sweep_log(tmp_path, [3, 8], lost, retry=lambda t, c: bowed(t, c) + 10e-6)
    table, retried = drift.drift_table(tmp_path, anchors_of(bowed), [3, 8])
    assert retried == 2
    assert table[8][1][list(drift.TEMPERATURES).index(115)] == pytest.approx(bowed(115) + 10e-6, abs=1e-12)
    assert table[3][1][0] == pytest.approx(bowed(-40, 3) + 10e-6, abs=1e-12)
    # The proof point keeps its operating point.
    assert table[8][1][list(drift.TEMPERATURES).index(75)] == pytest.approx(bowed(75), abs=1e-12)


def test_drift_table_refuses_retry_out_of_step(tmp_path):
    write_sweep_log(tmp_path, [8], lambda t, c: 1e-8 if t == 115 else bowed(t, c))
    text = (tmp_path / "retry.log").read_text()
    (tmp_path / "retry.log").write_text(text.replace("retried 115 8", "retried 110 8"))
    with pytest.raises(drift.BenchError, match="110 C, code 8 has a retry"):
        drift.drift_table(tmp_path, anchors_of(bowed), [8])
    (tmp_path / "retry.log").write_text(text.replace("retried 75 8", "skipped 75 8"))
    with pytest.raises(drift.BenchError, match="75 C, code 8 has no retry"):
        drift.drift_table(tmp_path, anchors_of(bowed), [8])
    (tmp_path / "retry.log").write_text(text.replace("change = ", "chance = ", 1))
    with pytest.raises(drift.BenchError, match="no readable value and change"):
        drift.drift_table(tmp_path, anchors_of(bowed), [8])
    (tmp_path / "retry.log").write_text(text + "point 75 8\nvalue = 0.8\n")
    with pytest.raises(drift.BenchError, match="logs are mixed"):
        drift.drift_table(tmp_path, anchors_of(bowed), [8])
    (tmp_path / "retry.log").unlink()
    with pytest.raises(drift.BenchError, match="retry.log is missing"):
        drift.drift_table(tmp_path, anchors_of(bowed), [8])


def test_drift_table_refuses_unsettled_retry(tmp_path):
    write_sweep_log(tmp_path, [8], lambda t, c: 1e-8 if t == 115 else bowed(t, c), change=25e-6)
    with pytest.raises(drift.BenchError, match="still moves 25 uV"):
        drift.drift_table(tmp_path, anchors_of(bowed), [8])


@pytest.mark.parametrize("error", [0.6e-3, -0.6e-3])
def test_drift_table_refuses_proof_on_another_state(tmp_path, error):
    write_sweep_log(tmp_path, [8], bowed, retry=lambda t, c: bowed(t, c) + error)
    with pytest.raises(drift.BenchError, match="proof point .* not one state"):
        drift.drift_table(tmp_path, anchors_of(bowed), [8])
    write_sweep_log(tmp_path, [8], bowed, retry=lambda t, c: bowed(t, c) + error / 2)
    drift.drift_table(tmp_path, anchors_of(bowed), [8])


def test_drift_table_refuses_a_jump_between_states(tmp_path):
    write_sweep_log(tmp_path, [0], lambda t, c: bowed(t, c) + 5e-3 * (t > 60))
    with pytest.raises(drift.BenchError, match="jumps 4.98 mV between 60 and 65 C"):
        drift.drift_table(tmp_path, {}, [0])


def test_drift_table_refuses_an_anchor_on_another_state(tmp_path):
    write_sweep_log(tmp_path, [8], bowed)
    anchors = anchors_of(bowed)
    anchors[125]["vref"] += 2e-3
    with pytest.raises(drift.BenchError, match="not one state"):
        drift.drift_table(tmp_path, anchors, [8])


def test_drift_table_refuses_short_mixed_or_missing_log(tmp_path):
    write_sweep_log(tmp_path, [0], bowed, skip=(125, 0))
    with pytest.raises(drift.BenchError, match="no point at 125 C"):
        drift.drift_table(tmp_path, {}, [0])
    write_sweep_log(tmp_path, [0], bowed, repeat=(30, 0))
    with pytest.raises(drift.BenchError, match="appears twice"):
        drift.drift_table(tmp_path, {}, [0])
    (tmp_path / "sweep.log").write_text("point 27 0\nvalue = 8.0e-01x\n")
    with pytest.raises(drift.BenchError, match="not a number"):
        drift.drift_table(tmp_path, {}, [0])
    (tmp_path / "sweep.log").write_text("point 27 0\nError: no such vector v(vref)\n")
    with pytest.raises(drift.BenchError, match="no readable value"):
        drift.drift_table(tmp_path, {}, [0])
    (tmp_path / "sweep.log").unlink()
    with pytest.raises(drift.BenchError, match="missing"):
        drift.drift_table(tmp_path, {}, [0])


# ANCHORS AND NODESETS OF THE DRIFT BENCH

def write_raw(path, names, rows):
    lines = ["Title: anchor", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names) + 1}",
             f"No. Points: {len(rows)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(names, 1)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(f" {k}\t{row[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


ANCHOR_NAMES = [("v(vref)", "voltage"), ("v(xdut.vreg)", "voltage"), ("i(vvddio)", "current"),
                ("v(vddio)", "voltage"), ("v(xdut.xmacro.xcore.xq1.x#base)", "voltage"),
                ("v(xdut.xmacro.xcore.xstring.bar3)", "voltage"), ("v(code3)", "voltage")]


def test_anchor_reads_last_point_of_node_voltages(tmp_path):
    write_raw(tmp_path / "a.raw", ANCHOR_NAMES, [[29e-6, 0.7, 1.7, -2e-5, 3.3, 0.1, 0.0, 1.8],
                                                 [30e-6, 0.8, 1.8, -3e-5, 3.3, 0.2, 1.8, 1.8]])
    nodes = drift.read_anchor(tmp_path / "a.raw")
    assert nodes == {"vref": 0.8, "xdut.vreg": 1.8, "xdut.xmacro.xcore.xstring.bar3": 1.8}


def test_anchor_refuses_cut_or_garbled_raw(tmp_path):
    write_raw(tmp_path / "a.raw", ANCHOR_NAMES, [[29e-6, 0.7, 1.7, -2e-5, 3.3, 0.1, 0.0, 1.8],
                                                 [30e-6, 0.8, 1.8, -3e-5, 3.3, 0.2, 1.8, 1.8]])
    text = (tmp_path / "a.raw").read_text()
    (tmp_path / "cut.raw").write_text("\n".join(text.splitlines()[:-2]) + "\n")
    with pytest.raises(drift.BenchError, match="cut"):
        drift.read_anchor(tmp_path / "cut.raw")
    (tmp_path / "garbled.raw").write_text(text.replace("1.800000000e+00\n", "1.8OO\n"))
    with pytest.raises(drift.BenchError, match="not a number"):
        drift.read_anchor(tmp_path / "garbled.raw")
    (tmp_path / "plain.raw").write_text("0 0.8\n")
    with pytest.raises(drift.BenchError, match="not an ascii raw file"):
        drift.read_anchor(tmp_path / "plain.raw")
    with pytest.raises(drift.BenchError, match="missing"):
        drift.read_anchor(tmp_path / "none.raw")


def nodeset_value(line, tguess):
    expression = re.fullmatch(r"\.nodeset v\(vref\)=\{(.*)\}", line)[1]
    return eval(expression, {"min": min, "max": max, "tguess": tguess})


def test_nodesets_run_through_every_anchor():
    anchors = {-40: {"vref": 0.79}, 27: {"vref": 0.80}, 125: {"vref": 0.83}}
    line = next(line for line in drift.nodeset_lines(anchors).splitlines() if line.startswith(".nodeset v(vref)"))
    assert nodeset_value(line, -40) == pytest.approx(0.79)
    assert nodeset_value(line, 27) == pytest.approx(0.80)
    assert nodeset_value(line, 125) == pytest.approx(0.83)
    assert nodeset_value(line, 76) == pytest.approx(0.815)
    assert nodeset_value(line, -6.5) == pytest.approx(0.795)


def test_string_has_initial_conditions_and_no_nodesets():
    anchors = {t: {"vref": 0.8, "xdut.xmacro.xcore.xstring.bar3": 1.8} for t in drift.ANCHORS}
    assert "xstring" not in drift.nodeset_lines(anchors)
    assert ".ic v(xdut.xmacro.xcore.xstring.bar3)=" in drift.initial_lines(anchors)


def initial_value(line, tguess):
    expression = re.fullmatch(r"\.ic v\(vref\)=\{(.*)\}", line)[1]
    python = re.sub(r"(\S+) \? (\S+) : ", r"\2 if \1 else ", expression.replace("tguess < ", "tguess<"))
    return eval(python, {"tguess": tguess})


def test_retry_starts_from_the_nearest_anchor():
    anchors = {-40: {"vref": 0.79}, 27: {"vref": 0.80}, 125: {"vref": 0.83}}
    line = next(line for line in drift.initial_lines(anchors).splitlines() if line.startswith(".ic v(vref)"))
    expected = {-40: 0.79, -10: 0.79, -5: 0.80, 27: 0.80, 75: 0.80, 80: 0.83, 115: 0.83, 125: 0.83}
    for tguess, value in expected.items():
        assert initial_value(line, tguess) == pytest.approx(value)


def test_retry_deck_runs_each_point_from_its_anchor(tmp_path, monkeypatch):
    monkeypatch.setattr(drift, "kit_cells", lambda run: tmp_path / "kit_cells.spice")
    anchors = {t: {"vref": 0.8, drift.VREG: 1.8} for t in drift.ANCHORS}
    run = {"header": tmp_path / "h", "netlist": tmp_path / "n", "dir": tmp_path, "vdd": 3.3, "vccd": 1.8}
    (tmp_path / "n").write_text("* cells\n")
    found = {(float(t), c): bowed(t, c) for t in drift.SWEEP_TEMPERATURES for c in (3, 8)}
    found[(115.0, 3)] = 1e-8
    points = drift.retry_points(found, [3, 8])
    assert points == [(75.0, 8), (115.0, 3)]
    deck = drift.retry_deck(run, anchors, points, "title")
    assert re.search(r"(?m)^alterparam tguess=75\nreset\noption temp=75\nalter vword dc=8\ndestroy all\ntran .* uic$", deck)
    assert re.search(r"(?m)^alterparam tguess=115\nreset\noption temp=115\nalter vword dc=3\ndestroy all\ntran .* uic$", deck)
    assert deck.count(" uic") == 2 and ".ic v(vref)=" in deck


def test_rail_check_refuses_a_starved_or_unreleased_rail():
    running = {-40: {"vref": 0.8, drift.VREG: 1.8, drift.ISENSE: 3.3}, 27: {"vref": 0.82, drift.VREG: 1.91, drift.ISENSE: 3.3}}
    drift.check_rail(running, 3.3)
    for vreg in (1.55, 2.05):
        with pytest.raises(drift.BenchError, match="at -40 C vreg is .* outside its running window"):
            drift.check_rail({**running, -40: {"vref": 0.8, drift.VREG: vreg, drift.ISENSE: 3.3}}, 3.3)
    with pytest.raises(drift.BenchError, match="at 27 C isense is 0.010 V, so the start-up never released"):
        drift.check_rail({**running, 27: {"vref": 0.8, drift.VREG: 1.66, drift.ISENSE: 0.01}}, 3.3)
    with pytest.raises(drift.BenchError, match="holds no"):
        drift.check_rail({27: {"vref": 0.8, drift.VREG: 1.8}}, 3.3)
