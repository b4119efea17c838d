#!/usr/bin/env python3
"""Write the P/N balance and the range gains of an extracted pga_core as RST tables."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# P side first. Each row pairs a net with its mirror image.
SIDES = {"P": {"X": "XN", "A": "AP", "Y": "YP", "Z": "ZP", "F8": "F8P", "F32": "F32P", "OUT": "OUTP"},
         "N": {"X": "XP", "A": "AN", "Y": "YN", "Z": "ZN", "F8": "F8N", "F32": "F32N", "OUT": "OUTN"}}
CLOCKS = ["p1", "p1b", "p1e", "p1eb", "p2", "p2b", "rng", "rngb", "sel32", "sel32b"]
CELL = "pga_core"
NUMBER = re.compile(r"^([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# The kit's typical cmim_core: 1.5 fF/um2 of area and 0.04 fF/um of edge
CMIM_AREA = 1.5
CMIM_EDGE = 0.04

# RANGES
# Summing node, driven feedback plates and the plate groups that must be there. A group that is
# parked sits on vcm in both phases, so its coupling to X carries no charge and is left out.
RANGES = {
    "G8": (("X",), ("Y", "F8", "OUT"), (("X", "A"), ("X", "F8"))),
    "G2": (("X", "Z"), ("Y", "F8", "OUT"), (("X", "A"), ("X", "F8"), ("Z", "Y"))),
    "G32": (("X",), ("Y", "F32", "OUT"), (("X", "A"), ("X", "F32"))),
}


class TableError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    suffix = match.group(2).lower() if match else None
    if suffix not in SCALE:
        raise TableError(f"{where}: '{text}' is not a value")
    return float(match.group(1)) * SCALE[suffix]


def cmim_ff(width_um, length_um):
    return CMIM_AREA * width_um * length_um + CMIM_EDGE * 2 * (width_um + length_um)


def parse(path):
    """Parasitic coupling in fF between each pair of nets (upper case), diffusion area in um2 on
    each net, and the kit-model capacitance in fF of the cap_cmim devices between each pair."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such netlist")
    coupling = defaultdict(float)
    diffusion = defaultdict(float)
    plates = defaultdict(float)
    inside = ended = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1] == CELL
            continue
        if head == ".ends":
            ended = ended or inside
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("c"):
            if len(fields) != 4:
                raise TableError(f"{where}: a capacitor line needs two nets and a value")
            first, second = fields[1].upper(), fields[2].upper()
            if first != second:
                coupling[frozenset((first, second))] += value(fields[3], where) * 1e15
        elif head.startswith("x"):
            parameters = dict(field.split("=", 1) for field in fields if "=" in field)
            if "cap_cmim" in fields:
                if len(fields) < 4 or "w" not in parameters or "l" not in parameters:
                    raise TableError(f"{where}: a cap_cmim line needs two nets, w and l")
                first, second = fields[1].upper(), fields[2].upper()
                size = [value(parameters[key], where) * 1e6 for key in ("w", "l")]
                if first != second:
                    plates[frozenset((first, second))] += cmim_ff(*size)
            elif "ad" in parameters:
                if len(fields) < 6 or "as" not in parameters:
                    raise TableError(f"{where}: a MOS line needs four terminals, ad and as")
                drain, source = fields[1].upper(), fields[3].upper()
                diffusion[drain] += value(parameters["ad"], where) * 1e12
                diffusion[source] += value(parameters["as"], where) * 1e12
        elif head.startswith("."):
            continue
        else:
            raise TableError(f"{where}: unexpected line '{line.strip()}'")
    if not ended:
        raise TableError(f"{path}: no complete .subckt {CELL}")
    if not coupling:
        raise TableError(f"{path}: no parasitic capacitance in {CELL}")
    return coupling, diffusion, plates


def totals(coupling):
    table = defaultdict(float)
    for pair, farads in coupling.items():
        for net in pair:
            table[net] += farads
    return table


def between(coupling, first, second):
    return coupling.get(frozenset((first.upper(), second.upper())), 0.0)


def rows(coupling, diffusion):
    """Three tables of (label, P value, N value) rows: totals, X couplings and A couplings."""
    total = totals(coupling)
    for side in SIDES.values():
        for net in side.values():
            if net not in total:
                raise TableError(f"{net} is in no capacitance of the netlist")
    side_p, side_n = SIDES["P"], SIDES["N"]
    sums = [(f"{role} total", total[side_p[role]], total[side_n[role]]) for role in side_p]
    sums.append(("A diffusion (um2)", diffusion[side_p["A"]], diffusion[side_n["A"]]))
    sums.append(("X diffusion (um2)", diffusion[side_p["X"]], diffusion[side_n["X"]]))
    x_p, x_n = side_p["X"], side_n["X"]
    couplings = [(f"X to {clock}", between(coupling, x_p, clock), between(coupling, x_n, clock))
                 for clock in CLOCKS]
    couplings.append(("X to other X", between(coupling, x_p, x_n), between(coupling, x_p, x_n)))
    for role in ("A", "Y", "Z", "F8", "F32", "OUT"):
        couplings.append((f"X to own {role}", between(coupling, x_p, side_p[role]),
                          between(coupling, x_n, side_n[role])))
        couplings.append((f"X to other {role}", between(coupling, x_p, side_n[role]),
                          between(coupling, x_n, side_p[role])))
    couplings.append(("X to VSS", between(coupling, x_p, "VSS"), between(coupling, x_n, "VSS")))
    couplings.append(("X to VDD", between(coupling, x_p, "VDD"), between(coupling, x_n, "VDD")))
    a_p, a_n = side_p["A"], side_n["A"]
    inputs = [(f"A to {clock}", between(coupling, a_p, clock), between(coupling, a_n, clock))
              for clock in CLOCKS]
    inputs.append(("A to own Y", between(coupling, a_p, side_p["Y"]), between(coupling, a_n, side_n["Y"])))
    inputs.append(("A to other Y", between(coupling, a_p, side_n["Y"]), between(coupling, a_n, side_p["Y"])))
    inputs.append(("A to VSS", between(coupling, a_p, "VSS"), between(coupling, a_n, "VSS")))
    return sums, couplings, inputs


# GAINS
# In p2 the two A nodes move by half the input each, in opposite directions, and so do the two
# feedback sides. A capacitance from X to the other side's net therefore counts against the one
# to its own side's net, in Cin and in Cf alike.

def reach(tables, side, nodes, roles, own=True):
    """Capacitance in fF from the summing nodes of a side to the nets of the roles on its own
    side or on the other side, summed over the tables (coupling, plates)."""
    targets = SIDES[side if own else "N" if side == "P" else "P"]
    return sum(between(table, SIDES[side][node], targets[role])
               for table in tables for node in nodes for role in roles)


def net_reach(tables, side, nodes, roles):
    return reach(tables, side, nodes, roles) - reach(tables, side, nodes, roles, False)


def gains(coupling, plates):
    """(label, P value, N value) rows: Cin and Cf of each range in fF, then each gain Cin / Cf."""
    inputs, feedbacks, ratios, results = {}, [], [], {}
    for name, (nodes, feedback, groups) in RANGES.items():
        for side, nets in SIDES.items():
            for node, role in groups:
                if between(plates, nets[node], nets[role]) <= 0.0:
                    raise TableError(f"{name}: no cap_cmim from {nets[node]} to {nets[role]}")
            cin = net_reach((coupling, plates), side, nodes, ("A",))
            cf = net_reach((coupling, plates), side, nodes, feedback)
            if cin <= 0.0 or cf <= 0.0:
                raise TableError(f"{name}: Cin {cin:.3f} fF and Cf {cf:.3f} fF on the {side} side")
            results[side] = cin, cf
        inputs[f"Cin, {' and '.join(nodes)} to A"] = tuple(results[side][0] for side in SIDES)
        feedbacks.append((f"Cf at {name}", *(results[side][1] for side in SIDES)))
        ratios.append((name, *(results[side][0] / results[side][1] for side in SIDES)))
    return [(label, *values) for label, values in inputs.items()] + feedbacks + ratios


def cf32_group(coupling, plates):
    """(label, P value, N value) rows: Cf32 at gain 32 as its unit and the excess over it."""
    lines = []
    terms = [(f"X to {whose} {role}", own, role) for whose, own in (("own", True), ("other", False))
             for role in ("F32", "Y", "OUT")]
    unit = [between(plates, nets["X"], nets["F32"]) for nets in SIDES.values()]
    lines.append(("Cf32 unit, kit model", *unit))
    excess = [0.0, 0.0]
    for label, own, role in terms:
        values = [reach((coupling,), side, ("X",), (role,), own) for side in SIDES]
        lines.append((label, *values))
        for index, figure in enumerate(values):
            excess[index] += figure if own else -figure
    lines.append(("excess over the unit", *excess))
    lines.append(("Cf32 group at G32", unit[0] + excess[0], unit[1] + excess[1]))
    return lines


def grid(header, lines, digits=3, fourth=lambda p, n: f"{p - n:+.3f}"):
    cells = [header] + [[label, f"{p:.{digits}f}", f"{n:.{digits}f}", fourth(p, n)] for label, p, n in lines]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return text + [rule]


def mean(lines, name):
    return next((p + n) / 2 for label, p, n in lines if label == name)


def model_gains(netlist):
    """G of each range by the model bench's charge balance, capacitors alone."""
    import model_bench
    try:
        return model_bench.extracted_gains(netlist)
    except model_bench.BenchError as error:
        raise TableError(f"the model's charge balance: {error}") from None


def against_model(ranges, model):
    lines = []
    for name in RANGES:
        gain = int(name[1:])
        if gain not in model:
            raise TableError(f"the model's charge balance gives no {name}")
        lines.append((name, mean(ranges, name), model[gain]))
    return lines


def render(sums, couplings, inputs, ranges, group, netlist, run, command="scripts/pn_table.py", model=None):
    header = ["figure", "P side", "N side", "P - N"]
    lines = [f".. Generated by scripts/pn_table.py ({command}) from {netlist}, extracted at {run}; do not edit.",
             ""]
    lines += ["Totals in fF, P side XN, AP, YP, ZP, F8P, F32P and OUTP against N side XP, AN, YN, ZN, F8N, "
              "F32N and OUTN:", ""]
    lines += grid(header, sums) + ["", "Coupling from each X in fF:", ""]
    lines += grid(header, couplings) + ["", "Coupling from each A in fF:", ""]
    lines += grid(header, inputs)
    lines += ["", "Gain of each range, Cin / Cf, with each cap_cmim at its kit-model value and the extracted "
              "coupling, in fF. A coupling to the other side's net is subtracted. Gain 2 takes Z with X, and "
              "a parked group is left out:", ""]
    fmt = "{:.4f}".format
    lines += grid(["figure", "P side", "N side", "mean"], ranges, 4, lambda p, n: fmt((p + n) / 2))
    lines += ["", "The Cf32 group at gain 32 in fF, its unit and the coupling that adds to it:", ""]
    lines += grid(["figure", "P side", "N side", "mean"], group, 3, lambda p, n: f"{(p + n) / 2:.3f}")
    if model is not None:
        lines += ["", "The gain of each range above (mean of the sides) against the model's G, the charge balance "
                  "of both sides that scripts/model_bench.py solves on the same netlist, capacitors alone:", ""]
        lines += grid(["range", "this table", "model G", "difference %"], model, 4,
                      lambda table, solved: f"{100 * (solved / table - 1):+.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted pga_core netlist (signoff extract)")
    parser.add_argument("--run", required=True, help="the tree that was extracted, e.g. a commit")
    parser.add_argument("--command", default="scripts/pn_table.py", help="the command named in the first line")
    parser.add_argument("-o", "--output", help="RST file, else standard output")
    options = parser.parse_args(argv)
    try:
        coupling, diffusion, plates = parse(options.netlist)
        tables = rows(coupling, diffusion)
        ranges = gains(coupling, plates)
        group = cf32_group(coupling, plates)
        model = against_model(ranges, model_gains(options.netlist))
    except TableError as error:
        print(f"pn_table: {error}", file=sys.stderr)
        return 1
    text = render(*tables, ranges, group, options.netlist, options.run, options.command, model)
    if options.output:
        Path(options.output).write_text(text)
        summary = ", ".join(f"{name} {mean(ranges, name):.4f}" for name in RANGES)
        print(f"pn_table: {options.output}, mean of the sides {summary}")
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
