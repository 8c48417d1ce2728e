#!/usr/bin/env python3
import math
import os
import re
import sys
from array import array
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import growth_fit  # noqa: E402
import switch_loss  # noqa: E402

USAGE = """usage: drive.py [RUN_DIR]                      the figures of an xo_drive run, from its log, raw files and netlist
       drive.py saves RUN_SP CELLS OUT           writes the copy of a run's deck that saves every MOS terminal"""

RM_OHM = 50.0
CM_F = 5e-15
FS_HZ = 16e6
LM_H = 1 / ((2 * math.pi * FS_HZ) ** 2 * CM_F)
CYCLES = 100
# no figure past 1 % of drift of the in-phase resistance over the reading, or with the resistance more
# than 1 % of Rm off -Rm, where the amplitude held is not the steady one
MOST_DRIFT = 0.01
MOST_OFF_OHM = 0.01 * RM_OHM
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CHECK = re.compile(r"check code 15 switch_s (\S+) cycles (\S+)")
# the rate at which the envelope of the whole crystal moves when the resistance across it is 1 % of Rm
# off -Rm, the tolerance of the amplitude found
CHECK_BOUND_PER_S = MOST_OFF_OHM / (2 * LM_H)
DRIVE = re.compile(r"drive code (\S+) settled (\S+) steps (\S+) a_ma (\S+) fl_hz (\S+) first_cycle (\S+) cycles (\S+)")


class DriveError(Exception):
    pass


def number(text, where):
    if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
        raise DriveError(f"{where}: {text!r} is not a number")
    return float(text)


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DriveError(f"{path}: cannot read it: {error}") from error


def devices(netlist, cell="xo_core"):
    """The ports of the cell and each MOS device's name, drain, gate and source net."""
    ports, found, inside = None, [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                ports = words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 5 and words[5] in MOS:
            found.append((words[0], words[1], words[2], words[3]))
    if ports is None:
        raise DriveError(f"the netlist holds no subcircuit {cell}")
    if not found:
        raise DriveError(f"the netlist holds no MOS device in {cell}")
    return ports, found


def instance_nets(deck, instance="xdut"):
    """The nets of the deck that the instance's pins meet, in pin order, and the cell's name."""
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() == instance:
            return words[1:-1], words[-1]
    raise DriveError(f"the deck has no instance {instance}")


def vector_names(deck, netlist, instance="xdut"):
    """The deck's name for each net of the cell's devices: a port becomes the net it meets, and ground is 0."""
    nets, cell = instance_nets(deck, instance)
    ports, found = devices(netlist, cell)
    if len(ports) != len(nets):
        raise DriveError(f"{instance} meets {len(nets)} nets, and {cell} has {len(ports)} ports")
    outside = dict(zip(ports, nets))
    names = {}
    for _, *terminals in found:
        for net in terminals:
            names[net] = outside.get(net, f"{instance}.{net}")
    return names


def saved_deck(deck, netlist):
    """The run's own deck without its control section, saving every drain, gate and source net as well."""
    try:
        lines = switch_loss.circuit_lines(deck)
    except switch_loss.LossError as error:
        raise DriveError(str(error)) from error
    names = sorted({name for name in vector_names(deck, netlist).values() if name != "0"})
    saves = [".save " + " ".join(f"v({name})" for name in names[start:start + 8]) for start in range(0, len(names), 8)]
    return "\n".join(lines + ["* every drain, gate and source of the cell"] + saves + [".end"]) + "\n"


def read_raw(path):
    """The vectors of an ngspice binary raw file of real data, by lower-case name without v()."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise DriveError(f"{path}: cannot read it: {error.strerror}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise DriveError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    variables, listing = [], False
    for line in header:
        if listing:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                variables.append(words[1].lower())
                continue
            listing = False
        if line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise DriveError(f"{path}: holds {fields.get('Flags')!r} data, not real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise DriveError(f"{path}: no count of variables or points") from error
    if count != len(variables) or not variables or variables[0] != "time":
        raise DriveError(f"{path}: lists {len(variables)} variables for {count}, or none for time")
    values = array("d")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise DriveError(f"{path}: holds {len(body)} bytes for {points} points of {count} variables")
    values.frombytes(body)
    if sys.byteorder != "little":
        values.byteswap()
    vectors = {}
    for index, name in enumerate(variables):
        name = re.sub(r"^v\((.*)\)$", r"\1", name)
        vectors[name] = values[index::count]
    times = vectors["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise DriveError(f"{path}: time does not rise")
    return vectors


def window(times, start, stop):
    """The indices of the points inside (start, stop)."""
    first = next((k for k, time in enumerate(times) if time > start), None)
    last = next((k for k in range(len(times) - 1, -1, -1) if times[k] < stop), None)
    if first is None or last is None or first == 0 or last == len(times) - 1 or last < first:
        raise DriveError(f"the run does not cover {start:.6e} s to {stop:.6e} s")
    return range(first, last + 1)


def at(times, values, time, index):
    """values at time, on the segment that ends at index."""
    earlier, later = index - 1, index
    share = (time - times[earlier]) / (times[later] - times[earlier])
    return values[earlier] + share * (values[later] - values[earlier])


def cycle_integrals(times, difference, frequency, first, cycles):
    """The in-phase and quadrature integrals of a waveform over each whole cycle of the reading."""
    omega = 2 * math.pi * frequency
    period = 1 / frequency
    found = []
    for cycle in range(first, first + cycles):
        start, stop = cycle * period, (cycle + 1) * period
        inside = window(times, start, stop)
        points = [(start, at(times, difference, start, inside[0]))]
        points += [(times[k], difference[k]) for k in inside]
        points.append((stop, at(times, difference, stop, inside[-1] + 1)))
        cosine = sine = 0.0
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            cosine += 0.5 * (t1 - t0) * (v0 * math.cos(omega * t0) + v1 * math.cos(omega * t1))
            sine += 0.5 * (t1 - t0) * (v0 * math.sin(omega * t0) + v1 * math.sin(omega * t1))
        found.append((2 * cosine / period, -2 * sine / period))
    return found


def slope(values):
    """The least-squares slope of values against their index."""
    count = len(values)
    if count < 2:
        raise DriveError("fewer than two cycles to fit a drift")
    middle = (count - 1) / 2
    mean = sum(values) / count
    return sum((k - middle) * (value - mean) for k, value in enumerate(values)) / sum((k - middle) ** 2 for k in range(count))


def running_ppm(reactance_ohm, frequency):
    """The running frequency by eq. 3 with the capacitance that the quadrature part gives, in ppm of fs."""
    if not reactance_ohm < 0:
        raise DriveError(f"the reactance across the source is {reactance_ohm:.3f} ohm, not capacitive")
    capacitance = -1 / (2 * math.pi * frequency * reactance_ohm)
    return (math.sqrt(1 + CM_F / capacitance) - 1) * 1e6, capacitance


def device_voltages(vectors, names, found, indices):
    """The largest |Vgs|, |Vgd| or |Vds| of each device over the points, as (volts, which, device)."""
    def vector(net):
        name = names[net]
        if name == "0":
            return None
        if name.lower() not in vectors:
            raise DriveError(f"the run saved no vector for {name}")
        return vectors[name.lower()]

    worst = []
    for device, drain, gate, source in found:
        nodes = {"d": vector(drain), "g": vector(gate), "s": vector(source)}
        largest = (0.0, "")
        for first, second in (("g", "s"), ("g", "d"), ("d", "s")):
            one, other = nodes[first], nodes[second]
            for k in indices:
                value = abs((one[k] if one is not None else 0.0) - (other[k] if other is not None else 0.0))
                if value > largest[0]:
                    largest = (value, f"v{first}{second}")
        worst.append((largest[0], largest[1], device))
    return worst


def on_switches(found, code):
    """The bank switch fingers whose gate net is a code bit that is high at code, with the drain that meets the plate."""
    chosen = []
    for device, drain, gate, source in found:
        bit = re.fullmatch(r"code([0-3])(?:__\S*)?", gate)
        if not bit or not (code >> int(bit[1])) & 1:
            continue
        plates = [net for net in (drain, source) if re.match(r"xbank_x[io]_b[0-3]", net)]
        if len(plates) != 1:
            raise DriveError(f"the switch {device} has {len(plates)} terminals on a plate net, not one")
        chosen.append((device, plates[0], gate))
    return chosen


def read_log(path):
    """The deck's closing line for each code: whether the search settled, the amplitude, f_L and the reading."""
    runs = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line.startswith("drive "):
            continue
        where = f"{path}:{line_number}"
        found = DRIVE.fullmatch(line)
        if not found:
            raise DriveError(f"{where}: cannot read {line!r}")
        code, settled, steps, amplitude, frequency, first, cycles = (number(text, where) for text in found.groups())
        if code != int(code) or not 0 <= code < 16 or int(code) in runs:
            raise DriveError(f"{where}: {found[1]} is not a new code from 0 to 15")
        if cycles != CYCLES or not amplitude > 0 or not frequency > 0 or first != int(first) or first < 0:
            raise DriveError(f"{where}: the reading is not {CYCLES} cycles at a positive amplitude and frequency")
        runs[int(code)] = {"settled": settled == 1, "steps": int(steps), "amplitude_a": amplitude * 1e-3,
                           "frequency": frequency, "first": int(first)}
    if 0 not in runs or 15 not in runs:
        raise DriveError(f"{path}: no drive line for code 0 and code 15")
    return runs


def read_check(run_dir):
    """The envelope rate of the whole crystal after it takes over from the source, or None without a check."""
    run_dir = Path(run_dir)
    lines = [line.strip() for line in read_text(run_dir / "run.log").splitlines() if line.startswith("check ")]
    if not lines:
        return None
    found = CHECK.fullmatch(lines[-1])
    if len(lines) != 1 or not found:
        raise DriveError(f"{run_dir / 'run.log'}: cannot read the check line {lines[-1]!r}")
    start, cycles = (number(text, "the check line") for text in found.groups())
    try:
        times, values = growth_fit.read_waveform(run_dir / "check_arm.txt")
    except growth_fit.FitError as error:
        raise DriveError(str(error)) from error
    kept = [(time, value) for time, value in zip(times, values) if time > start]
    peaks = growth_fit.positive_peaks([time for time, _ in kept], [value for _, value in kept])
    if len(peaks) < cycles - 1:
        raise DriveError(f"check_arm.txt: {len(peaks)} peaks after the switch, fewer than {cycles - 1:.0f}")
    return growth_fit.slope(peaks)


def read_code(run_dir, code, run, names, found):
    """The figures of one code's reading."""
    vectors = read_raw(Path(run_dir) / f"drive_{code}.raw")
    for name in ("xi", "xo"):
        if name not in vectors:
            raise DriveError(f"drive_{code}.raw holds no vector {name}")
    times = vectors["time"]
    difference = array("d", (o - i for o, i in zip(vectors["xo"], vectors["xi"])))
    integrals = cycle_integrals(times, difference, run["frequency"], run["first"], CYCLES)
    amplitude = run["amplitude_a"]
    resistance = [inphase / amplitude for inphase, _ in integrals]
    reactance = sum(quadrature for _, quadrature in integrals) / len(integrals) / amplitude
    mean = sum(resistance) / len(resistance)
    drift = abs(slope(resistance) * CYCLES / mean)
    ppm, capacitance = running_ppm(reactance, run["frequency"])
    period = 1 / run["frequency"]
    indices = window(times, run["first"] * period, (run["first"] + CYCLES) * period)
    worst = device_voltages(vectors, names, found, indices)
    switches = {device for device, _, _ in on_switches(found, code)}
    return {
        "r_ohm": mean, "drift": drift, "x_ohm": reactance, "c_pf": capacitance * 1e12, "fl_ppm": ppm,
        "worst": max(worst), "switch": max((entry for entry in worst if entry[2] in switches and entry[1] == "vgd"),
                                           default=None),
        "xi": (min(vectors["xi"][k] for k in indices), max(vectors["xi"][k] for k in indices)),
        "xo": (min(vectors["xo"][k] for k in indices), max(vectors["xo"][k] for k in indices)),
    }


def report(run_dir):
    """The printed lines of a run and whether every code gave its figures."""
    run_dir = Path(run_dir)
    runs = read_log(run_dir / "run.log")
    deck = read_text(run_dir / "run.sp")
    netlist = read_text(run_dir / "cells.spice")
    names = vector_names(deck, netlist)
    nets, cell = instance_nets(deck)
    _, found = devices(netlist, cell)
    lines, complete, ppm = [], True, {}
    for code in sorted(runs):
        run = runs[code]
        figures = read_code(run_dir, code, run, names, found)
        amplitude_ma = run["amplitude_a"] * 1e3
        lines.append(f"code = {code}")
        lines.append(f"amplitude_ma = {amplitude_ma:.4f}")
        lines.append(f"r_inphase_ohm = {figures['r_ohm']:.3f}")
        lines.append(f"drift_pct = {100 * figures['drift']:.3f}")
        lines.append(f"search {'settled' if run['settled'] else 'stopped unsettled'} after {run['steps']} steps")
        lines.append(f"xi swings {figures['xi'][0]:.3f} to {figures['xi'][1]:.3f} V, xo {figures['xo'][0]:.3f} to {figures['xo'][1]:.3f} V")
        off = figures["r_ohm"] + RM_OHM
        if figures["drift"] > MOST_DRIFT or abs(off) > MOST_OFF_OHM:
            complete = False
            lines.append(f"xo_drive: code {code} gives no figure: the search settled {'yes' if run['settled'] else 'no'} "
                         f"after {run['steps']} steps, the in-phase resistance is {figures['r_ohm']:.3f} ohm against "
                         f"{-RM_OHM:.0f} and drifts {100 * figures['drift']:.2f} % over {CYCLES} cycles")
            continue
        volts, which, device = figures["worst"]
        lines.append(f"max_device_v = {volts:.4f}")
        lines.append(f"largest: |{which[0].upper()}{which[1:]}| of {device}")
        if figures["switch"] is not None:
            lines.append(f"switch_vgd_v = {figures['switch'][0]:.4f}")
        lines.append(f"power_uw = {RM_OHM * amplitude_ma ** 2 / 2:.2f}")
        lines.append(f"load_pf = {figures['c_pf']:.4f}")
        lines.append(f"fl_ppm = {figures['fl_ppm']:.3f}")
        ppm[code] = figures["fl_ppm"]
    if complete:
        lines.append(f"range_ppm = {ppm[0] - ppm[15]:.3f}")
    else:
        lines.append("xo_drive: no range_ppm, since a code gave no figure")
    rate = read_check(run_dir)
    if rate is not None:
        lines.append(f"check_rate_per_ms = {rate / 1e3:.5f}")
        lines.append(f"check_bound_per_ms = {CHECK_BOUND_PER_S / 1e3:.5f}")
        if abs(rate) > CHECK_BOUND_PER_S:
            complete = False
            lines.append("xo_drive: the whole crystal's envelope moves faster than 1 % of Rm off -Rm would move it")
    return lines, complete


def write_saved(argv):
    """saves RUN_SP CELLS OUT: writes the copy of the run's deck that the bench then sources."""
    if len(argv) != 3:
        print("usage: drive.py saves RUN_SP CELLS OUT", file=sys.stderr)
        return 2
    try:
        text = saved_deck(read_text(argv[0]), read_text(argv[1]))
    except DriveError as error:
        print(f"drive.py: {error}", file=sys.stderr)
        return 2
    Path(argv[2]).write_text(text)
    return 0


def main(argv):
    if len(argv) > 1 and argv[1] == "saves":
        return write_saved(argv[2:])
    if len(argv) > 2:
        print(USAGE, file=sys.stderr)
        return 2
    run_dir = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines, complete = report(run_dir)
    except DriveError as error:
        print(f"drive.py: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
