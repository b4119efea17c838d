#!/usr/bin/env python3
"""Parameters of the saicds_pga real-number model at one corner, and the model against the transistors."""

import argparse
import math
import os
import re
import resource
import shlex
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pga_measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FULL_SCALE = 1.0                # differential output peak, V
INNER_LEVELS = [round(0.1 * step, 1) for step in range(-11, 12)]
OUTER_STEP = 0.1                # OTA sweep beyond full scale, V
OUTER_MARGIN = 0.15             # the sweep stops this far below vdd, V
CM_LIMIT = 0.030                # operating-point output CM from vcm, V
CM_STEADY = 0.001               # output CM change over the last settling cycles, V
STEADY_CYCLES = 4
DC_PHASE = 1e-3                 # largest imag/real of the OTA gain that still reads DC
FEEDBACK_FREQUENCY = 1e3        # Hz
FEEDBACK_PHASE = 0.1            # largest imag/real of the OTA's own feedback capacitance
TAU_WINDOW = (0.1, 0.002)       # share of the step left over which tau is fitted
THD_BIN = 17
THD_POINTS = 4096
THD_LEAD = 8                    # tone samples ahead of the analysed record
PERIOD = 4e-6
EDGE = 10e-9                    # SIG and RANGE steps, in the middle of p2
MODEL_RUNNER = "vvp build/model/run"
GAINS = (8, 2, 32)
RANGE_CODE = {8: 0, 2: 1, 32: 2}

# The transistor record as (gain, output level in full scales, group). Fourteen zeros let the
# output CM settle from the deck's start. The clip levels come last, so that no sample is taken
# after the OTA has been driven into its rails. A cycle costs about 5 s, so gain 32 has one zero
# and only the outer over-range level.
IN_RANGE = (1.0, -1.0, 0.5, -0.5)
OVER_RANGE = (1.5, -1.5, 2.0, -2.0)
OVER_RANGE_32 = (2.0, -2.0)
CLIP_LEVEL = 4.0
RECORD = ([(8, 0.0, "settle")] * 14
          + [(8, level, "in") for level in IN_RANGE] + [(8, level, "over") for level in OVER_RANGE]
          + [(2, 0.0, "settle")] * 2
          + [(2, level, "in") for level in IN_RANGE] + [(2, level, "over") for level in OVER_RANGE]
          + [(32, 0.0, "settle")]
          + [(32, level, "in") for level in IN_RANGE] + [(32, level, "over") for level in OVER_RANGE_32]
          + [(32, CLIP_LEVEL, "clip"), (32, -CLIP_LEVEL, "clip"), (8, CLIP_LEVEL, "clip"), (8, -CLIP_LEVEL, "clip")])

# Nets of the core. The P output's summing node is xn: S3 joins xn to OUTP in p1, Cin runs from
# ap to xn, and S5 joins yp to OUTP in p2. Cf8 runs from xn to f8p, which XF8P joins to yp at
# gains 8 and 2, and Cf32 from xn to f32p, which XF32P joins to yp at gain 32. A group that is
# out has its bottom plate parked on vcm. The range TG joins zp to xn at gain 2, and the Cx units
# run from zp to yp. The N side is its mirror.
SIDES = (
    {"x": "xn", "a": "ap", "y": "yp", "z": "zp", "f8": "f8p", "f32": "f32p", "out": "outp"},
    {"x": "xp", "a": "an", "y": "yn", "z": "zn", "f8": "f8n", "f32": "f32n", "out": "outn"},
)
CORE = "pga_core"
X_NETS = {side["x"] for side in SIDES}
OUTPUT_SWING = {"outp": 0.5, "outn": -0.5}  # per volt of differential output

# ota_fc is XOTA in the core and in the OTA sweep. Once the core is extracted, its inner nets are
# named xota_foldp and the like.
OTA = "xota"
KIT_MOS = re.compile(r"sg13_(?:lv|hv)_[np]mos", re.I)

# cap_cmim of the kit at its typical capacitance corner, for a G without ngspice
KIT_MIM_AREA = 1.5e-15       # F/um2
KIT_MIM_PERIMETER = 40e-18   # F/um


class BenchError(Exception):
    pass


# NETLIST

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(path):
    """Every complete subcircuit of a netlist as name: (ports, lines), the .subckt line first."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    cells, name = {}, None
    for line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            name = words[1].lower()
            cells[name] = None
            ports, body = [word.lower() for word in words[2:] if "=" not in word], [line]
        elif keyword == ".ends" and name is not None:
            cells[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(line)
    return {name: cell for name, cell in cells.items() if cell is not None}


NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "m": 4}


def holds_capacitors(cells, name, seen=()):
    for line in cells[name][1][1:]:
        words = [word.lower() for word in line.split()]
        model = [word for word in words[1:] if "=" not in word][-1:]
        if words[0][0] == "c" or model in (["cap_cmim"], ["cparasitic"]):
            return True
        if words[0][0] == "x" and model and model[0] in cells and model[0] not in seen:
            if holds_capacitors(cells, model[0], (*seen, name)):
                return True
    return False


def flatten(cells, name, prefix="", mapping=None):
    """The lines of a cell with every instance of a cell that holds capacitors expanded in place.

    Inside an expanded instance a port takes the net it is joined to, and any other net is
    named after the instance path (xcmfb.csp_top).
    """
    ports, body = cells[name]

    def rename(net):
        net = net.lower()
        if mapping is None or net == "0":
            return net
        return mapping.get(net, prefix + net)

    lines = [] if mapping is not None else [body[0]]
    for line in body[1:]:
        words = line.split()
        first = words[0].lower()
        if first[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise BenchError(f"an instance without nodes and a cell: {line}")
            model = nodes[-1].lower()
            if model in cells and model != name and holds_capacitors(cells, model, (name,)):
                inner = cells[model][0]
                if len(inner) != len(nodes) - 1:
                    raise BenchError(f"{len(nodes) - 1} nodes on {len(inner)} ports of {model}: {line}")
                joined = dict(zip(inner, (rename(net) for net in nodes[:-1])))
                lines += flatten(cells, model, f"{prefix}{first}.", joined)
                continue
            count = len(nodes) - 1
        elif first[0] in NODES:
            count = NODES[first[0]]
        elif first[0] == ".":
            continue
        elif mapping is None:
            count = 0
        else:
            raise BenchError(f"cannot read the element {line}")
        if mapping is not None:
            words = [words[0], *(rename(net) for net in words[1:1 + count]), *words[1 + count:]]
        lines.append(" ".join(words))
    return lines


def read_subckt(path, name):
    """A cell's lines, flat: the extracted core as it is, the schematic with its cap_array expanded."""
    cells = subcircuits(path)
    if name not in cells:
        raise BenchError(f"{path}: no complete subcircuit {name}")
    return flatten(cells, name)


def core_elements(lines):
    """The MIM capacitors as (top, bottom, (w, l)), the extracted capacitances as (a, b, farad),
    and the nets that reach a port or a device terminal."""
    units, parasitics, driven = [], [], set()
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            driven |= {word.lower() for word in words[2:] if "=" not in word}
        elif first[0] == "c":
            if len(words) < 4:
                raise BenchError(f"capacitor with no value: {line}")
            parasitics.append((words[1].lower(), words[2].lower(), spice_number(words[3])))
        elif first[0] == "x" and any(word.lower() == "cparasitic" for word in words):
            settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if len(words) < 4 or words[3].lower() != "cparasitic" or "c" not in settings:
                raise BenchError(f"cparasitic without two nodes and c: {line}")
            parasitics.append((words[1].lower(), words[2].lower(), spice_number(settings["c"])))
        elif first[0] == "x" and any(word.lower() == "cap_cmim" for word in words):
            model = [word.lower() for word in words].index("cap_cmim")
            settings = dict(word.lower().split("=", 1) for word in words[model + 1:] if "=" in word)
            if model != 3 or "w" not in settings or "l" not in settings:
                raise BenchError(f"cap_cmim without two nodes, w and l: {line}")
            size = (round(spice_number(settings["w"]), 9), round(spice_number(settings["l"]), 9))
            units.append((words[1].lower(), words[2].lower(), size))
        else:
            # nodes stand between the name and the model, ahead of the first setting
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            driven |= set(nodes[:-1] if first[0] == "x" else nodes[:4 if first[0] == "m" else 2])
    if not units:
        raise BenchError("the core holds no cap_cmim")
    return units, parasitics, driven


def kit_transistor(words):
    nodes = [word for word in words[1:] if "=" not in word]
    return bool(words) and words[0][0].lower() == "x" and bool(nodes) and bool(KIT_MOS.fullmatch(nodes[-1]))


def device_mode(lines):
    """pre_layout of the core's kit transistors: 0 on the drawn core, 1 (the kit's default) on the schematic."""
    modes = set()
    for line in lines:
        words = line.split()
        if not kit_transistor(words):
            continue
        settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
        modes.add(spice_number(settings.get("pre_layout", "1")))
    if not modes:
        raise BenchError("the core holds no kit transistor")
    if len(modes) > 1:
        raise BenchError(f"the core mixes drawn and schematic transistors (pre_layout {' and '.join(f'{mode:g}' for mode in sorted(modes))})")
    return modes.pop()


def ota_net(net):
    """A core net's name inside the OTA, or None for a net outside it."""
    for mark in ("_", "."):
        if net.startswith(OTA + mark) and len(net) > len(OTA) + 1:
            return net[len(OTA) + 1:]
    return None


def capacitances(units, parasitics, unit_value, driven=None):
    """Every capacitance of the core as (a, b, farad), with nets that float folded away.

    A net that reaches no port, device or node of the network (the plate of a unit left off its
    net) is removed by its series equivalent, C_ik C_jk / C_kk between each pair of its neighbours.
    """
    caps = [(top, bottom, unit_value[size]) for top, bottom, size in units] + parasitics
    if driven is None:
        return caps
    kept = driven | {net for side in SIDES for net in side.values()}
    links = {}
    for a, b, value in caps:
        if a != b:
            links[(a, b) if a < b else (b, a)] = links.get((a, b) if a < b else (b, a), 0.0) + value
    floating = sorted({net for pair in links for net in pair} - kept)
    for net in floating:
        neighbours = {}
        for pair in [pair for pair in links if net in pair]:
            other = pair[0] if pair[1] == net else pair[1]
            neighbours[other] = links.pop(pair)
        total = sum(neighbours.values())
        others = sorted(neighbours)
        for index, first in enumerate(others):
            for second in others[index + 1:]:
                pair = (first, second)
                links[pair] = links.get(pair, 0.0) + neighbours[first] * neighbours[second] / total
    return [(a, b, value) for (a, b), value in links.items()]


def phase2_net(net, gain):
    # In p2 each Y plate sits on its output through S5, and with it the bottom plate of the
    # feedback group that the range joins to Y. The other group stays parked on vcm, so it loads
    # X and carries no signal charge. At gain 2 each Z plate is joined to its X.
    for side in SIDES:
        if net in (side["y"], side["f32"] if gain == 32 else side["f8"]):
            return side["out"]
        if gain == 2 and net == side["z"]:
            return side["x"]
    return net


def follower(net, side, swing):
    """How far an OTA net moves per volt of this side's output, 0 for a net the sweep did not read."""
    inner = ota_net(net)
    return swing[inner] / OUTPUT_SWING[side["out"]] if inner in swing else 0.0


def feedback_network(caps, gain, gate=0.0, feedback=0.0, swing=None):
    """Closed-loop gain from the capacitors and feedback factor, in p2 at this gain.

    Each X node's charge is kept from p1 to p2. A capacitance to its own A counts in Cin and one
    to the other A against it, likewise to its own and the other output (Y included) for Cf.
    Every capacitance on X counts in the total, and one to the other X twice, since that node
    moves the opposite way. gate is the OTA's input capacitance on each X, and feedback the OTA's
    own capacitance from each X to its output, which counts in Cf. swing gives the OTA's inner
    nets in volts per volt of differential output, and a capacitance from X to one of them counts
    in Cf by the share of X's own output that the net follows.

    When S2 joins the two A nodes they share their charge, so AP moves by vin C_AN / (C_AP + C_AN)
    and AN by vin C_AP / (C_AP + C_AN). Each side's Cin/Cf is weighted by the other A's share.
    """
    nets = {net for a, b, _ in caps for net in (a, b)}
    missing = sorted({net for side in SIDES for net in side.values()} - nets)
    if missing:
        raise BenchError(f"the core netlist has no net {', '.join(missing)}")
    gains, betas, plates = [], [], []
    for side, other in ((SIDES[0], SIDES[1]), (SIDES[1], SIDES[0])):
        cin = cf = total = 0.0
        for a, b, value in caps:
            a, b = phase2_net(a, gain), phase2_net(b, gain)
            if b == side["x"]:
                a, b = b, a
            if a != side["x"] or b == a:
                continue
            total += value
            if b == side["a"]:
                cin += value
            elif b == other["a"]:
                cin -= value
            elif b == side["out"]:
                cf += value
            elif b == other["out"]:
                cf -= value
            elif b == other["x"]:
                total += value
            else:
                cf += value * follower(b, side, swing or {})
        if cin <= 0 or cf <= 0:
            raise BenchError(f"{side['x']} at gain {gain}: no input or no feedback capacitance")
        cf += feedback
        total += gate + feedback
        gains.append(cin / cf)
        betas.append(cf / total)
        plates.append(sum(value for a, b, value in caps if side["a"] in (a, b) and other["a"] not in (a, b) and a != b))
    return (gains[0] * plates[1] + gains[1] * plates[0]) / (plates[0] + plates[1]), sum(betas) / 2


def ota_wiring(caps, swing):
    """Feedback from X's wiring to the OTA's inner nets, in farads, the mean of the sides."""
    share = 0.0
    for side in SIDES:
        for a, b, value in caps:
            if a != b and side["x"] in (a, b):
                share += value * follower(b if a == side["x"] else a, side, swing)
    return share / len(SIDES)


def kit_unit_value(size):
    width, length = (1e6 * value for value in size)
    return KIT_MIM_AREA * width * length + KIT_MIM_PERIMETER * 2 * (width + length)


def extracted_gains(netlist, unit_value=None, feedback=0.0):
    """Closed-loop G of each range from the charge balance of a pga_core netlist.

    unit_value maps each cap_cmim size (w, l) in metres to its capacitance. Without it every unit
    takes the kit's typical MIM capacitance, area and perimeter. feedback is the OTA's own
    capacitance from each X to its output. The model bench gives it as ota_feedback_ff, and on
    a drawn core ota_wiring_feedback_ff adds to it, since here X's wiring to the OTA's inner nets
    counts as load alone. Without feedback, G is that of the capacitors alone.
    """
    units, parasitics, driven = core_elements(read_subckt(netlist, CORE))
    values = unit_value or {size: kit_unit_value(size) for _, _, size in units}
    caps = capacitances(units, parasitics, values, driven)
    return {gain: feedback_network(caps, gain, feedback=feedback)[0] for gain in GAINS}


# DECKS

INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
END = re.compile(r"^\s*\.end\s*$", re.I)


def provided_cells(netlist):
    return {name.lower() for name in SUBCKT.findall(Path(netlist).read_text(errors="replace"))}


def inline(path, provided, top=True):
    """A deck's lines with its includes in place. A file that defines a cell of the netlist is left out."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    found = []
    for line in lines[1:] if top else lines:
        match = INCLUDE.match(line)
        if match:
            target = path.parent / match.group(1)
            if not target.is_file():
                raise BenchError(f"{path}: included {match.group(1)} is missing")
            if {name.lower() for name in SUBCKT.findall(target.read_text())} & provided:
                found.append(f"* {match.group(1)} comes from the netlist")
            else:
                found += inline(target, provided, top=False)
        elif not END.match(line):
            found.append(line)
    return found


def deck(title, header, netlist, body, params=()):
    lines = [f"* {title}", f".include {header}", f".include {netlist}", *body]
    lines += [f".param {name}={value}" for name, value in params]
    return "\n".join(lines + [".end", ""])


FAILURE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|singular matrix", re.I | re.M)


def ngspice(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    # Notes on stderr (gmin stepping) can land inside an echoed line, so the streams stay apart.
    log, notes = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as handle, open(notes, "w") as errors:
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=errors)
        except OSError as error:
            raise BenchError(f"{name}: ngspice does not start: {error}") from None
    output = log.read_text(errors="replace")
    if result.returncode != 0 or FAILURE.search(output) or FAILURE.search(notes.read_text(errors="replace")):
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}), see {log} and {notes}")
    return output


# CAPACITOR UNITS

def measure_units(sizes, header, folder):
    """Capacitance of each cap_cmim size at the corner, from the current of a 1 MHz source."""
    sizes = sorted(sizes)
    body = []
    for index, (width, length) in enumerate(sizes):
        body += [f"VU{index} u{index} 0 dc 0 ac 1", f"XU{index} u{index} 0 cap_cmim w={width:.6g} l={length:.6g}"]
    body += [".control", "ac lin 1 1meg 1meg"]
    for index in range(len(sizes)):
        body += [f"let c{index} = -imag(i(vu{index})) / (2 * pi * 1e6)", f'echo "unit {index} $&c{index}"']
    body += [".endc"]
    text = "\n".join([f"* model bench: cap_cmim units", f".include {header}", *body, ".end", ""])
    output = ngspice(text, folder, "units")
    found = {int(index): float(value) for index, value in re.findall(r"(?m)^unit (\d+) (\S+)", output)}
    if sorted(found) != list(range(len(sizes))) or not all(math.isfinite(value) and value > 0 for value in found.values()):
        raise BenchError("units: not every cap_cmim size gave a capacitance")
    return {size: found[index] for index, size in enumerate(sizes)}


# OTA

OTA_FIXTURE = """
VSUP VDD 0 {vdd}
IREF VDD IREF 10u
XBIAS VDD 0 IREF vbp vbpc vbnc vbn vbcm vcm bias_casc
XOTA VDD 0 XP XN OUTP OUTN CMC vbp vbpc vbnc vbn ota_fc

* CM loop closed by the Castello relation, as the SC CMFB holds it
ECMC CMC 0 vol='(v(OUTP)+v(OUTN))/2 + v(vbcm) - v(vcm)'

* Unity feedback at DC with the output level across VOP and VON, open at 0.1 Hz
* 1e12 H is above 600 GOhm at 0.1 Hz, so it neither closes the loop nor loads the outputs there.
* The ota bench's 1e6 H loads them at 10 Hz and reads about 3 dB low.
LFP OUTN FBP 1e12
VOP FBP XP 0
LFN OUTP FBN 1e12
VON FBN XN 0
CIP XP INP 1
CIN XN INN 1
VINP INP 0 dc 0 ac 0.5
VINN INN 0 dc 0 ac -0.5
COP OUTP 0 2.5p
CON OUTN 0 2.5p
"""


def ota_levels(vdd):
    outer, level = [], 1.1 + OUTER_STEP
    while level < vdd - OUTER_MARGIN:
        outer.append(round(level, 3))
        level += OUTER_STEP
    return [-level for level in reversed(outer)] + INNER_LEVELS + outer


def with_mode(lines, mode):
    """The kit transistors of a cell set to pre_layout=mode, unless a line gives its own."""
    found = []
    for line in lines:
        text, mark, comment = line.partition(";")
        if kit_transistor(text.split()) and "pre_layout=" not in text.lower():
            line = f"{text.rstrip()} pre_layout={mode:g}" + (f"  {mark}{comment}" if mark else "")
        found.append(line)
    return found


def ota_sweep(header, netlist, provided, vdd, folder, mode=1, nets=()):
    """DC gain of ota_fc at each differential output level, its input capacitance on each X, its
    own feedback capacitance from each X to its output, and the swing of the inner nets named.

    The drawn core's extraction holds the wiring that the kit's pre_layout=1 adds to each
    transistor as overlap and fringe capacitance, so ota_fc takes the core's mode.
    """
    levels = ota_levels(vdd)
    body = with_mode(inline(ROOT / "spice/ota_fc.sp", provided, top=False), mode) + OTA_FIXTURE.splitlines()
    body += [".control",
             "* differential drive at vcm: the gate current of one side over half the drive",
             "ac lin 1 1meg 1meg",
             "let gate = -imag(i(vinp)) / (2 * pi * 1e6 * 0.5)",
             'echo "gate $&gate"',
             "foreach level " + " ".join(f"{level:g}" for level in levels),
             "  let half = $level / 2",
             "  alter vop dc = -half",
             "  alter von dc = half",
             "  op",
             "  let vo = v(outp) - v(outn)",
             "  let cm = (v(outp) + v(outn)) / 2 - v(vcm)",
             '  echo "level $level $&vo $&cm"',
             *[line for index, net in enumerate(nets)
               for line in (f"  let node{index} = v({OTA}.{net})", f'  echo "node $level {net} $&node{index}"')],
             "  ac lin 1 0.1 0.1",
             "  let a = real(v(outp) - v(outn))",
             "  let b = imag(v(outp) - v(outn))",
             '  echo "gain $level $&a $&b"',
             "* current into XP less that into XN, the feedback inductors' share taken off",
             f"  ac lin 1 {FEEDBACK_FREQUENCY:g} {FEEDBACK_FREQUENCY:g}",
             "  let drive = i(vinn) - i(von) - i(vinp) + i(vop)",
             "  let loop = (v(outp) - v(outn)) / (v(xp) - v(xn))",
             "  let dr = real(drive)",
             "  let di = imag(drive)",
             "  let lr = real(loop)",
             "  let li = imag(loop)",
             '  echo "feedback $level $&dr $&di $&lr $&li"',
             "  destroy all",
             "end",
             ".endc"]
    output = ngspice(deck("model bench: ota_fc gain across the output range", header, netlist, body), folder, "ota")
    return read_sweep(output, levels, nets)


def own_feedback(gate, drive, loop):
    """The OTA's capacitance from each X to its own output, from the input current at 1 kHz.

    The input pair's Cgd sits on the folding node, which follows the output, so each X draws
    jw (C_gate + C_feedback (1 + A)) per volt of differential drive. At 1 kHz A is still about
    25,000, so the feedback term stands several times above the gate's.
    """
    capacitance = complex(*drive) / (2j * math.pi * FEEDBACK_FREQUENCY)
    value = (capacitance - gate) / (1 + complex(*loop))
    if not (math.isfinite(value.real) and math.isfinite(value.imag)) or abs(value.imag) > FEEDBACK_PHASE * abs(value.real):
        raise BenchError(f"ota: the feedback capacitance {value.real:.4g} {value.imag:+.4g}j F is not a capacitive reading")
    return value.real


def read_sweep(output, levels, nets=()):
    gate = re.findall(r"(?m)^gate (\S+)\s*$", output)
    points = {float(level): (float(vout), float(cm)) for level, vout, cm in re.findall(r"(?m)^level (\S+) (\S+) (\S+)\s*$", output)}
    gains = {float(level): (float(real), float(imag)) for level, real, imag in re.findall(r"(?m)^gain (\S+) (\S+) (\S+)\s*$", output)}
    currents = {float(level): ((float(dr), float(di)), (float(lr), float(li)))
                for level, dr, di, lr, li in re.findall(r"(?m)^feedback (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", output)}
    if len(gate) != 1 or not float(gate[0]) > 0:
        raise BenchError("ota: no input capacitance")

    # GAIN TABLE
    table = []
    for level in levels:
        if level not in points or level not in gains:
            raise BenchError(f"ota: no result at {level:g} V")
        (vout, cm), (real, imag) = points[level], gains[level]
        if not all(map(math.isfinite, (vout, cm, real, imag))) or real <= 0:
            raise BenchError(f"ota: no positive gain at {level:g} V")
        if level not in INNER_LEVELS:
            table.append((vout, real))
            continue
        if abs(cm) > CM_LIMIT:
            raise BenchError(f"ota: output CM {1000 * cm:.1f} mV from vcm at {level:g} V")
        if abs(imag) > DC_PHASE * real:
            raise BenchError(f"ota: the gain at {level:g} V is not a DC reading ({real:.4g} {imag:+.4g}j)")
        table.append((vout, real))

    # FEEDBACK CAPACITANCE
    # The gain from -FS to +FS sees the mean over that span.
    inside = sorted(level for level in levels if abs(level) <= FULL_SCALE + 1e-9)
    if not inside:
        raise BenchError("ota: no level within full scale")
    for level in inside:
        if level not in currents:
            raise BenchError(f"ota: no feedback reading at {level:g} V")
    values = [own_feedback(float(gate[0]), *currents[level]) for level in inside]
    feedback = values[0]
    if len(inside) > 1:
        feedback = sum((left + right) / 2 * (high - low) for left, right, low, high
                       in zip(values, values[1:], inside, inside[1:])) / (inside[-1] - inside[0])

    # INNER NETS
    # The secant from -FS to +FS, as the gain is read
    nodes = {(float(level), net.lower()): value for level, net, value in re.findall(r"(?m)^node (\S+) (\S+) (\S+)\s*$", output)}
    outputs = [points.get(level, (math.nan,))[0] for level in (FULL_SCALE, -FULL_SCALE)]
    swing = {}
    for net in nets:
        try:
            high, low = (float(nodes[(level, net)]) for level in (FULL_SCALE, -FULL_SCALE))
        except (KeyError, ValueError):
            raise BenchError(f"ota: no voltage of {OTA}.{net} at +-{FULL_SCALE:g} V") from None
        swing[net] = (high - low) / (outputs[0] - outputs[1])
        if not math.isfinite(swing[net]):
            raise BenchError(f"ota: no swing of {OTA}.{net}")
    return table, float(gate[0]), feedback, swing


def input_error(table, vout):
    """Integral of dv/A from 0 to vout, with log(A) straight between the points and A constant beyond them."""
    points = sorted(table)
    if vout < 0 and points[0][0] >= 0:
        return -input_error(table, -vout)

    def gain_at(level):
        if level <= points[0][0]:
            return points[0][1]
        for (left, left_gain), (right, right_gain) in zip(points, points[1:]):
            if level <= right:
                return left_gain * (right_gain / left_gain) ** ((level - left) / (right - left))
        return points[-1][1]

    low, high = sorted((0.0, vout))
    edges = [low] + [level for level, _ in points if low < level < high] + [high]
    total = 0.0
    for left, right in zip(edges, edges[1:]):
        first, last = gain_at(left), gain_at(right)
        total += (right - left) / first if first == last else (right - left) * (1 / first - 1 / last) / math.log(last / first)
    return total if vout >= 0 else -total


def large_signal_gain(table, vout):
    return vout / input_error(table, vout)


# WHOLE CIRCUIT

def pwl(name, points):
    pairs = [f"{moment:.10g} {value:.10g}" for moment, value in points]
    lines = [f"{name} pwl({pairs[0]}"]
    lines += [f"+ {' '.join(pairs[index:index + 4])}" for index in range(1, len(pairs), 4)]
    return lines + ["+ )"]


def stimulus(vdd, plan=RECORD):
    """SIG, RANGE and G32 for the record. Each cycle's level and range arrive in the middle of the
    p2 before its p1. RANGE is high at gain 2 only and G32 at gain 32 only."""
    if plan[0][0] != 8:
        raise BenchError("the record must open at gain 8, the range the deck starts in")
    signal = [(0.0, plan[0][1] * FULL_SCALE / 8)]
    pins = {2: [(0.0, 0.0)], 32: [(0.0, 0.0)]}
    for index, (gain, level, _) in enumerate(plan[1:], start=1):
        moment = index * PERIOD - PERIOD / 4
        vin, last = level * FULL_SCALE / gain, signal[-1][1]
        if vin != last:
            signal += [(moment, last), (moment + EDGE, vin)]
        for selected, pin in pins.items():
            wanted, held = vdd if gain == selected else 0.0, pin[-1][1]
            if wanted != held:
                pin += [(moment, held), (moment + EDGE, wanted)]
    return pwl("VSIG SIG 0", signal) + pwl("VRANGE RANGE 0", pins[2]) + pwl("VG32 G32 0", pins[32])


def whole_circuit(bench, gain, header, netlist, provided, folder, record, extra=()):
    # Sparse 1.3 in place of the KLU that benches/source.sp chooses: under KLU the operating
    # point of some runs warns of a singular matrix at a PSP noise node before gmin stepping
    # solves it, and this bench fails on that warning. Neither solver is a cure for the NaN
    # stop that the record can meet while the output slews to a gain-2 over-range level.
    body = inline(ROOT / bench, provided) + [".option sparse", *extra]
    ngspice(deck(f"model bench: {bench} at gain {gain}", header, netlist, body, [("gain", gain)]), folder, Path(bench).stem)
    try:
        return pga_measure.read_record(folder / record)
    except pga_measure.MeasureError as error:
        raise BenchError(str(error)) from None


def record_samples(record, vdd, plan=RECORD):
    """One sample a cycle, each checked against the level and range that the record asked for."""
    try:
        found = pga_measure.samples(record, vdd)
        latched = pga_measure.nominal_gains(record, found, vdd, None)
    except pga_measure.MeasureError as error:
        raise BenchError(str(error)) from None
    if len(found) != len(plan):
        raise BenchError(f"the record holds {len(found)} samples for {len(plan)} cycles")
    for number, (sample, gain_found, (gain, level, _)) in enumerate(zip(found, latched, plan), start=1):
        want = level * FULL_SCALE / gain
        if gain_found != gain or abs(sample["vin"] - want) > 1e-3 * FULL_SCALE / gain:
            raise BenchError(f"sample {number} is {sample['vin']:.6g} V at gain {gain_found}, not {want:.6g} V at gain {gain}")
    return found


def fit_tau(time, values, start, stop):
    """Time constant of the output's approach to its value at stop, from a line through log(error)."""
    final = pga_measure.value_at(time, values, stop)
    step = final - pga_measure.value_at(time, values, start)
    if step == 0:
        raise BenchError("the output does not step")
    upper, lower = TAU_WINDOW
    points, entered = [], False
    for moment, value in zip(time, values):
        if not start < moment < stop:
            continue
        left = abs(final - value) / abs(step)
        if left <= lower:
            break
        if left <= upper:
            entered = True
        if entered:
            points.append((moment, math.log(left)))
    if len(points) < 4:
        raise BenchError(f"{len(points)} points inside the fitting window, fewer than 4")
    mean_time = sum(moment for moment, _ in points) / len(points)
    mean_log = sum(log for _, log in points) / len(points)
    spread = sum((moment - mean_time) ** 2 for moment, _ in points)
    slope = sum((moment - mean_time) * (log - mean_log) for moment, log in points) / spread
    if not slope < 0:
        raise BenchError("the output does not approach its final value")
    return -1 / slope


def last_index(group, gain, plan=RECORD):
    found = [index for index, entry in enumerate(plan) if entry[2] == group and entry[0] == gain]
    if not found:
        raise BenchError(f"the record has no {group} sample at gain {gain}")
    return found[-1]


def level_index(gain, level, plan=RECORD):
    for index, entry in enumerate(plan):
        if entry[0] == gain and entry[1] == level and entry[2] != "settle":
            return index
    raise BenchError(f"the record has no {level:+g} FS sample at gain {gain}")


def record_figures(record, found, vdd, gains, plan=RECORD):
    """vcm, vos in each range, tau and the clip at gains 8 and 32, and the dead time of p2, from
    the transistor record.

    vos is read on the last zero of each range once the output CM has settled. tau is fitted to
    the p2 of the first +FS sample at its gain, and the dead time is the part of CLK's low phase
    that is not spent settling at gain 8 (non-overlap, the P2E lead and the read before it).
    Gains 8 and 2 share tau and the clip in the model.
    """
    try:
        time = record[next(iter(record))]
        outp, outn = pga_measure.column(record, "v(outp)"), pga_measure.column(record, "v(outn)")
        p2, clock = pga_measure.column(record, "v(xdut.p2)"), pga_measure.column(record, "v(clk)")
        vcm = pga_measure.column(record, "v(xdut.vcm)")
    except pga_measure.MeasureError as error:
        raise BenchError(str(error)) from None
    figures = {}

    # SETTLED ZEROS
    settle = [index for index, entry in enumerate(plan) if entry[2] == "settle" and entry[0] == 8]
    cm = [found[index]["cm"] for index in settle[-STEADY_CYCLES:]]
    figures["cm_drift"] = max(cm) - min(cm)
    if len(cm) < STEADY_CYCLES or figures["cm_drift"] > CM_STEADY:
        raise BenchError(f"the output CM moves by {1000 * figures['cm_drift']:.2f} mV over the last zeros at gain 8")
    for gain in GAINS:
        zero = found[last_index("settle", gain, plan)]
        figures[f"vos{gain}"] = zero["vout"] / gains[gain] - zero["vin"]
    figures["vcm"] = pga_measure.value_at(time, vcm, found[settle[-1]]["t_out"])

    # SETTLING
    output = [high - low for high, low in zip(outp, outn)]
    for gain, name in ((8, "tau"), (32, "tau32")):
        index = level_index(gain, 1.0, plan)
        step = found[index]
        starts = [moment for moment in pga_measure.crossings(time, p2, vdd / 2, "rise") if moment < step["t_out"]]
        if not starts or starts[-1] < found[index - 1]["t_out"]:
            raise BenchError(f"no p2 start before the full-scale sample at gain {gain}")
        start = starts[-1]
        figures[name] = fit_tau(time, output, start, step["t_out"])
        if gain != 8:
            continue
        falls = [moment for moment in pga_measure.crossings(time, clock, vdd / 2, "fall") if moment < start]
        # The output is read as P2E falls, a few ns either side of CLK's rise, so the end of this
        # low phase is the first rise after p2 started.
        rises = [moment for moment in pga_measure.crossings(time, clock, vdd / 2, "rise") if moment > start]
        if not falls or not rises:
            raise BenchError("no CLK edges around the full-scale sample's p2")
        figures["dead_time"] = (rises[0] - falls[-1]) - (step["t_out"] - start)
        if figures["dead_time"] < 0:
            raise BenchError("p2 settles for longer than CLK is low")

    # CLIP
    for gain, suffix in ((8, ""), (32, "32")):
        for name, level in (("clip_high", CLIP_LEVEL), ("clip_low", -CLIP_LEVEL)):
            sample = found[level_index(gain, level, plan)]
            if not abs(sample["vout"]) < 0.95 * abs(sample["vin"]) * gains[gain]:
                raise BenchError(f"the output does not clip at {level:+g} FS at gain {gain} ({sample['vout']:.4g} V)")
            figures[name + suffix] = sample["vout"]
    return figures


def gain_of(pairs):
    (high_in, high_out), (low_in, low_out) = pairs
    return (high_out - low_out) / (high_in - low_in)


def full_scale_gain(found, gain, plan=RECORD, value="vout"):
    return gain_of([(found[level_index(gain, level, plan)]["vin"], found[level_index(gain, level, plan)][value])
                    for level in (1.0, -1.0)])


def model_params(corner, caps, ota, record, found, vdd, plan=RECORD):
    _, gate, feedback, swing = ota
    params = {"corner": corner}
    for gain in GAINS:
        params[f"g{gain}"], params[f"beta{gain}"] = feedback_network(caps, gain, gate, feedback, swing)
    params.update(record_figures(record, found, vdd, {gain: params[f"g{gain}"] for gain in GAINS}, plan))
    return params


# MODEL

PARAMS = ("g8", "g2", "g32", "beta8", "beta2", "beta32", "vos8", "vos2", "vos32", "tau", "tau32", "dead_time",
          "clip_high", "clip_low", "clip_high32", "clip_low32", "vcm")


def write_params(path, params, table):
    lines = [f"# saicds_pga model at {params['corner']}"]
    for key in PARAMS:
        lines.append(f"{key} {params[key]:.10g}")
    # two sweep steps beyond the clip, so that A is interpolated up to it
    reach = max(params["clip_high"], -params["clip_low"], params["clip_high32"], -params["clip_low32"]) + 2 * OUTER_STEP
    inside = [(vout, gain) for vout, gain in table if abs(vout) <= reach]
    for key in ("a8", "a2", "a32"):
        lines += [f"{key} {vout:.10g} {gain:.10g}" for vout, gain in inside]
    Path(path).write_text("\n".join(lines) + "\n")


def tone():
    amplitude = FULL_SCALE / 8
    return [amplitude * math.sin(2 * math.pi * THD_BIN * index / THD_POINTS) for index in range(-THD_LEAD, THD_POINTS)]


def run_model(runner, params, inputs, folder, spectrum=True):
    """Model outputs as (range code, vin, vout), and thd_db of its last 4096 samples when asked."""
    stimulus, response = folder / "model_input.txt", folder / "model_output.txt"
    stimulus.write_text("".join(f"{code} {vin:.12g}\n" for code, vin in inputs))
    command = shlex.split(runner) + [f"+params={params}", f"+input={stimulus}", f"+output={response}"]
    command += [f"+thd_bin={THD_BIN}"] if spectrum else []
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"the model runner does not start: {error}") from None
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model runner failed (exit {result.returncode}), see {folder / 'model.log'}")
    return read_model_output(response, inputs), read_thd(result.stdout) if spectrum else None


def read_model_output(path, inputs):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: the model wrote no output")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            code, vin, vout = int(words[0]), float(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise BenchError(f"{path}:{number}: not 'range vin vout'") from None
        if len(words) != 3 or not math.isfinite(vin) or not math.isfinite(vout):
            raise BenchError(f"{path}:{number}: not 'range vin vout'")
        rows.append((code, vin, vout))
    if len(rows) != len(inputs):
        raise BenchError(f"{path}: {len(rows)} samples for {len(inputs)} input cycles")
    for number, ((code, vin, _), (asked_code, asked_vin)) in enumerate(zip(rows, inputs), start=1):
        if code != asked_code or abs(vin - asked_vin) > 1e-9 + 1e-6 * abs(asked_vin):
            raise BenchError(f"{path}: sample {number} is not input cycle {number}")
    return rows


def read_thd(text):
    found = re.findall(r"(?m)^\s*thd_db\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError("the model runner printed no single thd_db")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"thd_db = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise BenchError("thd_db is not finite")
    return value


# COMMAND

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def check_runner(runner):
    binary = ROOT / shlex.split(runner)[-1]
    if not binary.is_file():
        raise BenchError(f"{binary.relative_to(ROOT) if binary.is_relative_to(ROOT) else binary}: the model runner is not built")
    # A runner older than its sources would judge the last model built, not this one.
    if runner == MODEL_RUNNER:
        newer = sorted(path.name for path in (ROOT / "model").glob("*.sv") if path.stat().st_mtime > binary.stat().st_mtime)
        if newer:
            raise BenchError(f"build/model/run is older than {', '.join(newer)}: rebuild it")


def compare(found, rows, plan=RECORD):
    """Largest |model - transistors| of each group and gain, in % of the 2.0 Vppd full scale."""
    worst = {}
    for (gain, _, group), sample, (_, _, vout) in zip(plan, found, rows):
        if group in ("in", "over"):
            key = (group, gain)
            worst[key] = max(worst.get(key, 0.0), 100 * abs(vout - sample["vout"]) / (2 * FULL_SCALE))
    return worst


def corner_setting():
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    return header, netlist, folder, environment("SIGNOFF_CORNER"), float(environment("SIGNOFF_VDD"))


def network(header, netlist, vdd, folder):
    """The core's capacitances with the cells its netlist provides, and the OTA's gain table, gate
    capacitance, own feedback capacitance and the swing of its nets beside X."""
    lines = read_subckt(netlist, CORE)
    units, parasitics, driven = core_elements(lines)
    unit_value = measure_units({size for _, _, size in units}, header, folder / "units")
    caps = capacitances(units, parasitics, unit_value, driven)
    mode = device_mode(lines)
    nets = sorted({ota_net(net) for a, b, _ in caps if {a, b} & X_NETS for net in (a, b) if ota_net(net)})
    # Without them the input pair's drawn gate-drain wiring would count as load alone.
    if mode == 0 and not nets:
        raise BenchError(f"the drawn core has no net of {OTA} beside X ({OTA}_foldp and the like)")
    provided = provided_cells(netlist)
    ota = ota_sweep(header, netlist, provided, vdd, folder / "ota", mode, nets)
    return caps, provided, ota


def own_gain(runner):
    """The model's gain from the capacitors and A(vout) alone, without the transistor record.

    The offset is zero, tau is 1 ps so that every sample has settled, and the clip lies beyond
    any level, so the runner gives the static output of G, beta and A.
    """
    header, netlist, folder, corner, vdd = corner_setting()
    check_runner(runner)
    caps, _, ota = network(header, netlist, vdd, folder)
    table, gate, feedback, swing = ota
    params = {"corner": corner, "vos8": 0.0, "vos2": 0.0, "vos32": 0.0, "tau": 1e-12, "tau32": 1e-12,
              "dead_time": 0.0, "clip_high": 2 * vdd, "clip_low": -2 * vdd, "clip_high32": 2 * vdd,
              "clip_low32": -2 * vdd, "vcm": vdd / 2}
    for gain in GAINS:
        params[f"g{gain}"], params[f"beta{gain}"] = feedback_network(caps, gain, gate, feedback, swing)
    write_params(folder / "model_own.params", params, table)
    inputs = [(RANGE_CODE[gain], sign * FULL_SCALE / gain) for gain in GAINS for sign in (1, -1)]
    rows, _ = run_model(runner, folder / "model_own.params", inputs, folder, spectrum=False)
    figures = {}
    for index, gain in enumerate(GAINS):
        figures[f"model_gain_g{gain}"] = gain_of([(vin, vout) for _, vin, vout in rows[2 * index:2 * index + 2]])
        figures[f"cap_gain_g{gain}"] = params[f"g{gain}"]
    figures["ota_feedback_ff"] = 1e15 * feedback
    figures["ota_wiring_feedback_ff"] = 1e15 * ota_wiring(caps, swing)
    figures["ota_gate_ff"] = 1e15 * gate
    return figures


def bench(runner):
    header, netlist, folder, corner, vdd = corner_setting()
    check_runner(runner)

    caps, provided, ota = network(header, netlist, vdd, folder)
    table, gate, feedback, swing = ota

    # TRANSISTOR RECORD
    record = whole_circuit("benches/model_step.sp", 8, header, netlist, provided, folder / "record",
                           "model_step.txt", [*stimulus(vdd), f".param cycles={len(RECORD)}"])
    found = record_samples(record, vdd)

    # MODEL
    params = model_params(corner, caps, ota, record, found, vdd)
    write_params(folder / "model.params", params, table)
    inputs = [(RANGE_CODE[gain], sample["vin"]) for (gain, _, _), sample in zip(RECORD, found)]
    inputs += [(RANGE_CODE[8], vin) for vin in tone()]
    rows, thd = run_model(runner, folder / "model.params", inputs, folder)
    modelled = [{"vin": vin, "vout": vout} for _, vin, vout in rows[:len(RECORD)]]

    # FIGURES
    figures = {}
    worst = compare(found, rows)
    for group, name in (("in", "inrange"), ("over", "overrange")):
        figures[f"model_{name}_err_pct_fs"] = max(worst[(group, gain)] for gain in GAINS)
        for gain in GAINS:
            figures[f"model_{name}_err_g{gain}_pct_fs"] = worst[(group, gain)]
    for gain in GAINS:
        model_gain, transistor_gain = full_scale_gain(modelled, gain), full_scale_gain(found, gain)
        figures[f"gain_err_g{gain}_pct"] = 100 * (model_gain / transistor_gain - 1)
        figures[f"model_gain_g{gain}"] = model_gain
        figures[f"transistor_gain_g{gain}"] = transistor_gain
    figures["thd_db"] = thd
    for gain in GAINS:
        figures[f"cap_gain_g{gain}"] = params[f"g{gain}"]
        figures[f"beta_g{gain}"] = params[f"beta{gain}"]
        figures[f"vos_g{gain}_uv"] = 1e6 * params[f"vos{gain}"]
    figures["ota_feedback_ff"] = 1e15 * feedback
    figures["ota_wiring_feedback_ff"] = 1e15 * ota_wiring(caps, swing)
    figures["ota_gate_ff"] = 1e15 * gate
    figures["cm_drift_mv"] = 1e3 * params["cm_drift"]
    figures["tau_ns"] = 1e9 * params["tau"]
    figures["tau_g32_ns"] = 1e9 * params["tau32"]
    figures["dead_time_ns"] = 1e9 * params["dead_time"]
    figures["clip_high_v"], figures["clip_low_v"] = params["clip_high"], params["clip_low"]
    figures["clip_high_g32_v"], figures["clip_low_g32_v"] = params["clip_high32"], params["clip_low32"]
    figures["a_fs_db"] = 20 * math.log10(min(gain for vout, gain in table if abs(vout) <= FULL_SCALE + 1e-6))
    figures["a_large_fs_db"] = 20 * math.log10(min(large_signal_gain(table, level) for level in (FULL_SCALE, -FULL_SCALE)))
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runner", default=MODEL_RUNNER,
                        help="command that runs the model, before its plusargs")
    parser.add_argument("--own-gain", action="store_true",
                        help="only the model's gain from the capacitors and A(vout), without the transistor record")
    options = parser.parse_args(arguments)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        figures = own_gain(options.runner) if options.own_gain else bench(options.runner)
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if options.runner != MODEL_RUNNER:
        print(f"model_bench: the model was run by {options.runner}, not by {MODEL_RUNNER}")
    print(f"model_bench: the simulations took {used.ru_utime + used.ru_stime - before.ru_utime - before.ru_stime:.1f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
