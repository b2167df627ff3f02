import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# FILES

def run_path(name):
    """A file named in a post script, taken in the run folder when the name is relative."""
    path = Path(name)
    if path.is_absolute():
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"{name} is a relative name and SIGNOFF_DIR is not set")
    return Path(folder) / path


def read_wrdata(path, vectors=1, complex_values=False):
    """Scale and vectors of an ngspice wrdata file.

    ngspice writes no header and repeats the scale before every vector (scale, value for a real
    vector, scale, real, imaginary for a complex one). With wr_singlescale the scale comes once,
    and with wr_vecnames the first line holds the names; both are accepted.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if lines and not all(_is_number(word) for word in lines[0]):
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"{path} holds no samples")

    rows = []
    for number, words in enumerate(lines, 1):
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}: row {number} is not a row of numbers: {' '.join(words)[:80]}") from None
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise MeasureError(f"{path}: rows of {sorted(widths)} columns, so the file is cut or mixed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")

    per_vector = 3 if complex_values else 2
    width = table.shape[1]
    if width == vectors * per_vector:
        scales = table[:, ::per_vector]
        parts = [table[:, k * per_vector + 1:(k + 1) * per_vector] for k in range(vectors)]
    elif width == 1 + vectors * (per_vector - 1):
        scales = table[:, :1]
        parts = [table[:, 1 + k * (per_vector - 1):1 + (k + 1) * (per_vector - 1)] for k in range(vectors)]
    else:
        kind = "complex" if complex_values else "real"
        raise MeasureError(f"{path} has {width} columns, which is not what wrdata writes for {vectors} {kind} vector(s)")
    scale = scales[:, 0]
    if not np.allclose(scales, scale[:, None], rtol=1e-9, atol=0):
        raise MeasureError(f"{path}: the scale columns disagree, so the vectors come from different runs")

    if complex_values:
        values = np.stack([part[:, 0] + 1j * part[:, 1] for part in parts], axis=1)
    else:
        values = np.stack([part[:, 0] for part in parts], axis=1)
    return scale, values


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# SETTLING

def time_average(time, signal, start, end):
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    levels = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)]])
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2 / (end - start))


def settle(path, edge, band=1e-3, end=None):
    """Settling time in us from the edge to the last instant the signal is outside its final value +- band,
    and that final value in volts.

    With end, the record is the part of the file from the edge up to end, so that one transient can
    hold several enable edges.
    """
    time, values = read_wrdata(path)
    signal = values[:, 0]
    if end is not None:
        if not end > edge:
            raise MeasureError(f"the record's end {end:g} s is not after its edge {edge:g} s")
        if end > time[-1] * (1 + 1e-9):
            raise MeasureError(f"{path}: the record ends at {time[-1]:g} s, before the window's end at {end:g} s")
        inside = (time >= edge) & (time < end)
        time, signal = time[inside], signal[inside]
    # wrdata prints 9 digits unless numdgt is raised, so neighbouring time points can print alike.
    if len(time) < 3 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError(f"{path}: the time scale does not rise through three samples or more")
    if band <= 0:
        raise MeasureError(f"the band must be positive, not {band}")
    start, end = time[0], time[-1]
    if not start <= edge < end:
        raise MeasureError(f"{path}: no samples after the edge at {edge:g} s (the record runs from {start:g} to {end:g} s)")

    span = end - start
    final = time_average(time, signal, end - 0.02 * span, end)
    tail = time >= end - 0.1 * span
    worst = float(np.max(np.abs(signal[tail] - final)))
    if worst > band:
        raise MeasureError(f"{path}: not settled, the last 10 % of the record strays {worst * 1e3:.3g} mV from its final "
                           f"value {final:.6g} V against a band of {band * 1e3:.3g} mV")

    outside = np.flatnonzero((time >= edge) & (np.abs(signal - final) > band))
    if len(outside) == 0:
        raise MeasureError(f"{path}: the signal never leaves {final:.6g} V +- {band * 1e3:.3g} mV after the edge, "
                           "so the edge did not reach it")
    k = outside[-1]
    level = final + band * np.sign(signal[k] - final)
    fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
    return float((time[k] + fraction * (time[k + 1] - time[k]) - edge) * 1e6), final


def settle_us(path, edge, band=1e-3, end=None):
    return settle(path, edge, band, end)[0]


def read_windows(path):
    """(edge, end) pairs in seconds from lines "window EDGE END", in time order and apart."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the deck wrote no windows")
    windows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 3 or words[0] != "window":
                raise ValueError
            edge, end = float(words[1]), float(words[2])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {line.strip()[:80]!r} is not a line 'window EDGE END'") from None
        if not (np.isfinite(edge) and np.isfinite(end) and 0 <= edge < end):
            raise MeasureError(f"{path}, line {number}: the window from {edge:g} to {end:g} s is empty or negative")
        if windows and edge < windows[-1][1]:
            raise MeasureError(f"{path}, line {number}: the window at {edge:g} s starts before the last one ends")
        windows.append((edge, end))
    if not windows:
        raise MeasureError(f"{path} holds no windows")
    return windows


def check_finals(windows, finals, tolerance):
    """Every window's final value within tolerance of the final value of the earliest edge."""
    first = min(range(len(windows)), key=lambda k: windows[k][0])
    for (edge, _), final in zip(windows, finals):
        if abs(final - finals[first]) > tolerance:
            raise MeasureError(f"the record from {edge:g} s settles at {final:.6f} V, {abs(final - finals[first]) * 1e3:.3g} mV "
                               f"from the first wake's {finals[first]:.6f} V (tolerance {tolerance * 1e3:.3g} mV)")


# LOOP GAIN

def loop_gain(voltage_path, current_path):
    """Frequency and loop gain T by Middlebrook's double injection at a series probe source.

    Voltage run: probe acmag 1, Tv = -v(a)/v(b). Current run: 1 A from ground into a, and
    i(vprobe) the part that flows on from a to b, Ti = 1/i - 1. Then
    T = (Tv Ti - 1)/(Tv + Ti + 2), that is 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti).
    """
    frequency, voltages = read_wrdata(voltage_path, 2, complex_values=True)
    current_frequency, currents = read_wrdata(current_path, 1, complex_values=True)
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency, rtol=1e-9, atol=0):
        raise MeasureError(f"{voltage_path} and {current_path} are not on one frequency grid")
    if len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{voltage_path}: the frequencies do not rise from above 0 Hz")

    node_a, node_b = voltages[:, 0], voltages[:, 1]
    current = currents[:, 0]
    if np.any(node_b == 0) or np.any(current == 0):
        raise MeasureError(f"v(b) or i(vprobe) is exactly zero, so the probe is not in the loop")
    tv = -node_a / node_b
    ti = 1 / current - 1
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 is zero, so the two injections do not describe one loop")
    return frequency, (tv * ti - 1) / denominator


def phase_margin(frequency, gain):
    """180 + phase of T where |T| crosses 1, the worst over every crossing; phase unwrapped from low frequency."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, not above 1, so there is no loop gain "
                           "or the probe is the wrong way round")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 120:
        raise MeasureError(f"the phase of T is {phase[0]:.0f} deg at {frequency[0]:.3g} Hz, so the loop is positive feedback")
    if np.all(magnitude >= 1):
        raise MeasureError(f"|T| never falls below 1 up to {frequency[-1]:.3g} Hz")

    level = np.log(magnitude)
    log_frequency = np.log(frequency)
    margins = []
    for k in np.flatnonzero((level[:-1] >= 0) != (level[1:] >= 0)):
        fraction = level[k] / (level[k] - level[k + 1])
        crossing = log_frequency[k] + fraction * (log_frequency[k + 1] - log_frequency[k])
        margins.append((180 + phase[k] + fraction * (phase[k + 1] - phase[k]), float(np.exp(crossing))))
    return min(margins)


def margin_deg(prefix):
    frequency, gain = loop_gain(f"{prefix}_voltage.txt", f"{prefix}_current.txt")
    return phase_margin(frequency, gain)[0]


# DRIFT

def box_drift_ppm(temperatures, values, reference):
    """Box-method drift in ppm/C against the value at 27 C."""
    temperatures = np.asarray(temperatures, dtype=float)
    values = np.asarray(values, dtype=float)
    if temperatures.ndim != 1 or temperatures.shape != values.shape or len(values) < 2:
        raise ValueError("temperatures and values must be two lists of one length, two points or more")
    if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(values)) and np.isfinite(reference)):
        raise ValueError("a temperature, value or the reference is not finite")
    if reference <= 0:
        raise ValueError(f"the reference must be positive, not {reference}")
    span = temperatures.max() - temperatures.min()
    if span <= 0:
        raise ValueError("the temperatures cover no range")
    return float((values.max() - values.min()) / (reference * span) * 1e6)


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m arlumo.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    settling = commands.add_parser("settle", help="settling time of a transient written by wrdata")
    settling.add_argument("file")
    settling.add_argument("--edge", type=float, action="append", default=[], help="edge time in seconds, the record running on to its end")
    settling.add_argument("--window", type=float, nargs=2, action="append", default=[], metavar=("EDGE", "END"),
                          help="edge time and end of its record in seconds; one figure is printed for each window")
    settling.add_argument("--window-file", help="file of lines 'window EDGE END' written by the deck, one figure a line")
    settling.add_argument("--agree", type=float, help="largest distance in volts of any final value from the first wake's")
    settling.add_argument("--band", type=float, default=1e-3, help="half width of the band in volts")
    settling.add_argument("--name", default="settle_us")
    margin = commands.add_parser("margin", help="phase margin from PREFIX_voltage.txt and PREFIX_current.txt, one figure a prefix")
    margin.add_argument("prefix", nargs="+")
    margin.add_argument("--name", default="pm_deg")
    options = parser.parse_args(arguments)

    try:
        if not re.fullmatch(r"[A-Za-z_]\w*", options.name):
            raise MeasureError(f"{options.name!r} cannot be a figure's name")
        if options.command == "settle":
            windows = [(edge, None) for edge in options.edge] + [tuple(window) for window in options.window]
            if options.window_file:
                windows += read_windows(run_path(options.window_file))
            if not windows:
                raise MeasureError("settle needs an --edge, a --window or a --window-file")
            results = [settle(run_path(options.file), edge, options.band, end) for edge, end in windows]
            if options.agree is not None:
                if not options.agree > 0:
                    raise MeasureError(f"the tolerance of --agree must be positive, not {options.agree}")
                check_finals(windows, [final for _, final in results], options.agree)
            values = [microseconds for microseconds, _ in results]
        else:
            values = [margin_deg(run_path(prefix)) for prefix in options.prefix]
    except MeasureError as error:
        print(f"arlumo.measure: {error}", file=sys.stderr)
        return 1
    for value in values:
        print(f"{options.name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
