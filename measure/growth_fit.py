#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

WAVEFORM = "arm_current.txt"
EARLY_CYCLES = 20
# 1 uV of seed to 1 V of swing
STARTUP_GAIN = 1e6
# xo_core draws about 160 uA, so an operating point past 10 mA is a solution that the circuit can't
# reach, the bound of xo_ac's guard
MOST_UA = 10000.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PROBE = re.compile(r"probe code 15 negres_ohm (\S+) cl_pf (\S+) r_eq_ohm (\S+) margin (\S+) idd_ua (\S+) "
                   r"exact_per_s (\S+) small_margin_per_s (\S+)")
PROBE_NAMES = ("negres_ohm", "cl_pf", "r_eq_ohm", "margin", "idd_ua", "exact_per_s", "small_margin_per_s")
RUN = re.compile(r"run cycles (\S+) steps (\S+)")


class FitError(Exception):
    pass


def number(text, where):
    if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
        raise FitError(f"{where}: {text!r} is not a number")
    return float(text)


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: cannot read it: {error}") from error


def read_log(path):
    """The deck's probe line and the cycle count of its transient."""
    probe = cycles = None
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        where = f"{path}:{line_number}"
        for start, pattern in (("probe ", PROBE), ("run ", RUN)):
            if not line.startswith(start):
                continue
            found = pattern.fullmatch(line)
            if not found:
                raise FitError(f"{where}: cannot read {line!r}")
            values = [number(text, where) for text in found.groups()]
            if start == "probe ":
                if probe is not None:
                    raise FitError(f"{where}: a second probe line")
                probe = dict(zip(PROBE_NAMES, values))
                probe["negres_text"] = found[1]
            else:
                if cycles is not None:
                    raise FitError(f"{where}: a second run line")
                if values[0] != int(values[0]) or values[0] < 1:
                    raise FitError(f"{where}: {found[1]} is not a count of cycles")
                cycles = int(values[0])
    if probe is None:
        raise FitError(f"{path}: no probe line, so the deck predicted no rate")
    if cycles is None:
        raise FitError(f"{path}: no run line, so the transient did not finish")
    if not 0 < probe["idd_ua"] <= MOST_UA:
        raise FitError(f"{path}: the operating point drew {probe['idd_ua']:g} uA from vdd, no current or over "
                       f"{MOST_UA:g} uA, so the core has no rate there")
    return probe, cycles


def read_waveform(path):
    """Time and arm current from the deck's wrdata file, two numbers a line with time rising."""
    times, values = [], []
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        where = f"{path}:{line_number}"
        words = line.split()
        if len(words) != 2:
            raise FitError(f"{where}: cannot read {line.strip()!r}")
        time, value = (number(word, where) for word in words)
        if times and time <= times[-1]:
            raise FitError(f"{where}: time {time:g} does not follow {times[-1]:g}")
        times.append(time)
        values.append(value)
    if len(times) < 3:
        raise FitError(f"{path}: holds {len(times)} samples")
    return times, values


def vertex(times, values, k):
    """Time and value at the top of the parabola through samples k - 1, k and k + 1."""
    before, after = times[k - 1] - times[k], times[k + 1] - times[k]
    rise_before, rise_after = (values[k - 1] - values[k]) / before, (values[k + 1] - values[k]) / after
    curvature = (rise_before - rise_after) / (before - after)
    slope = rise_before - curvature * before
    if curvature >= 0:
        return times[k], values[k]
    offset = -slope / (2 * curvature)
    return times[k] + offset, values[k] - slope * slope / (4 * curvature)


def positive_peaks(times, values):
    """The top of every positive lobe that ends inside the record, in time order."""
    peaks = []
    start = 0
    while start < len(values):
        if values[start] <= 0:
            start += 1
            continue
        end = start
        while end < len(values) and values[end] > 0:
            end += 1
        if end == len(values):
            break
        k = max(range(start, end), key=values.__getitem__)
        if 0 < k:
            peaks.append(vertex(times, values, k))
        start = end
    return peaks


def slope(peaks):
    """The least-squares slope of ln(peak) against time, per second."""
    count = len(peaks)
    mean_time = sum(time for time, _ in peaks) / count
    mean_log = sum(math.log(value) for _, value in peaks) / count
    spread = sum((time - mean_time) ** 2 for time, _ in peaks)
    return sum((time - mean_time) * (math.log(value) - mean_log) for time, value in peaks) / spread


def fit(folder):
    folder = Path(folder)
    probe, cycles = read_log(folder / "run.log")
    waveform = folder / WAVEFORM
    times, values = read_waveform(waveform)
    peaks = positive_peaks(times, values)
    if len(peaks) < cycles:
        raise FitError(f"{waveform}: {len(peaks)} cycles, fewer than the deck's {cycles}")
    if len(peaks) < EARLY_CYCLES:
        raise FitError(f"{waveform}: {len(peaks)} cycles, fewer than the {EARLY_CYCLES} of the early fit")
    rate = slope(peaks[:cycles])
    early = slope(peaks[:EARLY_CYCLES])
    for words, value in (("", rate), (f" over the first {EARLY_CYCLES} cycles", early)):
        if not value > 0:
            raise FitError(f"{waveform}: the peaks fall{words} ({value / 1e3:.5g} per ms), so the core does not start")
    return {
        "growth_per_ms": rate / 1e3,
        "growth20_per_ms": early / 1e3,
        "exact_per_ms": probe["exact_per_s"] / 1e3,
        "small_margin_per_ms": probe["small_margin_per_s"] / 1e3,
        "startup_ms": math.log(STARTUP_GAIN) / (rate / 1e3),
        "negres_ohm": probe["negres_text"],
        "cycles": cycles,
    }


def main(argv):
    parser = argparse.ArgumentParser(description="xo_growth's rate from the peaks of the motional current")
    parser.add_argument("--folder", help="the run's folder, by default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = fit(folder)
    except FitError as error:
        print(f"growth_fit.py: FAIL {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value if isinstance(value, str) else format(value, '.6g')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
