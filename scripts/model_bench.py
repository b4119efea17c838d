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
OUTER_STEP = 0.2                # OTA sweep beyond full scale, V
CM_LIMIT = 0.030                # operating-point output CM from vcm, V
DC_PHASE = 1e-3                 # largest imag/real of the OTA gain that still reads DC
TAU_WINDOW = (0.1, 0.002)       # share of the step left over which tau is fitted
THD_BIN = 17
THD_POINTS = 4096
THD_LEAD = 8                    # tone samples ahead of the analysed record
MODEL_RUNNER = "vvp build/model/run"
RANGE_CODE = {8: 0, 2: 1}

# Nets of the flat extracted core. The P output's summing node is xn: S3 joins xn to OUTP in p1,
# Cin runs from ap to xn, Cf from xn to yp, and S5 joins yp to OUTP in p2. The range TG joins zp
# to xn at gain 2, and the Cx units run from zp to yp. The N side is its mirror.
SIDES = (
    {"x": "xn", "a": "ap", "y": "yp", "z": "zp", "out": "outp"},
    {"x": "xp", "a": "an", "y": "yn", "z": "zn", "out": "outn"},
)
CORE = "pga_core"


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


def read_subckt(path, name):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    body, inside = None, False
    for line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body, inside = [], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if body is None or inside:
        raise BenchError(f"{path}: no complete subcircuit {name}")
    return body


def core_elements(lines):
    """The MIM capacitors as (top, bottom, (w, l)) and the extracted capacitances as (a, b, farad)."""
    units, parasitics = [], []
    for line in lines:
        words = line.split()
        first = words[0][0].lower()
        if first == "c":
            if len(words) < 4:
                raise BenchError(f"capacitor with no value: {line}")
            parasitics.append((words[1].lower(), words[2].lower(), spice_number(words[3])))
        elif first == "x" and any(word.lower() == "cap_cmim" for word in words):
            model = [word.lower() for word in words].index("cap_cmim")
            settings = dict(word.lower().split("=", 1) for word in words[model + 1:] if "=" in word)
            if model != 3 or "w" not in settings or "l" not in settings:
                raise BenchError(f"cap_cmim without two nodes, w and l: {line}")
            size = (round(spice_number(settings["w"]), 9), round(spice_number(settings["l"]), 9))
            units.append((words[1].lower(), words[2].lower(), size))
    if not units:
        raise BenchError("the core holds no cap_cmim")
    return units, parasitics


def capacitances(units, parasitics, unit_value):
    """Every capacitance of the core as (a, b, farad)."""
    return [(top, bottom, unit_value[size]) for top, bottom, size in units] + parasitics


def phase2_net(net, gain):
    # In p2 each Y plate sits on its output through S5. At gain 2 each Z plate is joined to its X.
    for side in SIDES:
        if net == side["y"]:
            return side["out"]
        if gain == 2 and net == side["z"]:
            return side["x"]
    return net


def feedback_network(caps, gain, gate=0.0):
    """Closed-loop gain from the capacitors and feedback factor, in p2 at this gain.

    Each X node's charge is kept from p1 to p2. A capacitance to its own A counts in Cin and one
    to the other A against it, likewise to its own and the other output (Y included) for Cf.
    Every capacitance on X counts in the total, and one to the other X twice, since that node
    moves the opposite way. gate is the OTA's input capacitance on each X.
    """
    nets = {net for a, b, _ in caps for net in (a, b)}
    missing = sorted({net for side in SIDES for net in side.values()} - nets)
    if missing:
        raise BenchError(f"the core netlist has no net {', '.join(missing)}")
    gains, betas = [], []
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
        if cin <= 0 or cf <= 0:
            raise BenchError(f"{side['x']} at gain {gain}: no input or no feedback capacitance")
        total += gate
        gains.append(cin / cf)
        betas.append(cf / total)
    return sum(gains) / 2, sum(betas) / 2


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
    while level < vdd - 0.05:
        outer.append(round(level, 3))
        level += OUTER_STEP
    return [-level for level in reversed(outer)] + INNER_LEVELS + outer


def ota_sweep(header, netlist, provided, vdd, folder):
    """DC gain of ota_fc at each differential output level, and its input capacitance on each X."""
    levels = ota_levels(vdd)
    body = inline(ROOT / "spice/ota_fc.sp", provided, top=False) + OTA_FIXTURE.splitlines()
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
             "  ac lin 1 0.1 0.1",
             "  let a = real(v(outp) - v(outn))",
             "  let b = imag(v(outp) - v(outn))",
             '  echo "gain $level $&a $&b"',
             "  destroy all",
             "end",
             ".endc"]
    output = ngspice(deck("model bench: ota_fc gain across the output range", header, netlist, body), folder, "ota")
    return read_sweep(output, levels)


def read_sweep(output, levels):
    gate = re.findall(r"(?m)^gate (\S+)\s*$", output)
    points = {float(level): (float(vout), float(cm)) for level, vout, cm in re.findall(r"(?m)^level (\S+) (\S+) (\S+)\s*$", output)}
    gains = {float(level): (float(real), float(imag)) for level, real, imag in re.findall(r"(?m)^gain (\S+) (\S+) (\S+)\s*$", output)}
    if len(gate) != 1 or not float(gate[0]) > 0:
        raise BenchError("ota: no input capacitance")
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
    return table, float(gate[0])


def output_swing(table, beta):
    """Differential level, each way from zero, at which the loop gain A beta falls to 1."""
    ends = []
    for sign in (1, -1):
        points = sorted((sign * vout, gain) for vout, gain in table if sign * vout > 0)
        for (inner, inner_gain), (outer, outer_gain) in zip(points, points[1:]):
            if outer_gain * beta < 1 <= inner_gain * beta:
                share = math.log(inner_gain * beta) / math.log(inner_gain / outer_gain)
                ends.append(inner + share * (outer - inner))
                break
        else:
            raise BenchError("ota: the loop gain stays above 1 up to the largest level swept")
    return min(ends)


# WHOLE CIRCUIT

def whole_circuit(bench, gain, header, netlist, provided, folder, record):
    # Sparse 1.3 in place of the KLU that benches/source.sp chooses: under KLU the operating
    # point of some runs warns of a singular matrix at a PSP noise node before gmin stepping
    # solves it, and this bench fails on that warning.
    body = inline(ROOT / bench, provided) + [".option sparse"]
    ngspice(deck(f"model bench: {bench} at gain {gain}", header, netlist, body, [("gain", gain)]), folder, Path(bench).stem)
    try:
        return pga_measure.read_record(folder / record)
    except pga_measure.MeasureError as error:
        raise BenchError(str(error)) from None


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


def step_figures(record, vdd, gain):
    """Residual offset from the zero sample, tau and t2 from the full-scale p2 step that follows it."""
    try:
        found = pga_measure.samples(record, vdd)
        time = record[next(iter(record))]
        outp, outn = pga_measure.column(record, "v(outp)"), pga_measure.column(record, "v(outn)")
        p2 = pga_measure.column(record, "v(xdut.p2)")
        vcm = pga_measure.column(record, "v(xdut.vcm)")
    except pga_measure.MeasureError as error:
        raise BenchError(str(error)) from None
    if len(found) < 2:
        raise BenchError("the step record holds fewer than two samples")
    zero, step = found[0], found[1]
    if abs(zero["vin"]) > 1e-3 or step["vin"] < FULL_SCALE / 8 / 2:
        raise BenchError("the step record is not a zero sample followed by a full-scale one")
    starts = [moment for moment in pga_measure.crossings(time, p2, vdd / 2, "rise") if moment < step["t_out"]]
    if not starts or starts[-1] < zero["t_out"]:
        raise BenchError("no p2 start before the full-scale sample")
    start = starts[-1]
    output = [high - low for high, low in zip(outp, outn)]
    return {
        "vos": zero["vout"] / gain - zero["vin"],
        "tau": fit_tau(time, output, start, step["t_out"]),
        "t2": step["t_out"] - start,
        "vcm": pga_measure.value_at(time, vcm, zero["t_out"]),
    }


def dc_samples(record, vdd, nominal):
    """(vin, vout) of the 0, +FS and -FS samples of a dcgain record."""
    try:
        found = pga_measure.samples(record, vdd)
    except pga_measure.MeasureError as error:
        raise BenchError(str(error)) from None
    pairs = [(sample["vin"], sample["vout"]) for sample in found]
    check_dc_inputs([vin for vin, _ in pairs], nominal)
    return pairs


def check_dc_inputs(inputs, nominal):
    threshold = FULL_SCALE / nominal / 2
    if len(inputs) != 3 or not (abs(inputs[0]) < threshold / 100 and inputs[1] > threshold and inputs[2] < -threshold):
        raise BenchError(f"gain {nominal}: expected the samples 0, +FS and -FS, found {', '.join(f'{vin:.4g}' for vin in inputs)}")


def gain_of(pairs):
    (_, _), (high_in, high_out), (low_in, low_out) = pairs
    return (high_out - low_out) / (high_in - low_in)


# MODEL

def write_params(path, params, table):
    lines = [f"# saicds_pga model at {params['corner']}"]
    for key in ("g8", "g2", "beta8", "beta2", "vos", "tau", "t2", "swing", "vcm"):
        lines.append(f"{key} {params[key]:.10g}")
    inside = [(vout, gain) for vout, gain in table if abs(vout) <= params["swing"] + OUTER_STEP]
    for key in ("a8", "a2"):
        lines += [f"{key} {vout:.10g} {gain:.10g}" for vout, gain in inside]
    Path(path).write_text("\n".join(lines) + "\n")


def tone():
    amplitude = FULL_SCALE / 8
    return [amplitude * math.sin(2 * math.pi * THD_BIN * index / THD_POINTS) for index in range(-THD_LEAD, THD_POINTS)]


def run_model(runner, params, inputs, folder):
    """Model outputs as (range code, vin, vout), and thd_db of its last 4096 samples."""
    stimulus, response = folder / "model_input.txt", folder / "model_output.txt"
    stimulus.write_text("".join(f"{code} {vin:.12g}\n" for code, vin in inputs))
    command = shlex.split(runner) + [f"+params={params}", f"+input={stimulus}", f"+output={response}", f"+thd_bin={THD_BIN}"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"the model runner does not start: {error}") from None
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model runner failed (exit {result.returncode}), see {folder / 'model.log'}")
    return read_model_output(response, inputs), read_thd(result.stdout)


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


def bench(runner):
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    corner, vdd = environment("SIGNOFF_CORNER"), float(environment("SIGNOFF_VDD"))
    check_runner(runner)

    # CAPACITORS
    units, parasitics = core_elements(read_subckt(netlist, CORE))
    unit_value = measure_units({size for _, _, size in units}, header, folder / "units")
    caps = capacitances(units, parasitics, unit_value)
    provided = provided_cells(netlist)

    # OTA
    table, gate = ota_sweep(header, netlist, provided, vdd, folder / "ota")
    params = {"corner": corner}
    params["g8"], params["beta8"] = feedback_network(caps, 8, gate)
    params["g2"], params["beta2"] = feedback_network(caps, 2, gate)
    params["swing"] = output_swing(table, params["beta8"])

    # OFFSET AND SETTLING
    record = whole_circuit("benches/model_step.sp", 8, header, netlist, provided, folder / "step", "model_step.txt")
    params.update(step_figures(record, vdd, params["g8"]))

    # TRANSISTOR GAIN
    transistor = {}
    for gain in (8, 2):
        record = whole_circuit("benches/dcgain.sp", gain, header, netlist, provided, folder / f"gain_{gain}", "dcgain.txt")
        transistor[gain] = dc_samples(record, vdd, gain)

    # MODEL
    write_params(folder / "model.params", params, table)
    inputs = [(RANGE_CODE[gain], vin) for gain in (8, 2) for vin, _ in transistor[gain]]
    inputs += [(RANGE_CODE[8], vin) for vin in tone()]
    rows, thd = run_model(runner, folder / "model.params", inputs, folder)
    figures = {}
    for index, gain in enumerate((8, 2)):
        model_gain = gain_of([(vin, vout) for _, vin, vout in rows[3 * index:3 * index + 3]])
        figures[f"gain_err_g{gain}_pct"] = 100 * (model_gain / gain_of(transistor[gain]) - 1)
        figures[f"model_gain_g{gain}"] = model_gain
        figures[f"transistor_gain_g{gain}"] = gain_of(transistor[gain])
    figures["thd_db"] = thd
    figures["cap_gain_g8"], figures["cap_gain_g2"] = params["g8"], params["g2"]
    figures["beta_g8"], figures["beta_g2"] = params["beta8"], params["beta2"]
    figures["vos_uv"] = 1e6 * params["vos"]
    figures["tau_ns"] = 1e9 * params["tau"]
    figures["swing_v"] = params["swing"]
    figures["a_fs_db"] = 20 * math.log10(min(gain for vout, gain in table if abs(vout) <= FULL_SCALE + 1e-6))
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runner", default=MODEL_RUNNER,
                        help="command that runs the model, before its plusargs")
    options = parser.parse_args(arguments)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        figures = bench(options.runner)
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
