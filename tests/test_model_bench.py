import math
import os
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
