#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rom_readback import BITS, ReadbackError, expected_words  # noqa: E402

CELL = "trim_rom"
LINES = [f"bl{b}" for b in range(BITS)] + ["rbl"]
# the word lines and the nets of the read's timing path, whose wiring is reported too
NETS = [f"wl{w}" for w in range(8)] + ["en", "enb", "act", "actb", "pre", "r0", "r1", "trig", "done"]
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)", re.IGNORECASE)


class CouplingError(Exception):
    pass


def farads(text, where):
    found = VALUE.fullmatch(text)
    if not found:
        raise CouplingError(f"{where}: cannot read the value {text!r}")
    value = float(found[1]) * SCALE[found[2].lower()]
    if not value >= 0:
        raise CouplingError(f"{where}: a capacitance of {text} is negative")
    return value


def capacitors(text, where="the netlist"):
    """Each capacitor of the subcircuit trim_rom as its two nets and its value in fF."""
    found, inside, seen = [], False, False
    last = ""
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == CELL
            seen = seen or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("+") and last.startswith("c"):
            raise CouplingError(f"{where}:{number}: a capacitor continues on a second line")
        elif inside and head.startswith("c"):
            if len(words) != 4:
                raise CouplingError(f"{where}:{number}: cannot read {line.strip()!r} as a capacitor of two nets")
            if words[1] == words[2]:
                raise CouplingError(f"{where}:{number}: {words[0]} has both ends on {words[1]}")
            found.append((words[1], words[2], farads(words[3], f"{where}:{number}") * 1e15))
        last = head
    if not seen:
        raise CouplingError(f"{where}: no subcircuit {CELL}")
    return found


def sums(caps):
    """The wiring of each bit line and of each net of NETS, and the coupling of each pair of bit lines,
    in fF."""
    wiring = {net: 0.0 for net in LINES + NETS}
    pairs = {}
    for a, b, value in caps:
        for net in (a, b):
            if net in wiring:
                wiring[net] += value
        if a in LINES and b in LINES:
            key = tuple(sorted((a, b), key=LINES.index))
            pairs[key] = pairs.get(key, 0.0) + value
    missing = [net for net in LINES + NETS if wiring[net] == 0.0]
    if missing:
        raise CouplingError(f"no capacitor touches {', '.join(missing)}")
    return wiring, pairs


def coupling(pairs, a, b):
    return pairs.get(tuple(sorted((a, b), key=LINES.index)), 0.0)


def held_lines(pairs, words):
    """For each word, the line that reads 0 with the most coupling to the lines that fall, rbl among
    them, and that coupling in fF."""
    found = []
    for word in words:
        falling = [line for b, line in enumerate(LINES) if b == BITS or word >> b & 1]
        held = [line for line in LINES if line not in falling]
        if not held:
            raise CouplingError(f"word {word:#04x} holds no line at vdd")
        shares = [(sum(coupling(pairs, line, f) for f in falling), line) for line in held]
        most, line = max(shares, key=lambda share: share[0])
        found.append((word, line, most))
    return found


def report(wiring, pairs, held):
    rows = ["line  wiring_fF"]
    rows += [f"{line:5} {wiring[line]:.3f}" for line in LINES]
    rows.append("neighbours  coupling_fF")
    neighbours = list(zip(LINES, LINES[1:]))
    rows += [f"{a:4} {b:6} {coupling(pairs, a, b):.3f}" for a, b in neighbours]
    apart = [(value, key) for key, value in pairs.items() if key not in neighbours]
    if apart:
        value, (a, b) = max(apart)
        rows.append(f"greatest coupling of lines that are not neighbours: {value:.3f} fF ({a} {b})")
    else:
        rows.append("greatest coupling of lines that are not neighbours: none extracted")
    rows.append("net   wiring_fF")
    rows += [f"{net:5} {wiring[net]:.3f}" for net in NETS]
    rows.append("word  value  held  to_falling_fF")
    rows += [f"{w:<5} {word:#04x}   {line:5} {value:.3f}" for w, (word, line, value) in enumerate(held)]
    return "\n".join(rows) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="the coupling between the bit lines of an extracted trim_rom")
    parser.add_argument("netlist", help="the extracted netlist, as signoff extract writes it")
    parser.add_argument("--spec", default="spec.toml")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        wiring, pairs = sums(capacitors(text, args.netlist))
        held = held_lines(pairs, expected_words(args.spec))
    except (OSError, UnicodeDecodeError) as error:
        print(f"rom_coupling.py: FAIL {args.netlist}: cannot read it: {error}", file=sys.stderr)
        return 1
    except (CouplingError, ReadbackError) as error:
        print(f"rom_coupling.py: FAIL {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(wiring, pairs, held))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
