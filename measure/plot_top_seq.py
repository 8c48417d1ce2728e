#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import top_seq  # noqa: E402

USAGE = "usage: plot_top_seq.py RUN OUT      plots a read of case a7 and case d from the top_seq run folder RUN into OUT"
LOGIC = ["en", "xtop.done", "xtop.en_core", "xtop.det", "ready", "trim_err", "code0", "code1", "code2", "code3"]
# the rise of en that starts each plotted case, counted from 1
RISES = {"a7": 8, "d": 12}
SUM_OHM = 1e4


class PlotError(Exception):
    pass


def waves(path):
    """The columns of the deck's wrdata file by vector name, with v( ) taken off."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot read it ({error})") from None
    if not lines:
        raise PlotError(f"{path}: the file is empty")
    names = [name.removeprefix("v(").removesuffix(")") for name in lines[0].split()]
    needed = ["time", "vdd", "xtop.mn1_sum", *LOGIC]
    missing = [name for name in needed if name not in names]
    if missing:
        raise PlotError(f"{path}: no column for {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise PlotError(f"{path}:{number}: {len(words)} values, not {len(names)}")
        try:
            for name, word in zip(names, words):
                columns[name].append(float(word))
        except ValueError:
            raise PlotError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    return columns


def rises(time, en, half):
    """The times at which en crosses half the supply upwards."""
    found = []
    for k in range(1, len(time)):
        if en[k - 1] < half <= en[k]:
            found.append(time[k - 1] + (half - en[k - 1]) * (time[k] - time[k - 1]) / (en[k] - en[k - 1]))
    return found


def window(columns, start, before, after, scale):
    """The columns from `before` to `after` seconds around `start`, with time from start times `scale`."""
    keep = [k for k, t in enumerate(columns["time"]) if start - before <= t <= start + after]
    cut = {name: [values[k] for k in keep] for name, values in columns.items()}
    cut["time"] = [(t - start) * scale for t in cut["time"]]
    return cut


def draw(axes_logic, axes_current, cut, top, title, unit, case):
    for offset, name in enumerate(reversed(LOGIC)):
        axes_logic.plot(cut["time"], [offset * 1.3 + v / top for v in cut[name]], linewidth=1)
    axes_logic.set_yticks([offset * 1.3 + 0.5 for offset in range(len(LOGIC))])
    axes_logic.set_yticklabels([name.removeprefix("xtop.") for name in reversed(LOGIC)], fontsize=7)
    axes_logic.set_title(title, fontsize=9)
    current = [v / SUM_OHM * 1e6 for v in cut["xtop.mn1_sum"]]
    axes_current.plot(cut["time"], current, color="black", linewidth=1)
    axes_current.set_xlabel(f"time from en rising ({unit})")
    axes_current.set_ylabel("MN1 (uA)")
    axes_current.grid(alpha=0.3)
    if case is None:
        return
    for axes in (axes_logic, axes_current):
        axes.axvline(case["times"]["t_ready_us"], color="tab:red", linewidth=0.8, linestyle="--")
    if "t_mn1_90_us" in case["times"]:
        axes_current.axvline(case["times"]["t_mn1_90_us"], color="tab:blue", linewidth=0.8, linestyle="--")
        axes_current.text(case["times"]["t_mn1_90_us"], 5, " MN1 at 90 %", fontsize=7, color="tab:blue")
    axes_current.text(case["times"]["t_ready_us"], 25, " ready", fontsize=7, color="tab:red")


def main(args):
    if len(args) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    run, out = Path(args[0]), Path(args[1])
    try:
        columns = waves(run / "top_seq_waves.txt")
        cases = top_seq.read_log(run / "run.log")
        top = columns["vdd"][0]
        starts = rises(columns["time"], columns["en"], top / 2)
        if len(starts) != max(RISES.values()):
            raise PlotError(f"{run}: en rises {len(starts)} times, not {max(RISES.values())}")
        for label in RISES:
            if "t_ready_us" not in cases.get(label, {"times": {}})["times"]:
                raise PlotError(f"{run}: case {label} has no ready time")
    except (PlotError, top_seq.SequenceError) as error:
        print(f"plot fail: {error}", file=sys.stderr)
        return 1

    a7, d = starts[RISES["a7"] - 1], starts[RISES["d"] - 1]
    last = cases["a7"]["times"]["t_ready_us"] * 1e-6
    figure, axes = plt.subplots(2, 3, figsize=(11, 6), height_ratios=[3, 1], sharex="col")
    draw(axes[0][0], axes[1][0], window(columns, a7, 5e-9, 40e-9, 1e9), top, "a7, word 7: read and load", "ns", None)
    draw(axes[0][1], axes[1][1], window(columns, a7, 0.5e-6, last + 2e-6, 1e6), top, "a7, word 7: detector and ready", "us",
         cases["a7"])
    draw(axes[0][2], axes[1][2], window(columns, d, 0.5e-6, 4e-6, 1e6), top, "d, word 1: ready against MN1", "us", cases["d"])
    figure.suptitle(f"xo_top, top_seq on the rc-extracted block, {run.name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "xo_top_sequence.png", dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
