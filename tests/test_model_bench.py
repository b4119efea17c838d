import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import model_bench
from model_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases"
UNIT = 250e-15
FEMTO = 1e-15


def core_caps(path=CASES / "model_core.spice", text=None):
    if text is not None:
        path = Path(text[0]) / "core.spice"
        path.write_text(text[1])
    units, parasitics, driven = model_bench.core_elements(model_bench.read_subckt(path, "pga_core"))
    return model_bench.capacitances(units, parasitics, {(12.86e-6, 12.86e-6): UNIT}, driven)


# CAPACITANCE SUMS

def test_gain_8_from_the_capacitors():
    # Cin 2000 + 10 - 4, Cf 250 + 1 + 0.3 - 0.2 - 0.1; the X-X coupling of 20 fF counts twice
    gain, beta = model_bench.feedback_network(core_caps(), 8)
    assert gain == pytest.approx(2006 / 251.0, rel=1e-9)
    assert beta == pytest.approx(251.0 / 2367.6, rel=1e-9)


def test_gain_2_joins_cx_to_cf():
    # Cx adds 750 to Cf, and the X-Z couplings of 0.5 fF each way become X-X couplings
    gain, beta = model_bench.feedback_network(core_caps(), 2)
    assert gain == pytest.approx(2006 / 1001.0, rel=1e-9)
    assert beta == pytest.approx(1001.0 / 3117.6, rel=1e-9)


def test_gate_capacitance_counts_in_beta_only():
    gain, beta = model_bench.feedback_network(core_caps(), 8, gate=100 * FEMTO)
    assert gain == pytest.approx(2006 / 251.0, rel=1e-9)
    assert beta == pytest.approx(251.0 / 2467.6, rel=1e-9)


def test_coupling_to_the_other_side_lowers_the_gain():
    caps = core_caps()
    plain, _ = model_bench.feedback_network(caps, 8)
    more_own, _ = model_bench.feedback_network(caps + [("xn", "yp", FEMTO), ("xp", "yn", FEMTO)], 8)
    more_other, _ = model_bench.feedback_network(caps + [("xn", "yn", FEMTO), ("xp", "yp", FEMTO)], 8)
    assert more_own == pytest.approx(2006 / 252.0, rel=1e-9)
    assert more_other == pytest.approx(2006 / 250.0, rel=1e-9)
    assert more_own < plain < more_other


def test_the_a_nodes_share_charge(tmp_path):
    # One Cin unit of the P side on a plate of its own: AP keeps 7 units plus 10 + 4 + 3 fF and
    # the floating plate's 250 fF in series with its 2 fF to VSS, AN keeps 8 units plus 14 fF.
    text = (CASES / "model_core.spice").read_text().replace("X14 xn ap", "X14 xfloat ap") + ""
    text = text.replace(".ends pga_core", "Cw21 xfloat VSS 2f\n.ends pga_core")
    gain, _ = model_bench.feedback_network(core_caps(text=(tmp_path, text)), 8)
    plate = 250 * 2 / 252.0
    cap_ap, cap_an = 1750 + 17 + plate, 2014.0
    p_gain, n_gain = (1750 + 10 - 4) / 251.0, 2006 / 251.0
    assert gain == pytest.approx((p_gain * cap_an + n_gain * cap_ap) / (cap_ap + cap_an), rel=1e-9)
    assert gain < (p_gain + n_gain) / 2


def test_a_floating_net_folds_into_its_neighbours():
    caps = model_bench.capacitances([], [("a", "f", 3.0), ("f", "b", 6.0), ("a", "b", 1.0), ("f", "vss", 2.0)],
                                    {}, {"a", "b", "vss"})
    found = {tuple(sorted((a, b))): value for a, b, value in caps}
    assert found == pytest.approx({("a", "b"): 1.0 + 18 / 11, ("a", "vss"): 6 / 11, ("b", "vss"): 12 / 11})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no such netlist"):
        model_bench.read_subckt(tmp_path / "none.spice", "pga_core")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Cw8 VSS xn 60f", "Cw8 VSS xn sixty"), "not a number"),
    (lambda text: text.replace(".ends pga_core", ""), "no complete subcircuit"),
    (lambda text: text.replace("cap_cmim l=12.86u w=12.86u", "cap_cmim l=12.86u"), "w and l"),
    (lambda text: text.replace(" yn ", " yq ").replace(" yn\n", " yq\n"), "no net yn"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    path = tmp_path / "core.spice"
    path.write_text(change((CASES / "model_core.spice").read_text()))
    with pytest.raises(BenchError, match=message):
        model_bench.feedback_network(core_caps(path), 8)


def test_spice_numbers():
    assert model_bench.spice_number("12.86u") == pytest.approx(12.86e-6)
    assert model_bench.spice_number("0.13332m") == pytest.approx(1.3332e-4)
    assert model_bench.spice_number("2meg") == pytest.approx(2e6)
    assert model_bench.spice_number("5.7335e-16") == pytest.approx(5.7335e-16)


# TAU

def approach(tau, step, slew=60e-9, start=1e-6, stop=3e-6, count=400):
    """A slewed start, then an exponential approach of time constant tau to step."""
    time = [start + (stop - start) * index / count for index in range(-20, count + 1)]
    values = []
    for moment in time:
        since = moment - start
        if since <= 0:
            values.append(0.0)
        elif since < slew:
            values.append(step * 0.7 * since / slew)
        else:
            values.append(step * (1 - 0.3 * math.exp(-(since - slew) / tau)))
    return time, values


@pytest.mark.parametrize("tau, step", [(38e-9, 1.0), (90e-9, -1.0)])
def test_tau_of_a_synthetic_approach(tau, step):
    time, values = approach(tau, step)
    assert model_bench.fit_tau(time, values, 1e-6, 3e-6) == pytest.approx(tau, rel=0.01)


def test_tau_fails_on_a_flat_output():
    time = [index * 1e-8 for index in range(300)]
    with pytest.raises(BenchError):
        model_bench.fit_tau(time, [0.5] * 300, 0.0, 2.9e-6)


# OTA SWEEP

def sweep_output(points, gate=2.9e-13):
    lines = [f"gate {gate}"]
    for level, vout, cm, real, imag in points:
        lines += [f"level {level:g} {vout} {cm}", f"gain {level:g} {real} {imag}"]
    return "\n".join(lines) + "\n"


def test_sweep_reads_gain_and_gate():
    levels = [-0.1, 0.0, 0.1]
    text = sweep_output([(level, level * 0.99997, 0.0015, 37000 - abs(level) * 1000, -0.03) for level in levels])
    table, gate = model_bench.read_sweep(text, levels)
    assert gate == pytest.approx(2.9e-13)
    assert table == [(-0.1 * 0.99997, 36900), (0.0, 37000), (0.1 * 0.99997, 36900)]


@pytest.mark.parametrize("point, message", [
    ((0.0, 0.0, 0.040, 37000, 0.0), "output CM"),
    ((0.0, 0.0, 0.001, 37000, 100.0), "not a DC reading"),
    ((0.0, 0.0, 0.001, -37000, 0.0), "no positive gain"),
])
def test_sweep_rejects_a_bad_point(point, message):
    with pytest.raises(BenchError, match=message):
        model_bench.read_sweep(sweep_output([point]), [0.0])


def test_sweep_fails_on_a_missing_level():
    with pytest.raises(BenchError, match="no result at 0.1"):
        model_bench.read_sweep(sweep_output([(0.0, 0.0, 0.001, 37000, 0.0)]), [0.0, 0.1])


def test_input_error_of_a_constant_gain():
    table = [(-1.0, 500.0), (0.0, 500.0), (1.0, 500.0)]
    assert model_bench.input_error(table, 0.8) == pytest.approx(0.8 / 500)
    assert model_bench.input_error(table, -1.6) == pytest.approx(-1.6 / 500)
    assert model_bench.large_signal_gain(table, 1.6) == pytest.approx(500)


def test_large_signal_gain_lies_above_the_incremental_one():
    # 1/A = exp(v ln 10)/1e4 between 0 and 1 V, integral (10 - 1) / (1e4 ln 10) at 1 V
    table = [(0.0, 1e4), (1.0, 1e3)]
    assert model_bench.input_error(table, 1.0) == pytest.approx(9 / (1e4 * math.log(10)), rel=1e-9)
    assert model_bench.input_error(table, -1.0) == pytest.approx(-9 / (1e4 * math.log(10)), rel=1e-9)
    assert model_bench.large_signal_gain(table, 1.0) == pytest.approx(1e4 * math.log(10) / 9, rel=1e-9)
    assert model_bench.input_error(table, 1.5) == pytest.approx(9 / (1e4 * math.log(10)) + 0.5 / 1e3, rel=1e-9)


# MODEL RUNS

def test_runner_must_be_built_after_the_model(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    with pytest.raises(BenchError, match="not built"):
        model_bench.check_runner(model_bench.MODEL_RUNNER)
    (tmp_path / "model").mkdir()
    (tmp_path / "build/model").mkdir(parents=True)
    runner, source = tmp_path / "build/model/run", tmp_path / "model/saicds_pga.sv"
    runner.write_text("")
    source.write_text("")
    os.utime(runner, (1000, 1000))
    os.utime(source, (2000, 2000))
    with pytest.raises(BenchError, match="older than saicds_pga.sv"):
        model_bench.check_runner(model_bench.MODEL_RUNNER)
    os.utime(runner, (3000, 3000))
    model_bench.check_runner(model_bench.MODEL_RUNNER)


def test_model_output_is_read_against_its_input(tmp_path):
    inputs = [(0, 0.0), (0, 0.125), (1, -0.5)]
    path = tmp_path / "out.txt"
    path.write_text("0 0 0.0002\n0 0.125 0.9988\n1 -0.5 -0.9991\n")
    assert model_bench.read_model_output(path, inputs)[2] == (1, -0.5, -0.9991)
    path.write_text("0 0 0.0002\n1 0.125 0.9988\n1 -0.5 -0.9991\n")
    with pytest.raises(BenchError, match="sample 2"):
        model_bench.read_model_output(path, inputs)
    path.write_text("0 0 0.0002\n0 0.125 nan\n1 -0.5 -0.9991\n")
    with pytest.raises(BenchError, match=":2:"):
        model_bench.read_model_output(path, inputs)
    path.write_text("0 0 0.0002\n0 0.125 0.9988\n")
    with pytest.raises(BenchError, match="2 samples for 3"):
        model_bench.read_model_output(path, inputs)
    with pytest.raises(BenchError, match="no output"):
        model_bench.read_model_output(tmp_path / "none.txt", inputs)


@pytest.mark.parametrize("text", ["", "thd_db = -80\nthd_db = -81\n", "thd_db = nan\n", "thd_db = x\n"])
def test_thd_must_be_one_finite_number(text):
    with pytest.raises(BenchError):
        model_bench.read_thd(text)


def test_thd_is_read():
    assert model_bench.read_thd("samples 4104\nthd_db = -93.25\n") == -93.25


def test_tone_is_coherent_and_full_scale():
    tone = model_bench.tone()[model_bench.THD_LEAD:]
    assert len(tone) == 4096
    assert max(tone) == pytest.approx(0.125, rel=1e-3)
    assert sum(tone) == pytest.approx(0.0, abs=1e-9)


# DECKS

def test_includes_of_netlist_cells_are_left_out(tmp_path):
    (tmp_path / "core.sp").write_text(".subckt pga_core a b\nR1 a b 1k\n.ends pga_core\n")
    (tmp_path / "other.sp").write_text(".subckt helper a b\nR1 a b 2k\n.ends helper\n")
    (tmp_path / "top.sp").write_text("* title\n.include core.sp\n.include other.sp\nX1 n1 n2 helper\n.end\n")
    lines = model_bench.inline(tmp_path / "top.sp", {"pga_core"})
    assert "R1 a b 2k" in lines and "R1 a b 1k" not in lines
    assert "* title" not in lines and ".end" not in lines


def test_missing_include_fails(tmp_path):
    (tmp_path / "top.sp").write_text("* title\n.include gone.sp\n.end\n")
    with pytest.raises(BenchError, match="gone.sp"):
        model_bench.inline(tmp_path / "top.sp", set())


# KNOWN ANSWER THROUGH THE RUNNER
# Made-up simulator outputs go through bench(): the capacitors of tests/cases/model_core.spice,
# an OTA whose gain is low enough that beta shows in every sample, and a transistor record whose
# samples follow the model's equation. A swap of the two ranges' parameters moves the model's
# samples by about 1 % of full scale.

MADE_UP_TABLE = [(-3.0, 20.0), (-2.0, 100.0), (0.0, 400.0), (2.0, 100.0), (3.0, 20.0)]
MADE_UP_GATE = 100 * FEMTO
MADE_UP_VOS = {8: 30e-6, 2: -20e-6}
MADE_UP_CLIP = (2.6, -2.7)
MADE_UP_TAU = 40e-9
MADE_UP_NETWORK = {8: (2006 / 251.0, 251.0 / 2467.6), 2: (2006 / 1001.0, 1001.0 / 3217.6)}


def made_up_gain(level):
    points = sorted(MADE_UP_TABLE)
    if level <= points[0][0]:
        return points[0][1]
    for (left, left_gain), (right, right_gain) in zip(points, points[1:]):
        if level <= right:
            return math.exp(math.log(left_gain) + (math.log(right_gain) - math.log(left_gain)) * (level - left) / (right - left))
    return points[-1][1]


def made_up_error(vout):
    """Simpson's rule for the integral of 1/A from 0 to vout, piece by piece."""
    low, high = sorted((0.0, vout))
    edges = [low] + [level for level, _ in MADE_UP_TABLE if low < level < high] + [high]
    total = 0.0
    for left, right in zip(edges, edges[1:]):
        width = (right - left) / 64
        total += width / 3 * sum((1 if step in (0, 64) else 4 if step % 2 else 2) / made_up_gain(left + step * width)
                                 for step in range(65))
    return total if vout >= 0 else -total


def made_up_output(vin, gain):
    closed, beta = MADE_UP_NETWORK[gain]
    low, high = -5.0, 5.0
    for _ in range(80):
        middle = (low + high) / 2
        if middle + made_up_error(middle) / beta > closed * vin:
            high = middle
        else:
            low = middle
    return max(MADE_UP_CLIP[1], min(MADE_UP_CLIP[0], middle + closed * MADE_UP_VOS[gain]))


def edge(phase, rise, fall, vdd=3.3, width=2e-9):
    """vdd from rise to fall with linear edges of the given width, 0 outside."""
    if phase < rise or phase > fall + width:
        return 0.0
    return vdd * min(1.0, (phase - rise) / width, (fall + width - phase) / width)


def made_up_record(plan, outputs, vdd=3.3, step=2e-9):
    names = ["time", "v(outp)", "v(outn)", "v(sampp)", "v(sampn)", "v(inp)", "v(inn)", "v(xdut.p1e)", "v(xdut.p1)",
             "v(xdut.p2)", "v(p2e)", "v(xdut.vcm)", "v(clk)", "v(range)"]
    record = {name: [] for name in names}
    period, cycles = 4e-6, len(plan)
    for index in range(round((cycles * period + 0.2e-6) / step) + 1):
        moment = index * step
        cycle, phase = min(int(moment // period), cycles - 1), moment - min(int(moment // period), cycles - 1) * period
        ahead = min(int((moment + period / 4) // period), cycles - 1)
        gain, level, _ = plan[ahead]
        vin = level / gain
        start = 2.011e-6
        vout = outputs[cycle] * (1 - math.exp(-(phase - start) / MADE_UP_TAU)) if phase > start else 0.0
        clock = vdd if phase < 2e-6 - 2.5e-9 else 0.0 if phase < 4e-6 - 2.5e-9 else vdd
        values = [moment, 1.65 + vout / 2, 1.65 - vout / 2, 1.65, 1.65, 1.65 + vin / 2, 1.65 - vin / 2,
                  edge(phase, -1e-9, 1.98e-6), edge(phase, 5e-9, 1.995e-6), edge(phase, 2.01e-6, 3.99e-6),
                  edge(phase, 2.01e-6, 3.98e-6), 1.651, clock, vdd if plan[ahead][0] == 2 else 0.0]
        for name, value in zip(names, values):
            record[name].append(value)
    return record


@pytest.fixture(scope="module")
def built_runner(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runner")
    program = folder / "run"
    sources = [str(model_bench.ROOT / "model" / name) for name in ("spectrum.sv", "saicds_pga.sv", "run_saicds_pga.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *sources], check=True)
    return f"vvp -n {program}"


def test_made_up_record_through_the_runner(tmp_path, monkeypatch, built_runner):
    plan = model_bench.RECORD
    outputs = []
    for gain, level, group in plan:
        if group == "clip":
            outputs.append(MADE_UP_CLIP[0] if level > 0 else MADE_UP_CLIP[1])
        else:
            outputs.append(made_up_output(level / gain, gain))
    record = made_up_record(plan, outputs)
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", str(CASES / "model_core.spice")),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "made_up"), ("SIGNOFF_VDD", "3.3")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(model_bench, "measure_units", lambda sizes, header, folder: {size: UNIT for size in sizes})
    monkeypatch.setattr(model_bench, "ota_sweep", lambda *arguments: (MADE_UP_TABLE, MADE_UP_GATE))
    monkeypatch.setattr(model_bench, "whole_circuit", lambda *arguments: record)

    figures = model_bench.bench(built_runner)
    for gain in (8, 2):
        closed, beta = MADE_UP_NETWORK[gain]
        assert figures[f"cap_gain_g{gain}"] == pytest.approx(closed, rel=1e-9)
        assert figures[f"beta_g{gain}"] == pytest.approx(beta, rel=1e-9)
        assert figures[f"vos_g{gain}_uv"] == pytest.approx(1e6 * MADE_UP_VOS[gain], abs=1e-3)
        assert figures[f"model_gain_g{gain}"] == pytest.approx(figures[f"transistor_gain_g{gain}"], rel=1e-7)
    assert figures["tau_ns"] == pytest.approx(40.0, rel=0.01)
    assert figures["clip_high_v"] == pytest.approx(2.6) and figures["clip_low_v"] == pytest.approx(-2.7)
    assert figures["model_inrange_err_pct_fs"] < 1e-5
    assert figures["model_overrange_err_pct_fs"] < 1e-5

    # the gain is low enough that A and beta move every sample
    assert figures["transistor_gain_g8"] < 0.98 * MADE_UP_NETWORK[8][0]


def test_known_answer_catches_a_swap_of_the_betas(tmp_path):
    patch = model_bench.ROOT / "tests" / "faults" / "model_bench_beta_swap.patch"
    assert patch.read_text().startswith("# Deliberate test bug")
    for folder in ("scripts", "model", "tests"):
        shutil.copytree(model_bench.ROOT / folder, tmp_path / folder)
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                             "tests/test_model_bench.py", "-k", "made_up_record"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 1 and "1 failed" in result.stdout, result.stdout[-2000:]


# RECORD

SMALL_PLAN = [(8, 0.0, "settle")] * 5 + [(8, 1.0, "in"), (8, 4.0, "clip"), (8, -4.0, "clip"),
                                         (2, 0.0, "settle"), (2, -1.0, "in")]


def test_stimulus_steps_in_the_p2_before_each_sample():
    lines = model_bench.stimulus(3.3, [(8, 0.0, "settle"), (8, 1.0, "in"), (2, 0.5, "in")])
    text = " ".join(line.lstrip("+ ") for line in lines)
    signal, pin = text.split("VRANGE")
    numbers = lambda part: [float(word) for word in part.split("pwl(")[1].replace(")", "").split()]
    assert numbers(signal) == pytest.approx([0, 0, 3e-6, 0, 3.01e-6, 0.125, 7e-6, 0.125, 7.01e-6, 0.25])
    assert numbers(pin) == pytest.approx([0, 0, 7e-6, 0, 7.01e-6, 3.3])


def test_stimulus_must_open_at_gain_8():
    with pytest.raises(BenchError, match="open at gain 8"):
        model_bench.stimulus(3.3, [(2, 0.0, "settle")])


def small_record(outputs=None, drift=0.0):
    outputs = outputs or [8 * 1e-5] * 5 + [0.99, 3.1, -3.2, 2 * -1e-5, -0.99]
    record = made_up_record(SMALL_PLAN, outputs)
    for name in ("v(outp)", "v(outn)"):
        record[name] = [value + drift * moment / 4e-6 for value, moment in zip(record[name], record["time"])]
    return record


def test_record_gives_offset_tau_dead_time_and_clip():
    record = small_record()
    found = model_bench.record_samples(record, 3.3, SMALL_PLAN)
    figures = model_bench.record_figures(record, found, 3.3, {8: 8.0, 2: 2.0}, SMALL_PLAN)
    assert figures["vos8"] == pytest.approx(1e-5, rel=1e-6)
    assert figures["vos2"] == pytest.approx(-1e-5, rel=1e-6)
    assert figures["tau"] == pytest.approx(MADE_UP_TAU, rel=0.01)
    assert figures["clip_high"] == pytest.approx(3.1) and figures["clip_low"] == pytest.approx(-3.2)
    assert figures["vcm"] == pytest.approx(1.651)
    # CLK is low for 2 us, and p2 settles from its rise (2.011 us) to 2 ns before P2E falls
    assert figures["dead_time"] == pytest.approx(2e-6 - (3.98e-6 + 0.1e-9 - 2e-9 - 2.011e-6), abs=2e-9)


def test_record_with_another_level_fails():
    plan = list(SMALL_PLAN)
    plan[5] = (8, 0.5, "in")
    with pytest.raises(BenchError, match="sample 6"):
        model_bench.record_samples(small_record(), 3.3, plan)


def test_record_with_a_moving_cm_fails():
    record = small_record(drift=1e-3)
    found = model_bench.record_samples(record, 3.3, SMALL_PLAN)
    with pytest.raises(BenchError, match="output CM moves"):
        model_bench.record_figures(record, found, 3.3, {8: 8.0, 2: 2.0}, SMALL_PLAN)


def test_record_without_a_clip_fails():
    record = small_record([8 * 1e-5] * 5 + [0.99, 3.99, -3.2, 2 * -1e-5, -0.99])
    found = model_bench.record_samples(record, 3.3, SMALL_PLAN)
    with pytest.raises(BenchError, match="does not clip at \\+4 FS"):
        model_bench.record_figures(record, found, 3.3, {8: 8.0, 2: 2.0}, SMALL_PLAN)


@pytest.mark.parametrize("first, second", [(0.004, 0.001), (0.001, 0.004)])
def test_compare_keeps_the_worst_of_each_group(first, second):
    plan = [(8, 1.0, "in"), (8, -1.0, "in"), (8, 2.0, "over"), (2, 1.0, "in"), (8, 4.0, "clip")]
    found = [{"vout": 1.0}, {"vout": -1.0}, {"vout": 2.0}, {"vout": 1.0}, {"vout": 3.0}]
    rows = [(0, 0.0, 1.0 + first), (0, 0.0, -1.0 - second), (0, 0.0, 2.02), (1, 0.0, 0.9999), (0, 0.0, 2.0)]
    worst = model_bench.compare(found, rows, plan)
    assert worst == pytest.approx({("in", 8): 100 * 0.004 / 2, ("over", 8): 100 * 0.02 / 2, ("in", 2): 100 * 1e-4 / 2})


def test_own_gain_from_made_up_capacitors_and_table(tmp_path, monkeypatch, built_runner):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", str(CASES / "model_core.spice")),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "made_up"), ("SIGNOFF_VDD", "3.3")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(model_bench, "measure_units", lambda sizes, header, folder: {size: UNIT for size in sizes})
    monkeypatch.setattr(model_bench, "ota_sweep", lambda *arguments: (MADE_UP_TABLE, MADE_UP_GATE))
    monkeypatch.setattr(model_bench, "whole_circuit", lambda *arguments: pytest.fail("no record for the own gain"))
    figures = model_bench.own_gain(built_runner)
    for gain in (8, 2):
        full_scale = 1.0 / gain
        want = (made_up_output(full_scale, gain) - made_up_output(-full_scale, gain)) / (2 * full_scale)
        assert figures[f"model_gain_g{gain}"] == pytest.approx(want, rel=1e-8)
        assert figures[f"model_gain_g{gain}"] < 0.99 * MADE_UP_NETWORK[gain][0]
