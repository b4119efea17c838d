import math
import os
from pathlib import Path

import pytest

import model_bench
from model_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases"
UNIT = 250e-15
FEMTO = 1e-15


def core_caps(path=CASES / "model_core.spice"):
    units, parasitics = model_bench.core_elements(model_bench.read_subckt(path, "pga_core"))
    return model_bench.capacitances(units, parasitics, {(12.86e-6, 12.86e-6): UNIT})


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
        units, parasitics = model_bench.core_elements(model_bench.read_subckt(path, "pga_core"))
        model_bench.feedback_network(model_bench.capacitances(units, parasitics, {(12.86e-6, 12.86e-6): UNIT}), 8)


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


def pulse(moment, rise, fall, vdd=3.3, edge=2e-9):
    """vdd from rise to fall in every 4 us period, with linear edges."""
    phase = moment % 4e-6
    if phase < rise or phase > fall + edge:
        return 0.0
    return vdd * min(1.0, (phase - rise) / edge, (fall + edge - phase) / edge)


def step_record(vos=30e-6, tau=40e-9, vdd=3.3):
    """Two cycles at gain 8: a zero sample, then +FS whose p2 output approaches 1 V with tau."""
    names = ["time", "v(outp)", "v(outn)", "v(sampp)", "v(sampn)", "v(inp)", "v(inn)",
             "v(xdut.p1e)", "v(xdut.p2)", "v(p2e)", "v(xdut.vcm)"]
    record = {name: [] for name in names}
    start = 6.011e-6
    for index in range(1, 4101):
        moment = index * 2e-9
        vin = 0.125 if moment > 3e-6 else 0.0
        if moment < 2e-6 or 4e-6 <= moment < 6e-6:
            vout = 0.0
        elif moment < 4e-6:
            vout = 8 * vos
        else:
            vout = 8 * vos + (1.0 if moment > start else 0.0) * (1 - math.exp(-(moment - start) / tau))
        values = [moment, 1.65 + vout / 2, 1.65 - vout / 2, 1.65, 1.65, 1.65 + vin / 2, 1.65 - vin / 2,
                  pulse(moment, -1e-9, 1.98e-6), pulse(moment, 2.01e-6, 3.99e-6), pulse(moment, 2.01e-6, 3.98e-6), 1.651]
        for name, value in zip(names, values):
            record[name].append(value)
    return record


def test_step_record_gives_offset_tau_and_t2():
    figures = model_bench.step_figures(step_record(), 3.3, 8.0)
    assert figures["vos"] == pytest.approx(30e-6, rel=1e-6)
    assert figures["tau"] == pytest.approx(40e-9, rel=0.01)
    assert figures["t2"] == pytest.approx(7.98e-6 + 2e-9 * 0.05 - 2e-9 - 6.011e-6, abs=2e-9)
    assert figures["vcm"] == pytest.approx(1.651)


def test_step_record_with_a_negative_offset():
    assert model_bench.step_figures(step_record(vos=-45e-6), 3.3, 8.0)["vos"] == pytest.approx(-45e-6, rel=1e-6)


def test_step_record_without_p2_fails():
    record = step_record()
    del record["v(xdut.p2)"]
    with pytest.raises(BenchError, match="xdut.p2"):
        model_bench.step_figures(record, 3.3, 8.0)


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


@pytest.mark.parametrize("positive, negative, swing", [(2.0, 1.8, 1.9), (1.8, 2.0, 1.9)])
def test_swing_takes_the_narrower_side(positive, negative, swing):
    # A falls from 1000 to 10 over 0.2 V, so A beta = 1 at beta = 0.01 lies halfway in log
    table = [(0.0, 30000.0)]
    table += [(positive, 1000.0), (positive + 0.2, 10.0), (-negative, 1000.0), (-negative - 0.2, 10.0)]
    assert model_bench.output_swing(table, 0.01) == pytest.approx(swing, abs=1e-9)


def test_swing_fails_when_the_gain_never_falls():
    with pytest.raises(BenchError, match="stays above 1"):
        model_bench.output_swing([(-1.0, 30000.0), (0.0, 30000.0), (1.0, 30000.0)], 0.1)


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


def test_gain_from_the_dc_samples():
    pairs = [(0.0, 0.0002), (0.125, 1.0002), (-0.125, -0.9998)]
    model_bench.check_dc_inputs([vin for vin, _ in pairs], 8)
    assert model_bench.gain_of(pairs) == pytest.approx(2.0 / 0.25)


def test_dc_samples_out_of_order_fail():
    with pytest.raises(BenchError, match="0, \\+FS and -FS"):
        model_bench.check_dc_inputs([0.125, 0.0, -0.125], 8)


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
