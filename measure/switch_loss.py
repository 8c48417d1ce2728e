#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eq10  # noqa: E402

USAGE = """usage: switch_loss.py RUN_LOG TRIM_LOG             compares the run.log of xo_ac_shorted at ss_hot, 3.0 V with the budget,
                                                  its C1 and C2 from the run.log of xo_trim at the same point
       switch_loss.py shorted RUN_SP CELLS OUT    writes the copy of a run's deck with every switch shorted"""

TOLERANCE = 0.20
PLAN_OHM = 10.0
UNITS = (1, 2, 4, 8)

# R_on of MSW0 to MSW3 alone at ss_hot and 3.0 V, from bank_dip on the schematic with fingers of 6 um,
# scaled by 6 / 7.5 for the fingers of 7.5 um that the switches have now
R_ON_OHM = tuple(round(ohm * 6.0 / 7.5, 2) for ohm in (181.9, 91.0, 45.5, 22.7))

# one cap_cmim unit of 18.805 um at cap_wcs, 1.1 x 1.5 fF/um^2 of area and 0.04 fF/um of edge
UNIT_PF = (1.1 * 1.5 * 18.805**2 + 0.04 * 4 * 18.805) * 1e-3

CODE = 15

FIGURES = ("negres_ohm", "negres_shorted_ohm", "loss_ohm")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class LossError(Exception):
    pass


def budget_ohm(r_on_ohm, group_pf, node_pf):
    """The sum over the on groups and the nodes of R_on,i (C_i / C_node)^2."""
    if len(r_on_ohm) != len(group_pf):
        raise LossError(f"{len(r_on_ohm)} switch resistances for {len(group_pf)} groups")
    for name, values in (("R_on", r_on_ohm), ("C_i", group_pf), ("C_node", node_pf)):
        if not values or any(not value > 0 for value in values):
            raise LossError(f"{name} must hold positive values, not {list(values)}")
    return sum(r * (c / node) ** 2 for node in node_pf for r, c in zip(r_on_ohm, group_pf))


def trim_nodes_pf(trim_log):
    """C1 on xi and C2 on xo at code 15, from the log of xo_trim."""
    try:
        table = eq10.read_log(trim_log, ("c1_pf", "c2_pf"))
    except eq10.Eq10Error as error:
        raise LossError(str(error)) from error
    if CODE not in table:
        raise LossError(f"{trim_log}: no code {CODE}")
    return table[CODE]["c1_pf"], table[CODE]["c2_pf"]


def design_budget_ohm(nodes_pf):
    return budget_ohm(R_ON_OHM, [units * UNIT_PF for units in UNITS], nodes_pf)


def figures(text):
    """The figures of the bench's log, each printed exactly once as "name = number"."""
    found = {}
    for name in FIGURES:
        lines = re.findall(rf"(?m)^{name}\s*=\s*(.*?)\s*$", text)
        if len(lines) != 1:
            raise LossError(f"{name} is printed {len(lines)} times, not once")
        if not re.fullmatch(NUMBER, lines[0]):
            raise LossError(f"cannot read {name} = {lines[0]!r} as a number")
        found[name] = float(lines[0])
    if abs(found["negres_shorted_ohm"] - found["negres_ohm"] - found["loss_ohm"]) > 1e-3 * max(1.0, abs(found["loss_ohm"])):
        raise LossError("loss_ohm is not negres_shorted_ohm less negres_ohm")
    return found


def within(measured_ohm, budget, tolerance=TOLERANCE):
    return abs(measured_ohm - budget) <= tolerance * budget


def switch_ties(netlist):
    """Each switch finger of the extracted xo_core as the plate piece of its drain and the net of its
    source, read from the netlist of the run itself, since the extraction names pieces anew each time."""
    ties = []
    for line in netlist.splitlines():
        words = line.split()
        if len(words) < 6 or words[5] != "sg13_hv_nmos" or not re.fullmatch(r"code[0-3]\S*", words[2]):
            continue
        plates = [word for word in (words[1], words[3]) if re.match(r"xbank_x[io]_b[0-3]", word)]
        if len(plates) != 1:
            raise LossError(f"the switch {words[0]} has {len(plates)} terminals on a plate net, not one")
        other = words[3] if plates[0] == words[1] else words[1]
        ties.append((plates[0], other))
    if not ties:
        raise LossError("the netlist holds no bank switch")
    return ties


def circuit_lines(deck):
    """The lines of a deck without its control section and its .end, for a copy that a bench sources."""
    kept, control = [], False
    for line in deck.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif not control and word != ".end":
            kept.append(line)
    if not kept or control:
        raise LossError("the deck has no title or an unclosed control section")
    return kept


def shorted_deck(deck, netlist, instance="xdut"):
    """The run's own deck without its control section, with a 0 V source across every switch finger."""
    ties = [f"vtie{k} {instance}.{plate} {instance}.{other} 0" for k, (plate, other) in enumerate(switch_ties(netlist))]
    return "\n".join(circuit_lines(deck) + ["* every switch finger shorted from its drain to its own source"] + ties + [".end"]) + "\n"


def write_shorted(argv):
    """shorted RUN_SP CELLS OUT: writes the shorted copy of the run's deck, which the bench then sources."""
    if len(argv) != 3:
        print("usage: switch_loss.py shorted RUN_SP CELLS OUT", file=sys.stderr)
        return 2
    try:
        text = shorted_deck(Path(argv[0]).read_text(), Path(argv[1]).read_text())
    except (OSError, UnicodeDecodeError, LossError) as error:
        print(f"switch_loss.py: {error}", file=sys.stderr)
        return 2
    Path(argv[2]).write_text(text)
    return 0


def main(argv):
    if len(argv) > 1 and argv[1] == "shorted":
        return write_shorted(argv[2:])
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        found = figures(Path(argv[1]).read_text())
    except (OSError, UnicodeDecodeError) as error:
        print(f"switch_loss.py: cannot read {argv[1]}: {error}", file=sys.stderr)
        return 2
    except LossError as error:
        print(f"switch_loss.py: {argv[1]}: {error}", file=sys.stderr)
        return 2
    try:
        budget = design_budget_ohm(trim_nodes_pf(argv[2]))
    except LossError as error:
        print(f"switch_loss.py: {error}", file=sys.stderr)
        return 2
    loss = found["loss_ohm"]
    print(f"loss_ohm = {loss:.2f}")
    print(f"budget_ohm = {budget:.2f}")
    print(f"ratio = {loss / budget:.3f}")
    print(f"plan_ohm = {PLAN_OHM:.2f}")
    print(f"ratio_to_plan = {loss / PLAN_OHM:.3f}")
    if not within(loss, budget):
        print(f"switch loss fail: {loss:.2f} ohm measured against {budget:.2f} ohm budgeted, beyond {TOLERANCE:.0%}")
        return 1
    print(f"switch loss pass: {loss:.2f} ohm measured against {budget:.2f} ohm budgeted, within {TOLERANCE:.0%}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
