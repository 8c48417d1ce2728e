#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

USAGE = "usage: plot_core.py RUN OUT      plots margin and f_L against code from the signoff run folder RUN into OUT"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
LINE = re.compile(r"^(\w+) = (\S+)$")


class PlotError(Exception):
    pass


def per_code(log, name):
    """The values printed under `name` after each `code = N` line of a bench log, by code."""
    try:
        lines = Path(log).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{log}: cannot read it ({error})") from None
    found, code = {}, None
    for line in lines:
        match = LINE.match(line.strip())
        if not match:
            continue
        key, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{log}: {key} = {text} is not a number") from None
        if key == "code":
            code = int(value)
        elif key == name:
            if code is None:
                raise PlotError(f"{log}: {name} comes before any code")
            found[code] = value
    if sorted(found) != list(range(16)):
        raise PlotError(f"{log}: {name} is given for codes {sorted(found)}, not 0 to 15")
    return [found[k] for k in range(16)]


def main(args):
    if len(args) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    run, out = Path(args[0]), Path(args[1])
    try:
        margin = {(c, v): per_code(run / "spec" / "xo_ac" / f"{c}_vdd_{v}" / "post.log", "margin") for c in CORNERS for v in ("3.0", "3.6")}
        fl = {c: per_code(run / "spec" / "xo_trim" / c / "run.log", "fl_ppm") for c in CORNERS}
    except PlotError as error:
        print(f"plot fail: {error}", file=sys.stderr)
        return 1
    codes = list(range(16))

    figure, axes = plt.subplots(figsize=(7, 4.2))
    for (corner, vdd), values in margin.items():
        axes.plot(codes, values, marker="o", markersize=3, linestyle="-" if vdd == "3.0" else "--", label=f"{corner}, {vdd} V")
    axes.axhline(4, color="black", linewidth=1)
    axes.set_xlabel("trim code")
    axes.set_ylabel("margin, -Re{Zx} / R_EQ")
    axes.set_title("xo_core, xo_ac on the rc-extracted core (signoff run)", fontsize=10)
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "xo_core_margin.png", dpi=110)

    figure, axes = plt.subplots(figsize=(7, 4.2))
    for corner, values in fl.items():
        axes.plot(codes, values, marker="o", markersize=3, label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("f_L - fs (ppm)")
    axes.set_title("xo_core, f_L by eq. 3 from xo_trim on the rc-extracted core (signoff run)", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "xo_core_fl.png", dpi=110)
    print(f"wrote {out / 'xo_core_margin.png'} and {out / 'xo_core_fl.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
