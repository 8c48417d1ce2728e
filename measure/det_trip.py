#!/usr/bin/env python3
import re
import sys
from pathlib import Path

USAGE = """usage: det_trip.py sense RUN_SP CELLS OUT [CELL]   writes the copy of a run's deck with a 0 V source on each
                                                 finger of MN1 in CELL (xo_core, or xo_top extracted flat)"""

CELLS = ("xo_core", "xo_top")
FINGERS = 24
FINGER_W_UM = 10.0
FINGER_L_UM = 0.45
# the sum of the finger currents appears as a voltage across this resistor, 1 V for 100 uA
SUM_OHM = 1e4


class SenseError(Exception):
    pass


def piece(net, name):
    """Whether a net of the extracted netlist is the net `name` or one of its pieces."""
    return net == name or net.startswith(name + "__")


def size_um(words, key):
    for word in words:
        if word.startswith(key + "="):
            text = word[len(key) + 1:]
            scale = 1.0 if text.endswith("u") else None
            if scale is None:
                raise SenseError(f"cannot read {word!r} in micrometres")
            return float(text[:-1])
    raise SenseError(f"the device {words[0]} has no {key}")


def subckt(netlist, name):
    """The lines of one subcircuit, from its .subckt line to its .ends line."""
    lines = netlist.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise SenseError(f"the netlist holds {len(starts)} subcircuits {name}, not one")
    for end in range(starts[0] + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return lines, starts[0], end
    raise SenseError(f"the subcircuit {name} has no .ends")


def mn1_fingers(lines):
    """MN1's fingers as (line index, word index of the xo terminal): the hv NMOS devices whose gate is
    on xi, one diffusion on xo and the other on vss. The extraction orders drain and source freely."""
    found = []
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) < 6 or words[5] != "sg13_hv_nmos" or not piece(words[2], "xi"):
            continue
        sides = [piece(words[1], "xo"), piece(words[3], "xo")]
        grounds = [piece(words[1], "vss"), piece(words[3], "vss")]
        # in xo_top the detector's replica MR also has its gate on xi, but no diffusion on xo
        if not any(sides):
            continue
        if sides.count(True) != 1 or grounds.count(True) != 1:
            raise SenseError(f"the device {words[0]} has its gate on xi but not one diffusion on xo and one on vss")
        w, l = size_um(words, "w"), size_um(words, "l")
        if abs(w - FINGER_W_UM) > 1e-6 or abs(l - FINGER_L_UM) > 1e-6:
            raise SenseError(f"the device {words[0]} is {w} / {l} um, not a finger of MN1")
        found.append((k, 1 if sides[0] else 3))
    if len(found) != FINGERS:
        raise SenseError(f"the netlist holds {len(found)} fingers of MN1, not {FINGERS}")
    return found


def sensed_cells(netlist, cell="xo_core"):
    """The cells with a 0 V source between each finger of MN1 in `cell` and its xo piece, and the
    fingers' currents summed by current-controlled sources into the resistor on the inner net mn1_sum."""
    lines, start, end = subckt(netlist, cell)
    fingers = mn1_fingers(lines[start:end])
    added = [f"* every finger of MN1 fed from xo through its own 0 V source", f"rmn1_sum mn1_sum 0 {SUM_OHM:g}"]
    for n, (k, side) in enumerate(fingers):
        words = lines[start + k].split()
        added.append(f"vmn1_{n} {words[side]} mn1_{n} 0")
        added.append(f"fmn1_{n} 0 mn1_sum vmn1_{n} 1")
        words[side] = f"mn1_{n}"
        lines[start + k] = " ".join(words)
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def sensed_deck(deck, cells, cell="xo_core"):
    """The run's own deck without its control section, with the sensed cells in place of its include."""
    kept, control, included = [], False, 0
    for line in deck.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif control or word == ".end":
            continue
        elif word.startswith(".include") and word.split()[-1].strip("'\"").endswith("cells.spice"):
            kept.append(sensed_cells(cells, cell).rstrip("\n"))
            included += 1
        else:
            kept.append(line)
    if not kept or control:
        raise SenseError("the deck has no title or an unclosed control section")
    if included != 1:
        raise SenseError(f"the deck includes the cells {included} times, not once")
    return "\n".join(kept + [".end"]) + "\n"


def write_sensed(argv):
    if len(argv) not in (3, 4) or len(argv) == 4 and argv[3] not in CELLS:
        print(USAGE, file=sys.stderr)
        return 2
    cell = argv[3] if len(argv) == 4 else CELLS[0]
    try:
        text = sensed_deck(Path(argv[0]).read_text(), Path(argv[1]).read_text(), cell)
    except (OSError, UnicodeDecodeError, SenseError) as error:
        print(f"det_trip.py: {error}", file=sys.stderr)
        return 2
    Path(argv[2]).write_text(text)
    return 0


def main(argv):
    if len(argv) > 1 and argv[1] == "sense":
        return write_sensed(argv[2:])
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
