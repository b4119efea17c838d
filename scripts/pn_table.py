#!/usr/bin/env python3
"""Write the P/N balance of an extracted pga_core as RST tables."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# P side first. Each row pairs a net with its mirror image.
SIDES = {"P": {"X": "XN", "A": "AP", "Y": "YP", "Z": "ZP", "OUT": "OUTP"},
         "N": {"X": "XP", "A": "AN", "Y": "YN", "Z": "ZN", "OUT": "OUTN"}}
CLOCKS = ["p1", "p1b", "p1e", "p1eb", "p2", "p2b", "rng", "rngb"]
CELL = "pga_core"
NUMBER = re.compile(r"^([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class TableError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    suffix = match.group(2).lower() if match else None
    if suffix not in SCALE:
        raise TableError(f"{where}: '{text}' is not a value")
    return float(match.group(1)) * SCALE[suffix]


def parse(path):
    """Coupling in fF between each pair of nets (upper case), and diffusion area in um2 on each net."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such netlist")
    coupling = defaultdict(float)
    diffusion = defaultdict(float)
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
            if "ad" in parameters:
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
    return coupling, diffusion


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
    for role in ("A", "Y", "Z", "OUT"):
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


def grid(header, lines):
    cells = [header] + [[label, f"{p:.3f}", f"{n:.3f}", f"{p - n:+.3f}"] for label, p, n in lines]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return text + [rule]


def render(sums, couplings, inputs, netlist, run, command="scripts/pn_table.py"):
    header = ["figure", "P side", "N side", "P - N"]
    lines = [f".. Generated by scripts/pn_table.py ({command}) from {netlist}, extracted at {run}; do not edit.",
             ""]
    lines += ["Totals in fF, P side XN, AP, YP, ZP and OUTP against N side XP, AN, YN, ZN and OUTN:", ""]
    lines += grid(header, sums) + ["", "Coupling from each X in fF:", ""]
    lines += grid(header, couplings) + ["", "Coupling from each A in fF:", ""]
    lines += grid(header, inputs)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted pga_core netlist (signoff extract)")
    parser.add_argument("--run", required=True, help="the tree that was extracted, e.g. a commit")
    parser.add_argument("--command", default="scripts/pn_table.py", help="the command named in the first line")
    parser.add_argument("-o", "--output", help="RST file, else standard output")
    options = parser.parse_args(argv)
    try:
        coupling, diffusion = parse(options.netlist)
        tables = rows(coupling, diffusion)
    except TableError as error:
        print(f"pn_table: {error}", file=sys.stderr)
        return 1
    text = render(*tables, options.netlist, options.run, options.command)
    if options.output:
        Path(options.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
