import importlib.util
import math
import subprocess
import sys
from array import array

import pytest

from benchrun import ROOT

spec = importlib.util.spec_from_file_location("drive", ROOT / "measure" / "drive.py")
drive = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drive)

FREQUENCY = 16.0036e6
POINTS = 100
FIRST = 30

NETLIST = """* a small stand-in for the extracted xo_core
.subckt xo_core vdd vss en code0 code1 code2 code3 xi xo ibias
X0 xo__p1 xi__p2 vss vss sg13_hv_nmos w=10u l=0.45u
X1 xo__p1 xi__p2 vdd vdd sg13_hv_pmos w=10u l=0.45u
X2 xbank_xi_b3__p4 code3__p5 vss__p6 vss sg13_hv_nmos w=6u l=0.45u
R0 xo xo__p1 1
.ends
"""

DECK = """xo_drive case
xdut vdd 0 en c0 c1 c2 c3 xi xo ibias xo_core
.save v(xi)
.control
tran 1n 1u
.endc
.end
"""


def write_raw(path, columns):
    """An ngspice binary raw file of real data with the columns given by name, time first."""
    names = list(columns)
    count, points = len(names), len(columns["time"])
    header = ["Title: case", "Date: case", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    values = array("d", (columns[name][point] for point in range(points) for name in names))
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())


def waveforms(amplitude, resistance, reactance, cycles=FIRST + 100, drift_ohm=0.0, swings=None):
    """Node voltages for a current of amplitude in cosine phase through R + jX, R moving by drift_ohm
    over the 100 cycles of the reading, and the device nets at fixed swings."""
    omega, period = 2 * math.pi * FREQUENCY, 1 / FREQUENCY
    times = [k * period / POINTS for k in range(cycles * POINTS + 1)]
    xi, xo = [], []
    for time in times:
        cycle = time / period
        now = resistance + drift_ohm * min(max((cycle - FIRST) / 100, 0), 1)
        difference = amplitude * (now * math.cos(omega * time) - reactance * math.sin(omega * time))
        xi.append(0.6 - difference / 2)
        xo.append(0.6 + difference / 2)
    swings = swings or {}
    columns = {"time": times, "v(xi)": xi, "v(xo)": xo, "v(vdd)": [3.6] * len(times)}
    for name, (low, high) in {"xdut.xo__p1": (0.0, 3.0), "xdut.xi__p2": (-0.2, 1.5), "xdut.xbank_xi_b3__p4": (-0.03, 0.0),
                              "xdut.code3__p5": (3.6, 3.6), "xdut.vss__p6": (-0.01, 0.0), **swings}.items():
        columns[f"v({name})"] = [low + (high - low) * (0.5 + 0.5 * math.cos(omega * time)) for time in times]
    return columns


def make_run(tmp_path, codes=None, lines=None):
    codes = codes or {0: dict(amplitude=1.9e-3, resistance=-50.0, reactance=-1100.0),
                      15: dict(amplitude=1.95e-3, resistance=-50.0, reactance=-844.0)}
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(NETLIST)
    log = ["Circuit: xo_drive case"]
    for code, shape in codes.items():
        columns = waveforms(**shape)
        write_raw(tmp_path / f"drive_{code}.raw", columns)
        log.append(f"drive code {code} settled 1 steps 6 a_ma {shape['amplitude'] * 1e3} fl_hz {FREQUENCY} "
                   f"first_cycle {FIRST} cycles 100")
    (tmp_path / "run.log").write_text("\n".join(lines if lines is not None else log) + "\n")
    return tmp_path


def figures(lines):
    found = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def test_a_steady_run_gives_its_figures(tmp_path):
    lines, complete = drive.report(make_run(tmp_path))
    found = figures(lines)
    assert complete
    assert found["code"] == [0, 15]
    assert found["r_inphase_ohm"] == pytest.approx([-50.0, -50.0], abs=1e-3)
    assert found["drift_pct"] == pytest.approx([0.0, 0.0], abs=1e-3)
    assert found["power_uw"] == pytest.approx([50 * 1.9e-3 ** 2 / 2 * 1e6, 50 * 1.95e-3 ** 2 / 2 * 1e6], rel=1e-3)
    assert found["max_device_v"] == pytest.approx([3.8, 3.8], abs=1e-3)
    assert found["switch_vgd_v"] == pytest.approx([3.63], abs=1e-3)


def test_the_running_frequency_is_eq3_with_the_quadrature_capacitance(tmp_path):
    found = figures(drive.report(make_run(tmp_path))[0])
    omega = 2 * math.pi * FREQUENCY
    expected = [(math.sqrt(1 + 5e-15 * omega * reactance) - 1) * 1e6 for reactance in (1100.0, 844.0)]
    assert found["load_pf"] == pytest.approx([1e12 / (omega * 1100.0), 1e12 / (omega * 844.0)], rel=1e-4)
    assert found["fl_ppm"] == pytest.approx(expected, rel=1e-4)
    assert found["range_ppm"] == pytest.approx([expected[0] - expected[1]], rel=1e-4)


@pytest.mark.parametrize("drift_ohm, complete", [(0.49, True), (0.51, False), (-0.51, False)])
def test_the_drift_limit_is_1_percent(tmp_path, drift_ohm, complete):
    codes = {0: dict(amplitude=1.9e-3, resistance=-50.0 - drift_ohm / 2, reactance=-1100.0, drift_ohm=drift_ohm),
             15: dict(amplitude=1.95e-3, resistance=-50.0, reactance=-844.0)}
    lines, done = drive.report(make_run(tmp_path, codes))
    assert done is complete
    assert ("max_device_v = " in "\n".join(lines)) or not complete
    if not complete:
        assert any("code 0 gives no figure" in line for line in lines)
        assert not any(line.startswith("range_ppm") for line in lines)


@pytest.mark.parametrize("resistance, complete", [(-50.49, True), (-49.51, True), (-50.51, False), (-49.49, False)])
def test_the_resistance_must_be_within_1_percent_of_minus_rm(tmp_path, resistance, complete):
    codes = {0: dict(amplitude=1.9e-3, resistance=-50.0, reactance=-1100.0),
             15: dict(amplitude=1.95e-3, resistance=resistance, reactance=-844.0)}
    assert drive.report(make_run(tmp_path, codes))[1] is complete


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_largest_device_voltage_is_found_in_either_order(order):
    pair = [("XA", "da", "ga", "sa"), ("XB", "db", "gb", "sb")]
    found = [pair[k] for k in order]
    names = {net: net for _, *nets in pair for net in nets}
    low, zero = array("d", [3.61, 0.0]), array("d", [0.0, 0.0])
    vectors = {"da": zero, "ga": low, "sa": zero, "db": zero, "gb": array("d", [0.0, 3.62]), "sb": zero}
    volts, which, device = max(drive.device_voltages(vectors, names, found, range(2)))
    assert (device, which) == ("XB", "vgs") and volts == pytest.approx(3.62)


def test_the_on_switch_follows_the_code_bits():
    _, found = drive.devices(NETLIST)
    assert [device for device, _, _ in drive.on_switches(found, 8)] == ["X2"]
    assert drive.on_switches(found, 7) == []


def test_ports_meet_the_deck_nets_and_ground_is_zero():
    names = drive.vector_names(DECK, NETLIST)
    assert names["vss"] == "0"
    assert names["vdd"] == "vdd"
    assert names["xo__p1"] == "xdut.xo__p1"


def test_the_saved_copy_keeps_the_circuit_and_saves_every_terminal():
    text = drive.saved_deck(DECK, NETLIST)
    assert ".control" not in text and text.rstrip().endswith(".end")
    assert "v(xdut.xi__p2)" in text and "v(vdd)" in text and "v(0)" not in text


@pytest.mark.parametrize("replace, words", [
    (("a_ma 1.9", "a_ma 1.9x"), "is not a number"),
    (("drive code 15", "drive code 0"), "is not a new code"),
    (("cycles 100", "cycles 99"), "is not 100 cycles"),
    (("drive code 0 settled 1", "drive code 0 settled"), "cannot read"),
])
def test_a_garbled_log_fails(tmp_path, replace, words):
    run = make_run(tmp_path)
    log = run / "run.log"
    log.write_text(log.read_text().replace(*replace, 1))
    with pytest.raises(drive.DriveError, match=words):
        drive.report(run)


def test_a_log_without_code_15_fails(tmp_path):
    run = make_run(tmp_path)
    log = run / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "code 15" not in line) + "\n")
    with pytest.raises(drive.DriveError, match="no drive line for code 0 and code 15"):
        drive.report(run)


def test_a_missing_or_cut_raw_file_fails(tmp_path):
    run = make_run(tmp_path)
    raw = run / "drive_15.raw"
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(drive.DriveError, match="bytes for"):
        drive.report(run)
    raw.unlink()
    with pytest.raises(drive.DriveError, match="cannot read it"):
        drive.report(run)


def test_a_reading_past_the_end_of_the_run_fails(tmp_path):
    run = make_run(tmp_path)
    log = run / "run.log"
    log.write_text(log.read_text().replace(f"first_cycle {FIRST}", f"first_cycle {FIRST + 5}"))
    with pytest.raises(drive.DriveError, match="does not cover"):
        drive.report(run)


def test_an_incomplete_run_exits_non_zero_from_the_command_line(tmp_path):
    codes = {0: dict(amplitude=1.9e-3, resistance=-48.0, reactance=-1100.0),
             15: dict(amplitude=1.95e-3, resistance=-50.0, reactance=-844.0)}
    run = make_run(tmp_path, codes)
    done = subprocess.run([sys.executable, ROOT / "measure" / "drive.py", run], capture_output=True, text=True)
    assert done.returncode == 1
    assert "code 0 gives no figure" in done.stdout
    done = subprocess.run([sys.executable, ROOT / "measure" / "drive.py", tmp_path / "nothing"], capture_output=True, text=True)
    assert done.returncode == 2


def run_figures(folder):
    """The figures of a signoff run's post.log of xo_drive by code, and its swing lines."""
    text = (folder / "post.log").read_text()
    codes, code = {}, None
    for line in text.splitlines():
        if line.startswith("code = "):
            code = int(float(line.split(" = ")[1]))
            codes[code] = {}
        elif " = " in line and code is not None:
            name, value = line.split(" = ")
            codes[code][name] = float(value)
        elif line.startswith("xi swings"):
            words = line.replace(",", "").split()
            codes[code]["swings"] = {"xi": (float(words[2]), float(words[4])), "xo": (float(words[7]), float(words[9]))}
    return codes


def test_the_drive_power_meets_a_hand_calculation_from_the_terminal_current_and_r_eq(signoff_run):
    found = run_figures(signoff_run / "spec" / "xo_drive" / "tt_vdd_3.6")[15]
    frequency = 16e6 * math.sqrt(1 + 5e-15 / (3e-12 + 8e-12))
    omega = 2 * math.pi * frequency
    amplitude = found["amplitude_ma"] * 1e-3
    impedance = complex(found["r_inphase_ohm"], -1 / (omega * found["load_pf"] * 1e-12))
    terminal = abs(amplitude * (1 - 1j * omega * 3e-12 * impedance))
    series_load = found["load_pf"] * 1e-12 - 3e-12
    r_eq = 50 * (1 + 3e-12 / series_load) ** 2
    assert found["power_uw"] == pytest.approx(r_eq * terminal ** 2 / 2 * 1e6, rel=0.01)


def test_the_inverter_nmos_sees_the_swing_of_xo(signoff_run):
    folder = signoff_run / "spec" / "xo_drive" / "tt_vdd_3.6"
    found = run_figures(folder)[15]
    deck, netlist = (folder / "run.sp").read_text(), (folder / "cells.spice").read_text()
    names = drive.vector_names(deck, netlist)
    _, devices = drive.devices(netlist)
    fingers = [device for device in devices if device[1].startswith("xo") and device[2].startswith("xi")
               and (device[3] == "vss" or device[3].startswith("vss__"))]
    assert fingers, "no device with its drain on xo, its gate on xi and its source on vss"
    vectors = drive.read_raw(folder / "drive_15.raw")
    times = vectors["time"]
    period = 1 / (16e6 * math.sqrt(1 + 5e-15 / (3e-12 + 8e-12)))
    first = min(k for k, time in enumerate(times) if time > times[-1] - 100 * period)
    drains = [max(abs(vectors[names[drain].lower()][k] - (0.0 if names[source] == "0" else vectors[names[source].lower()][k]))
                  for k in range(first, len(times))) for _, drain, _, source in fingers]
    assert max(drains) == pytest.approx(found["swings"]["xo"][1], abs=0.03)
    assert 3.6 <= found["switch_vgd_v"] < 3.7
    assert found["max_device_v"] >= max(max(drains), found["switch_vgd_v"])


def write_check(run, rate, cycles=200, line=None):
    period = 1 / FREQUENCY
    start = (FIRST + 100) * period
    step = period / 100 * 1.0007
    samples = []
    time = 0.0
    while time < start + (cycles + 0.5) * period:
        value = 1.9e-3 * math.exp(rate * max(time - start, 0)) * math.cos(2 * math.pi * FREQUENCY * time)
        samples.append(f"{time:.12e} {value:.12e}")
        time += step
    (run / "check_arm.txt").write_text("\n".join(samples) + "\n")
    with (run / "run.log").open("a") as log:
        log.write((line or f"check code 15 switch_s {start:.12e} cycles {cycles}") + "\n")


@pytest.mark.parametrize("rate, complete", [(0.0, True), (11.0, True), (-11.0, True), (14.5, False), (-14.5, False)])
def test_the_check_transient_must_hold_its_envelope_within_the_bound(tmp_path, rate, complete):
    run = make_run(tmp_path)
    write_check(run, rate)
    lines, done = drive.report(run)
    found = figures(lines)
    assert found["check_rate_per_ms"][0] == pytest.approx(rate / 1e3, abs=2e-4)
    assert found["check_bound_per_ms"][0] == pytest.approx(0.5 / (2 * 0.019789) / 1e3, rel=1e-3)
    assert done is complete


def test_a_garbled_or_short_check_fails(tmp_path):
    run = make_run(tmp_path)
    write_check(run, 0.0, line="check code 15 switch_s nan cycles 200")
    with pytest.raises(drive.DriveError, match="the check line: 'nan' is not a number"):
        drive.report(run)
    (tmp_path / "short").mkdir()
    run = make_run(tmp_path / "short")
    write_check(run, 0.0, cycles=50, line=f"check code 15 switch_s {(FIRST + 100) / FREQUENCY:.12e} cycles 200")
    with pytest.raises(drive.DriveError, match="fewer than 199"):
        drive.report(run)
    (run / "check_arm.txt").unlink()
    with pytest.raises(drive.DriveError, match="cannot read it"):
        drive.report(run)


def test_a_search_that_stopped_unsettled_is_judged_by_its_reading(tmp_path):
    run = make_run(tmp_path)
    log = run / "run.log"
    log.write_text(log.read_text().replace("drive code 0 settled 1 steps 6", "drive code 0 settled 0 steps 10"))
    lines, complete = drive.report(run)
    assert complete
    assert "search stopped unsettled after 10 steps" in lines
