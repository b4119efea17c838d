import math

import numpy
import pytest

import plot_datasheet
from plot_datasheet import PlotError

VDD = 3.3
PERIOD = 4000     # ns
EDGE = 2          # ns
P1E_FALL = 1990   # ns into the cycle
P2E_RISE = 2010
P2E_FALL = 3990
NAMES = ["time", "v(outp)", "v(outn)", "v(sampp)", "v(sampn)", "v(inp)", "v(inn)", "v(xdut.p1e)", "v(p2e)", "v(xdut.vcm)"]


def pulse(phase, rise, fall):
    """0 to VDD with linear edges of EDGE ns starting at rise and fall."""
    if phase < rise or phase >= fall + EDGE:
        return 0.0
    if phase < rise + EDGE:
        return VDD * (phase - rise) / EDGE
    if phase >= fall:
        return VDD * (1 - (phase - fall) / EDGE)
    return VDD


def run_folder(folder, cells="* pga_core, extracted by Magic\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("* run at tt, 3.3 V, 27 C\n.param vdd=3.3\n")
    (folder / "cells.spice").write_text(f"* The cells of bench test\n{cells}")
    return folder


def settle_record(path, inputs, gain, tau):
    """One cycle an input; in p2 the output rises as 1 - exp(-t/tau) from the middle of P2E's rising edge."""
    rows = []
    for moment in range(1, len(inputs) * PERIOD + 100):
        cycle, phase = min(moment // PERIOD, len(inputs) - 1), moment % PERIOD
        vin = inputs[cycle]
        start = P2E_RISE + EDGE / 2
        vout = gain * vin * (1 - math.exp(-(phase - start) / tau)) if phase >= start else 0.0
        p1e = pulse(phase, 0, P1E_FALL) if moment >= EDGE else VDD
        rows.append([moment * 1e-9, 1.65 + vout / 2, 1.65 - vout / 2, 1.65 + vout / 2, 1.65 - vout / 2,
                     1.65 + vin / 2, 1.65 - vin / 2, p1e, pulse(phase, P2E_RISE, P2E_FALL), 1.65])
    path.write_text(" ".join(NAMES) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def settle_bench(root, tau):
    folder = run_folder(root / "settle" / "tt_gain_8")
    inputs = [-0.125, 0.125, -0.125, 0.125]
    settle_record(folder / "settle_normal.txt", inputs, 8, tau)
    settle_record(folder / "settle_long.txt", inputs, 8, 0.5)
    return root / "settle"


# SETTLING

def test_settling_error_known_values():
    assert plot_datasheet.settling_error([0.9, 1.1, 1.0], 1.0) == pytest.approx([10, 10, 0])
    assert plot_datasheet.settling_error([-0.98, -1.0], -1.0) == pytest.approx([2, 0])


def test_settling_of_an_exponential(tmp_path):
    tau = 250e-9
    found = plot_datasheet.settling(settle_bench(tmp_path, 250), "tt")
    sample_time = (P2E_FALL + 0.05 * EDGE - 2) - (P2E_RISE + EDGE / 2)
    assert found["sample_time"] == pytest.approx(sample_time * 1e-9, abs=1e-11)
    assert found["sample_error"] == pytest.approx(100 * math.exp(-sample_time * 1e-9 / tau), rel=0.01)
    assert found["final"] == pytest.approx(1.0, abs=1e-9)
    assert found["error"][-1] == pytest.approx(found["sample_error"], rel=1e-6)
    at = numpy.interp(5 * tau, found["time"], found["error"])
    assert at == pytest.approx(100 * math.exp(-5), rel=0.01)
    assert found["where"]["netlist"] == "extracted core"


def test_settling_without_a_full_scale_step_fails(tmp_path):
    folder = run_folder(tmp_path / "settle" / "tt_gain_8")
    settle_record(folder / "settle_normal.txt", [0.01] * 4, 8, 250)
    settle_record(folder / "settle_long.txt", [0.01] * 4, 8, 0.5)
    with pytest.raises(PlotError, match="not a full-scale step"):
        plot_datasheet.settling(tmp_path / "settle", "tt")


# SPECTRUM

def tone(count=4096, bin_number=17, amplitude=0.9, harmonics=None):
    index = numpy.arange(count)
    record = amplitude * numpy.sin(2 * numpy.pi * bin_number * index / count + 0.3)
    for order, below in (harmonics or {}).items():
        record += amplitude * 10 ** (below / 20) * numpy.sin(2 * numpy.pi * order * bin_number * index / count + order)
    return record


def test_spectrum_known_harmonics():
    found = plot_datasheet.amplitudes(tone(harmonics={2: -95, 3: -80}))
    fundamental, places, thd = plot_datasheet.harmonics(found)
    levels = plot_datasheet.dbfs(found)
    assert fundamental == 17 and places[2] == 34 and places[3] == 51
    assert levels[17] == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert levels[51] == pytest.approx(20 * math.log10(0.9) - 80, abs=0.1)
    assert levels[34] == pytest.approx(20 * math.log10(0.9) - 95, abs=0.1)
    assert thd == pytest.approx(10 * math.log10(10 ** -8 + 10 ** -9.5), abs=0.1)


def test_harmonics_fold_about_nyquist():
    found = plot_datasheet.amplitudes(tone(count=64, bin_number=13, harmonics={3: -60}))
    _, places, thd = plot_datasheet.harmonics(found)
    assert places[3] == 64 - 39
    assert thd == pytest.approx(-60, abs=0.1)


def test_a_tone_between_bins_fails():
    with pytest.raises(PlotError, match="not coherent"):
        plot_datasheet.harmonics(plot_datasheet.amplitudes(tone(bin_number=17.5)))


def model_record(path, record, lead=((0, 0.0), (0, 0.125), (0, -0.125), (1, 0.0), (1, 0.5), (1, -0.5))):
    lines = [f"{code} {vin:.12e} {vin * (8 if code == 0 else 2):.12e}" for code, vin in lead]
    lines += [f"0 {vout / 8:.12e} {vout:.12e}" for vout in record]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_spectrum_of_a_model_record(tmp_path):
    record = numpy.concatenate((tone(count=8), tone(harmonics={3: -90})))
    found = plot_datasheet.spectrum(model_record(tmp_path / "model_output.txt", record))
    assert found["fundamental"] == 17
    assert found["thd"] == pytest.approx(-90, abs=0.1)


@pytest.mark.parametrize("line", ["0 0.1", "2 0.1 0.8", "0 0.1 abc", "0 nan 0.8", "0 0.1 0.8 0.8"])
def test_a_garbled_model_record_fails(tmp_path, line):
    path = model_record(tmp_path / "model_output.txt", tone())
    text = path.read_text().splitlines()
    text[100] = line
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(PlotError, match=r"model_output.txt:101"):
        plot_datasheet.spectrum(path)


def test_a_short_or_gain_2_model_record_fails(tmp_path):
    with pytest.raises(PlotError, match="fewer than the 4096"):
        plot_datasheet.spectrum(model_record(tmp_path / "short.txt", tone()[:4000]))
    path = model_record(tmp_path / "gain_2.txt", tone())
    path.write_text(path.read_text().replace("\n0 ", "\n1 ", 1 + 6))
    with pytest.raises(PlotError, match="not all at gain 8"):
        plot_datasheet.spectrum(path)


# LOOPS

def two_pole(frequency, gain=1e4, first=1e3, second=1e7):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def loop_files(folder, cells="* bias_casc\n"):
    frequency = numpy.logspace(2, 9, 281)
    loop = two_pole(frequency)
    for name in ("az", "cm"):
        rows = [f"{f:.10e} {20 * math.log10(abs(t)):.10e} {math.degrees(math.atan2(t.imag, t.real)):.10e}"
                for f, t in zip(frequency, loop)]
        (folder / f"loops_{name}_gain.txt").write_text(f" frequency t_{name}_db t_{name}_ph\n" + "\n".join(rows) + "\n")


def test_phase_margin_of_a_two_pole_loop():
    low, high = 1e3, 1e9
    while high / low > 1 + 1e-12:
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle)) > 1 else (low, middle)
    margin = 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / 1e7))
    frequency = numpy.logspace(2, 9, 281)
    loop = two_pole(frequency)
    crossing, found = plot_datasheet.phase_margin(frequency, 20 * numpy.log10(numpy.abs(loop)),
                                                  numpy.degrees(numpy.angle(loop)))
    assert crossing == pytest.approx(low, rel=0.01)
    assert found == pytest.approx(margin, abs=0.5)
    assert 50 < found < 60


def test_loops_from_run_folders(tmp_path):
    for gain in (8, 2):
        loop_files(run_folder(tmp_path / "loops" / f"tt_gain_{gain}", cells="* bias_casc\n"))
    found = plot_datasheet.loops(tmp_path / "loops", "tt")
    assert set(found) == {("az", 8), ("cm", 8), ("az", 2), ("cm", 2)}
    assert found["az", 2]["where"]["netlist"] == "schematic"


def test_loops_with_other_columns_fail(tmp_path):
    for gain in (8, 2):
        loop_files(run_folder(tmp_path / "loops" / f"tt_gain_{gain}"))
    path = tmp_path / "loops" / "tt_gain_2" / "loops_cm_gain.txt"
    path.write_text(path.read_text().replace("t_cm_ph", "t_cm"))
    with pytest.raises(PlotError, match="expected frequency t_cm_db t_cm_ph"):
        plot_datasheet.loops(tmp_path / "loops", "tt")


def test_a_loop_without_a_crossing_fails():
    frequency = numpy.logspace(2, 9, 281)
    with pytest.raises(PlotError, match="never falls through 0 dB"):
        plot_datasheet.phase_margin(frequency, numpy.full(281, 20.0), numpy.zeros(281))


# COMMAND

def test_a_missing_record_fails(tmp_path, capsys):
    bench = settle_bench(tmp_path, 250)
    (bench / "tt_gain_8" / "settle_long.txt").unlink()
    assert plot_datasheet.main(["--settle", str(bench), "--run", "test", "-o", str(tmp_path / "doc")]) == 1
    assert "settle_long.txt: no such record" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_a_garbled_record_fails(tmp_path, capsys):
    bench = settle_bench(tmp_path, 250)
    path = bench / "tt_gain_8" / "settle_normal.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e+00", "x+00", 1)
    path.write_text("\n".join(lines) + "\n")
    assert plot_datasheet.main(["--settle", str(bench), "--run", "test", "-o", str(tmp_path / "doc")]) == 1
    assert "settle_normal.txt:501: a value is not a number" in capsys.readouterr().err


def test_a_missing_run_folder_or_deck_fails(tmp_path, capsys):
    assert plot_datasheet.main(["--wave", str(tmp_path / "wave"), "--run", "test", "-o", str(tmp_path)]) == 1
    assert "tt_gain_8: no such run folder" in capsys.readouterr().err
    bench = settle_bench(tmp_path, 250)
    (bench / "tt_gain_8" / "run.sp").write_text(".param vdd=3.3\n")
    assert plot_datasheet.main(["--settle", str(bench), "--run", "test", "-o", str(tmp_path)]) == 1
    assert "does not name the corner" in capsys.readouterr().err


def test_a_missing_model_record_fails(tmp_path, capsys):
    assert plot_datasheet.main(["--spectrum", str(tmp_path / "none.txt"), "--run", "test", "-o", str(tmp_path)]) == 1
    assert "none.txt: no such record" in capsys.readouterr().err
