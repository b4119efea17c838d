import pytest

import pga_measure

VDD = 3.3
PERIOD = 4e-6
STEP = 10e-9


def square(time, start, width):
    """High (VDD) for width seconds from start in every period, with 2 ns edges."""
    phase = (time - start) % PERIOD
    if phase < width:
        return VDD if phase > 2e-9 else VDD * phase / 2e-9
    return 0.0


def make_record(path, inputs, outputs, range_levels=None, kick_in=0.0, kick_out=0.0, output_cm=None, cmc_shift=None,
                g32_levels=None):
    """A record of len(inputs) cycles: input k during p1 of cycle k, output k during p2 of cycle k.

    kick_in steps the input pins from the moment p1e falls, and kick_out steps the output from
    the moment P2E falls, as S3 and the next sampler do. output_cm moves the output CM from vcm,
    cycle by cycle, and cmc_shift adds CMC and vbcm columns that hold CMC - vbcm - output CM.
    """
    cycles = len(inputs)
    names = ["time", "v(outp)", "v(outn)", "v(sampp)", "v(sampn)", "v(inp)", "v(inn)",
             "v(xdut.p1e)", "v(xdut.p1)", "v(p2e)", "v(xdut.vcm)", "v(range)", "v(g32)"]
    if cmc_shift is not None:
        names += ["v(xdut.xcore.cmc)", "v(xdut.vbcm)"]
    rows = []
    count = int(cycles * PERIOD / STEP) + 30
    for index in range(1, count):
        time = index * STEP
        cycle = min(int(time // PERIOD), cycles - 1)
        phase = time % PERIOD
        vin = inputs[cycle] + (kick_in if phase >= PERIOD / 2 - 10e-9 else 0.0)
        vout = outputs[cycle] if phase >= PERIOD / 2 else 0.0
        vout += kick_out if phase >= PERIOD - 10e-9 else 0.0
        level = range_levels[cycle] if range_levels else 0.0
        level32 = g32_levels[cycle] if g32_levels else 0.0
        common = 1.65 + (output_cm[cycle] if output_cm else 0.0)
        row = [time, common + vout / 2, common - vout / 2, common + vout / 2, common - vout / 2,
               1.65 + vin / 2, 1.65 - vin / 2,
               square(time, 0.0, PERIOD / 2 - 10e-9), square(time, 0.0, PERIOD / 2),
               square(time, PERIOD / 2 + 10e-9, PERIOD / 2 - 20e-9), 1.65, level, level32]
        if cmc_shift is not None:
            row += [1.06 + common - 1.65 + cmc_shift, 1.06]
        rows.append(row)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_samples_pair_input_and_output(tmp_path):
    record = pga_measure.read_record(make_record(tmp_path / "r.txt", [0.1, -0.05, 0.02], [0.8, -0.4, 0.16]))
    found = pga_measure.samples(record, VDD)
    assert [round(sample["vin"], 6) for sample in found] == [0.1, -0.05, 0.02]
    assert [round(sample["vout"], 6) for sample in found] == [0.8, -0.4, 0.16]


def test_dcgain_known_error_and_offset(tmp_path):
    gain, error, offset = 8, 0.004, 200e-6
    inputs = [0, 0, 0, 0.125, -0.125, 0, 0.125, -0.125]
    outputs = [gain * (1 + error) * vin + gain * offset for vin in inputs]
    figures = pga_measure.dcgain(pga_measure.read_record(make_record(tmp_path / "r.txt", inputs, outputs)), VDD, gain)
    assert figures["gain_err_pct"] == pytest.approx(0.4, abs=1e-3)
    assert figures["vos_uv"] == pytest.approx(200, abs=0.5)


@pytest.mark.parametrize("kick_in, kick_out", [(20e-6, 0.0), (0.0, 0.8e-3), (-20e-6, -0.8e-3)])
def test_edge_kicks_do_not_move_the_figures(tmp_path, kick_in, kick_out):
    inputs = [0, 0, 0, 0.125, -0.125, 0, 0.125, -0.125]
    outputs = [8 * 1.002 * vin + 8 * 30e-6 for vin in inputs]
    clean = pga_measure.dcgain(pga_measure.read_record(make_record(tmp_path / "c.txt", inputs, outputs)), VDD, 8)
    kicked = pga_measure.dcgain(pga_measure.read_record(
        make_record(tmp_path / "k.txt", inputs, outputs, kick_in=kick_in, kick_out=kick_out)), VDD, 8)
    assert clean["gain_err_pct"] == pytest.approx(0.2, abs=1e-6)
    assert clean["vos_uv"] == pytest.approx(30, abs=1e-3)
    assert kicked["gain_err_pct"] == pytest.approx(clean["gain_err_pct"], abs=1e-9)
    assert kicked["vos_uv"] == pytest.approx(clean["vos_uv"], abs=1e-6)


def test_input_is_read_before_p1e_leaves_the_rail(tmp_path):
    record = pga_measure.read_record(make_record(tmp_path / "r.txt", [0.1, 0.1], [0.8, 0.8], kick_in=0.05))
    found = pga_measure.samples(record, VDD)
    assert found[0]["t_in"] == pytest.approx(PERIOD / 2 - 20e-9 + 0.05 * STEP - 2e-9, abs=1e-12)
    assert found[0]["vin"] == pytest.approx(0.1, abs=1e-12)


def test_dcgain_sign_of_error_and_offset(tmp_path):
    inputs = [0, 0, 0, 0.5, -0.5, 0, 0.5, -0.5]
    outputs = [2 * 0.99 * vin - 2 * 50e-6 for vin in inputs]
    figures = pga_measure.dcgain(pga_measure.read_record(make_record(tmp_path / "r.txt", inputs, outputs)), VDD, 2)
    assert figures["gain_err_pct"] == pytest.approx(-1.0, abs=1e-3)
    assert figures["vos_uv"] == pytest.approx(-50, abs=0.5)


def test_dcgain_inverted_output_is_far_off(tmp_path):
    inputs = [0, 0, 0, 0.125, -0.125, 0, 0.125, -0.125]
    outputs = [-8 * vin for vin in inputs]
    figures = pga_measure.dcgain(pga_measure.read_record(make_record(tmp_path / "r.txt", inputs, outputs)), VDD, 8)
    assert figures["gain_err_pct"] == pytest.approx(-200, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.004, 0.012), (0.012, 0.004)])
def test_wave_takes_the_worst_sample_in_either_order(tmp_path, first, second):
    inputs = [0.05, -0.05, 0.1]
    outputs = [8 * 0.05 + first, 8 * -0.05 - second, 8 * 0.1]
    figures = pga_measure.wave(pga_measure.read_record(make_record(tmp_path / "r.txt", inputs, outputs)), VDD, 8, 3)
    assert figures["err_pct_fs"] == pytest.approx(1.2, abs=1e-4)


def test_wave_fails_short_record(tmp_path):
    record = pga_measure.read_record(make_record(tmp_path / "r.txt", [0.05, 0.05], [0.4, 0.4]))
    with pytest.raises(pga_measure.MeasureError):
        pga_measure.wave(record, VDD, 8, 100)


def test_rangestep_uses_the_latched_gain(tmp_path):
    inputs = [0.05, 0.05, 0.05, 0.05]
    levels = [0.0, VDD, VDD, 0.0]
    good = [0.4, 0.1, 0.1, 0.4]
    record = pga_measure.read_record(make_record(tmp_path / "good.txt", inputs, good, levels))
    assert pga_measure.wave(record, VDD, None, 4)["err_pct_fs"] == pytest.approx(0, abs=1e-6)
    late = [0.4, 0.4, 0.1, 0.4]
    record = pga_measure.read_record(make_record(tmp_path / "late.txt", inputs, late, levels))
    assert pga_measure.wave(record, VDD, None, 4)["err_pct_fs"] == pytest.approx(30, abs=1e-4)


def test_rangestep_g32_wins_over_range(tmp_path):
    inputs = [0.02, 0.02, 0.02, 0.02]
    levels = [0.0, VDD, VDD, 0.0]
    g32 = [0.0, 0.0, VDD, VDD]
    good = [0.16, 0.04, 0.64, 0.64]
    record = pga_measure.read_record(make_record(tmp_path / "good.txt", inputs, good, levels, g32_levels=g32))
    assert pga_measure.wave(record, VDD, None, 4)["err_pct_fs"] == pytest.approx(0, abs=1e-6)
    # gain 2 taken where G32 is high with RANGE
    wrong = [0.16, 0.04, 0.04, 0.64]
    record = pga_measure.read_record(make_record(tmp_path / "wrong.txt", inputs, wrong, levels, g32_levels=g32))
    assert pga_measure.wave(record, VDD, None, 4)["err_pct_fs"] == pytest.approx(60, abs=1e-4)


def test_dcgain_known_error_at_gain_32(tmp_path):
    gain, error, offset = 32, -0.006, 150e-6
    inputs = [0, 1 / 32, -1 / 32]
    outputs = [gain * offset] + [gain * (1 + error) * vin + gain * offset for vin in inputs[1:]]
    record = pga_measure.read_record(make_record(tmp_path / "r.txt", inputs, outputs))
    figures = pga_measure.dcgain(record, VDD, gain)
    assert figures["gain_err_pct"] == pytest.approx(100 * error, abs=1e-4)
    assert figures["vos_uv"] == pytest.approx(1e6 * offset, abs=0.01)
    assert pga_measure.main(["dcgain", str(tmp_path / "r.txt"), "--vdd", "3.3", "--gain", "16"]) == 1


def test_settle_compares_the_same_sample(tmp_path):
    normal = pga_measure.read_record(make_record(tmp_path / "n.txt", [-0.125, 0.125, -0.125, 0.125], [-1, 1, -1, 0.9994]))
    long = pga_measure.read_record(make_record(tmp_path / "l.txt", [-0.125, 0.125, -0.125, 0.125], [-1, 1, -1, 1.0]))
    assert pga_measure.settle(normal, long, VDD, 3)["err_pct"] == pytest.approx(0.06, abs=1e-4)


def test_startup_time_and_never_ready(tmp_path):
    settled = pga_measure.read_record(make_record(tmp_path / "s.txt", [0.0625] * 3, [0.5] * 3))
    outputs = [0.0, 0.2, 0.45, 0.4995, 0.5, 0.5, 0.5]
    powered = pga_measure.read_record(make_record(tmp_path / "p.txt", [0.0625] * 7, outputs))
    found = pga_measure.startup(settled, powered, VDD, 1e-6)
    assert found["ready_sample"] == 3
    assert found["t_ready_us"] == pytest.approx(4 * PERIOD * 1e6 - 1 - 0.01, abs=0.02)
    at_once = pga_measure.read_record(make_record(tmp_path / "a.txt", [0.0625] * 3, [0.5] * 3))
    assert pga_measure.startup(settled, at_once, VDD, 1e-6)["ready_sample"] == 0
    stuck = pga_measure.read_record(make_record(tmp_path / "x.txt", [0.0625] * 7, [0.0] * 7))
    with pytest.raises(pga_measure.MeasureError, match="never ready"):
        pga_measure.startup(settled, stuck, VDD, 1e-6)


def test_missing_and_garbled_records_fail(tmp_path):
    assert pga_measure.main(["wave", str(tmp_path / "absent.txt"), "--vdd", "3.3", "--gain", "8"]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(outp)\n1e-9 1.0\n2e-9 abc\n3e-9 1.0\n")
    assert pga_measure.main(["wave", str(garbled), "--vdd", "3.3", "--gain", "8"]) == 1
    short = tmp_path / "short.txt"
    short.write_text("time v(outp) v(outn)\n1e-9 1.0\n2e-9 1.0 1.0\n3e-9 1.0 1.0\n")
    assert pga_measure.main(["wave", str(short), "--vdd", "3.3", "--gain", "8"]) == 1


def test_no_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    record = make_record(tmp_path / "r.txt", [0.05], [0.4])
    assert pga_measure.main(["wave", str(record), "--gain", "8"]) == 1


def test_userbench_skips_the_start_and_takes_the_latched_gain(tmp_path):
    inputs = [0, 0, 0, 0.1, -0.1, 0.05, 0.4, -0.4]
    levels = [0, 0, 0, 0, 0, 0, VDD, VDD]
    outputs = [0.9, 0.5, 0.2, 0.8, -0.8, 0.4, 0.8, -0.8]
    outputs[4] -= 2e-3
    outputs[7] += 1e-3
    record = pga_measure.read_record(make_record(tmp_path / "r.txt", inputs, outputs, range_levels=levels))
    figures = pga_measure.userbench(record, VDD, 3, 5)
    assert figures["err_pct_fs"] == pytest.approx(0.2, abs=1e-6)
    assert figures["worst_sample"] == 4
    assert figures["samples"] == 5


def test_userbench_worst_in_either_order(tmp_path):
    inputs = [0, 0.1, 0.1]
    first = [0, 0.8 + 3e-3, 0.8 + 1e-3]
    second = [0, 0.8 + 1e-3, 0.8 + 3e-3]
    for outputs, where in ((first, 1), (second, 2)):
        record = pga_measure.read_record(make_record(tmp_path / f"r{where}.txt", inputs, outputs))
        figures = pga_measure.userbench(record, VDD, 1, 2)
        assert figures["err_pct_fs"] == pytest.approx(0.3, abs=1e-6)
        assert figures["worst_sample"] == where


def test_userbench_short_record_fails(tmp_path):
    record = pga_measure.read_record(make_record(tmp_path / "r.txt", [0, 0, 0.1], [0, 0, 0.8]))
    with pytest.raises(pga_measure.MeasureError, match="fewer than"):
        pga_measure.userbench(record, VDD, 2, 4)


@pytest.mark.parametrize("output_cm", [[8.0e-3, 8.6e-3, 8.3e-3], [8.6e-3, 8.0e-3, 8.3e-3], [-8.3e-3, -8.0e-3, -8.6e-3]])
def test_dcgain_cm_drift_in_any_order(tmp_path, output_cm):
    inputs = [0, 0.125, -0.125]
    outputs = [8 * vin for vin in inputs]
    record = pga_measure.read_record(make_record(tmp_path / "r.txt", inputs, outputs, output_cm=output_cm))
    figures = pga_measure.dcgain(record, VDD, 8)
    assert figures["cm_drift_mv"] == pytest.approx(0.6, abs=1e-6)
    assert figures["cm_first_mv"] == pytest.approx(1000 * abs(output_cm[0]), abs=1e-6)


def test_dcgain_cm_drift_is_zero_when_settled(tmp_path):
    inputs = [0, 0.125, -0.125]
    record = pga_measure.read_record(make_record(tmp_path / "r.txt", inputs, [8 * vin for vin in inputs], output_cm=[5e-3] * 3))
    assert pga_measure.dcgain(record, VDD, 8)["cm_drift_mv"] == pytest.approx(0, abs=1e-6)


def staircase(gain, offset, cycles=24):
    """Inputs and outputs of a wave-like record: -0.1 V for 16 cycles, zero for four, then 0.05 V."""
    inputs = [-0.1 / gain] * 16 + [0.0] * 4 + [0.05 / gain] * (cycles - 20)
    return inputs, [gain * (vin + offset) for vin in inputs]


@pytest.mark.parametrize("gain, offset", [(8, -22e-6), (2, 15e-6)])
def test_settled_zero_known_answer(tmp_path, gain, offset):
    inputs, outputs = staircase(gain, offset)
    output_cm = [-20e-3] * 3 + [8.5e-3] * 21
    record = pga_measure.read_record(make_record(tmp_path / "w.txt", inputs, outputs, output_cm=output_cm, cmc_shift=-15e-3))
    figures = pga_measure.settled_zero(record, VDD, gain)
    assert figures["vos_uv"] == pytest.approx(1e6 * offset, abs=0.01)
    assert figures["cm_mv"] == pytest.approx(8.5, abs=1e-6)
    assert figures["cmc_shift_mv"] == pytest.approx(-15, abs=1e-6)


def test_settled_zero_without_cmc_column(tmp_path):
    inputs, outputs = staircase(8, 0.0)
    figures = pga_measure.settled_zero(pga_measure.read_record(make_record(tmp_path / "w.txt", inputs, outputs)), VDD, 8)
    assert "cmc_shift_mv" not in figures


def test_settled_zero_fails_off_the_zero_level_or_short(tmp_path):
    inputs, outputs = staircase(8, 0.0)
    inputs[17] = 0.01
    record = pga_measure.read_record(make_record(tmp_path / "w.txt", inputs, outputs))
    with pytest.raises(pga_measure.MeasureError, match="zero level"):
        pga_measure.settled_zero(record, VDD, 8)
    record = pga_measure.read_record(make_record(tmp_path / "s.txt", inputs[:18], outputs[:18]))
    with pytest.raises(pga_measure.MeasureError, match="missing"):
        pga_measure.settled_zero(record, VDD, 8)
