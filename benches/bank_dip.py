"""Writes the ngspice scripts of the bank_dip bench from the netlist that it simulates.

The plate nets of an extracted cl_bank come in many pieces (b3, b3__a_40_10220t6, ...), and the deepest
excursion can be on any of them, so every piece is saved and reduced by name.
"""
import re
import sys
from pathlib import Path

BITS = 4
COPIES = ("xon", "xoff")
# test current into the plate of group k, 100 uA times its units, for about 25 mV on every switch
TEST_AMPS = 100e-6


class BadNetlist(Exception):
    pass


def plate_nodes(text):
    """The nodes of each plate net inside the subcircuit cl_bank, the net's own name first."""
    body = re.search(r"(?ims)^\.subckt\s+cl_bank\s(.*?)^\.ends\b", text)
    if not body:
        raise BadNetlist("no subcircuit cl_bank")
    lines = [line for line in body[1].splitlines()[1:] if line.strip() and line[0] not in "*+."]
    found = {}
    for k in range(BITS):
        names = set()
        for line in lines:
            names.update(re.findall(rf"(?<!\S)(b{k}(?:__\S+)?)(?!\S)", line))
        if f"b{k}" not in names:
            raise BadNetlist(f"the plate net b{k} is not in cl_bank")
        found[k] = [f"b{k}"] + sorted(names - {f"b{k}"})
    return found


def least(name, vectors):
    lines = [f"let {name} = vecmin({vectors[0]})"]
    for vector in vectors[1:]:
        lines += [f"let m = vecmin({vector})", f"if m < {name}", f"let {name} = m", "end"]
    return lines


def most(name, vectors):
    lines = [f"let {name} = vecmax({vectors[0]})"]
    for vector in vectors[1:]:
        lines += [f"let m = vecmax({vector})", f"if m > {name}", f"let {name} = m", "end"]
    return lines


def scripts(nodes):
    saved = ["v(vdd)", "vton#branch", "vtoff#branch", "vsupon#branch", "vsupoff#branch"]
    saved += [f"v({copy}.{node})" for copy in COPIES for k in range(BITS) for node in nodes[k]]
    save = ["*ng_script", *(f"save {vector}" for vector in saved)]

    # each plate one node: the test current meets the switch's drain and nothing else
    single = all(len(nodes[k]) == 1 for k in range(BITS))
    ron = ["*ng_script"]
    if single:
        ron += ["op"]
        for k in range(BITS):
            ron += [f"let rest{k} = v(xon.b{k})", f'set rest{k} = "$&rest{k}"']
        for k in range(BITS):
            ron += [f"alter ir{k} dc = {TEST_AMPS * (1 << k):g}"]
        ron += ["op"]
        for k in range(BITS):
            amps = TEST_AMPS * (1 << k)
            ron += [f"let ron{k}_ohm = (v(xon.b{k}) - $rest{k}) / {amps:g}", f'echo "ron{k}_ohm = $&ron{k}_ohm"']
        ron += [f"alter ir{k} dc = 0" for k in range(BITS)]

    reduce = ["*ng_script"]
    for k in range(BITS):
        reduce += least(f"on{k}", [f"v(xon.{node})" for node in nodes[k]])
        reduce += [f"let dip{k}_mv = -1000 * on{k}", f'echo "dip{k}_mv = $&dip{k}_mv"']
    reduce += [f"let dip_mv = dip0_mv"]
    for k in range(1, BITS):
        reduce += [f"if dip{k}_mv > dip_mv", f"let dip_mv = dip{k}_mv", "end"]
    reduce += ["let vgd_max = vecmax(v(vdd)) + dip_mv / 1000", 'echo "dip_mv = $&dip_mv"', 'echo "vgd_max = $&vgd_max"']
    off = [f"v(xoff.{node})" for k in range(BITS) for node in nodes[k]]
    reduce += least("off_lo_v", off) + most("off_hi_v", off)
    reduce += ['echo "off_lo_v = $&off_lo_v"', 'echo "off_hi_v = $&off_hi_v"']
    return {"bank_dip_save.ngs": save, "bank_dip_ron.ngs": ron, "bank_dip_reduce.ngs": reduce}


def main(argv):
    if len(argv) != 2:
        print("usage: bank_dip.py NETLIST", file=sys.stderr)
        return 2
    path = Path(argv[1])
    # a failed run must not leave the scripts of an earlier one behind
    for name in ("bank_dip_save.ngs", "bank_dip_ron.ngs", "bank_dip_reduce.ngs"):
        (path.parent / name).unlink(missing_ok=True)
    try:
        nodes = plate_nodes(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        print(f"bank_dip.py: cannot read {path}: {error}", file=sys.stderr)
        return 1
    except BadNetlist as error:
        print(f"bank_dip.py: {path}: {error}", file=sys.stderr)
        return 1
    for name, lines in scripts(nodes).items():
        (path.parent / name).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
