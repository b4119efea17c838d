import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TESTS = Path(__file__).resolve().parent
PARAMS = TESTS / "cases" / "model_params.txt"
STEEP_PARAMS = TESTS / "cases" / "model_params_steep.txt"
SOURCES = ["spectrum.sv", "saicds_pga.sv"]
FAULTS = ["model_range_at_p1_end.patch", "model_vos_sign.patch", "model_table_swap.patch"]

RUN_PARAMS = """\
g8 8.0
g2 2.0
g32 32.0
beta8 0.1
beta2 0.35
beta32 0.02
vos8 1e-3
vos2 -2e-3
vos32 0.5e-3
tau 0.5e-6
tau32 0.25e-6
dead_time 0.1e-6
clip_high 1.1
clip_low -1.2
clip_high32 0.9
clip_low32 -1.0
vcm 1.5
a8 0.0 2e4
a8 1.0 4e3
a2 0.0 1e3
a32 0.0 5e3
"""


def build(folder, top):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    program = folder / Path(top).stem
    sources = [str(folder / "model" / name) for name in [*SOURCES, top]]
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *sources], check=True)
    return program


def vvp(program, *plusargs):
    return subprocess.run(["vvp", "-n", str(program), *plusargs], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=300)


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runner")
    shutil.copytree(ROOT / "model", folder / "model")
    return build(folder, "run_saicds_pga.sv")


def run(runner, folder, lines, params=RUN_PARAMS, *extra):
    (folder / "params.txt").write_text(params)
    (folder / "input.txt").write_text("".join(f"{line}\n" for line in lines))
    return vvp(runner, f"+params={folder / 'params.txt'}", f"+input={folder / 'input.txt'}",
               f"+output={folder / 'output.txt'}", *extra)


def input_error(level, vout):
    """Integral of dv/A from 0 to vout for RUN_PARAMS: A = 2e4 * 0.2 ** |v| up to 1 V at gain 8, 1e3 at
    gain 2 and 5e3 at gain 32."""
    if level == 1:
        return vout / 1e3
    if level == 2:
        return vout / 5e3
    rate, size = math.log(5.0), abs(vout)
    total = (math.exp(rate * min(size, 1.0)) - 1) / (rate * 2e4) + max(size - 1.0, 0.0) / 4e3
    return math.copysign(total, vout)


def expected(level, vin):
    """The model's equation for RUN_PARAMS, solved by bisection, with its 2 us p2."""
    gain, beta, vos, tau, clip_high, clip_low = {0: (8.0, 0.1, 1e-3, 0.5e-6, 1.1, -1.2), 1: (2.0, 0.35, -2e-3, 0.5e-6, 1.1, -1.2),
                                       2: (32.0, 0.02, 0.5e-3, 0.25e-6, 0.9, -1.0)}[level]
    low, high = -10.0, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        if middle + input_error(level, middle) / beta > gain * vin:
            high = middle
        else:
            low = middle
    vout = middle * (1.0 - math.exp(-1.9e-6 / tau)) + gain * vos
    return max(clip_low, min(clip_high, vout))


def thd_db(record, bin):
    count = len(record)

    def amplitude(place):
        real = sum(x * math.cos(2 * math.pi * (place * n % count) / count) for n, x in enumerate(record))
        imaginary = sum(x * math.sin(2 * math.pi * (place * n % count) / count) for n, x in enumerate(record))
        return 2.0 / count * math.hypot(real, imaginary)

    places = [min(order * bin % count, count - order * bin % count) for order in range(2, 10)]
    harmonics = sum(amplitude(place) ** 2 for place in places)
    return 10 * math.log10(harmonics / amplitude(bin) ** 2)


@pytest.mark.parametrize("fault", [None, *FAULTS])
def test_testbench_catches_the_faults(tmp_path, fault):
    shutil.copytree(ROOT / "model", tmp_path / "model")
    if fault:
        first = (TESTS / "faults" / fault).read_text().splitlines()[0]
        assert first.startswith("# Deliberate test bug")
        subprocess.run(["patch", "-p1", "-i", str(TESTS / "faults" / fault)], cwd=tmp_path, check=True)
    result = vvp(build(tmp_path, "tb_saicds_pga.sv"), f"+params={PARAMS}", f"+steep_params={STEEP_PARAMS}")
    closing = re.search(r"^checks passed: (\d+) failed: (\d+)$", result.stdout, re.MULTILINE)
    assert closing, result.stdout[-2000:]
    if fault:
        assert result.returncode != 0 and int(closing.group(2)) > 0, result.stdout[-2000:]
    else:
        assert result.returncode == 0 and int(closing.group(2)) == 0, result.stdout[-2000:]


def test_runner_known_answer(runner, tmp_path):
    lines = [(0, 0.1), (0, -0.05), (1, 0.2), (1, -0.7), (0, 0.125), (0, 0.3), (1, 0.0), (0, -0.01),
             (2, 0.02), (2, -0.025), (2, 0.03), (2, -0.04), (1, 0.02), (0, 0.02)]
    result = run(runner, tmp_path, [f"{level} {vin}" for level, vin in lines])
    assert result.returncode == 0, result.stdout
    rows = [line.split() for line in (tmp_path / "output.txt").read_text().splitlines()]
    assert len(rows) == len(lines)
    for (level, vin), row in zip(lines, rows):
        assert int(row[0]) == level
        assert float(row[1]) == pytest.approx(vin, abs=1e-12)
        assert float(row[2]) == pytest.approx(expected(level, vin), abs=1e-9)
    assert float(rows[5][2]) == pytest.approx(1.1, abs=1e-12)
    assert float(rows[3][2]) == pytest.approx(-1.2, abs=1e-12)
    assert float(rows[10][2]) == pytest.approx(0.9, abs=1e-12)
    assert float(rows[11][2]) == pytest.approx(-1.0, abs=1e-12)
    # 0.02 V in: 32 times against 2 and 8 times, with beta32 and vos32 in the first
    assert float(rows[8][2]) == pytest.approx(0.64 / (1 + 1 / (5e3 * 0.02)) * (1 - math.exp(-7.6)) + 0.016, rel=1e-9)


def test_runner_thd_of_the_last_record(runner, tmp_path):
    bin, amplitude = 67, 0.14
    tone = [amplitude * math.sin(2 * math.pi * bin * n / 4096 + 0.2) for n in range(4096)]
    lines = ["1 0.9", "1 -0.9", "0 0.0", "1 0.5", *(f"0 {vin:.15e}" for vin in tone)]
    result = run(runner, tmp_path, lines, RUN_PARAMS, f"+thd_bin={bin}")
    assert result.returncode == 0, result.stdout
    found = re.search(r"^thd_db = (\S+)$", result.stdout, re.MULTILINE)
    assert found, result.stdout
    want = thd_db([expected(0, float(f"{vin:.15e}")) for vin in tone], bin)
    assert -90 < want < -30
    assert float(found.group(1)) == pytest.approx(want, abs=1e-3)

    result = run(runner, tmp_path, lines, RUN_PARAMS, f"+thd_bin={bin + 2}")
    assert result.returncode != 0 and "FATAL" in result.stdout


def test_runner_fails_without_its_params_file(runner, tmp_path):
    (tmp_path / "input.txt").write_text("0 0.1\n")
    result = vvp(runner, f"+params={tmp_path / 'missing.txt'}", f"+input={tmp_path / 'input.txt'}",
                 f"+output={tmp_path / 'output.txt'}")
    assert result.returncode != 0 and "FATAL" in result.stdout
    assert "cannot open parameter file" in result.stdout


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("tau 0.5e-6\n", ""), "'tau' is missing"),
    (lambda text: text.replace("vos2 -2e-3\n", ""), "'vos2' is missing"),
    (lambda text: text.replace("tau32 0.25e-6\n", ""), "'tau32' is missing"),
    (lambda text: text.replace("beta32 0.02", "beta32 0"), "'beta32' must be above zero"),
    (lambda text: text.replace("clip_low32 -1.0", "clip_low32 1.0"), "'clip_low32' must be below zero"),
    (lambda text: text.replace("clip_high32 0.9", "clip_high32 -0.9"), "'clip_high32' must be above zero"),
    (lambda text: text.replace("a32 0.0 5e3\n", ""), "no 'a32' line"),
    (lambda text: text.replace("clip_low -1.2", "clip_low 0.2"), "'clip_low' must be below zero"),
    (lambda text: text.replace("clip_high 1.1", "clip_high -1.1"), "'clip_high' must be above zero"),
    (lambda text: text.replace("dead_time 0.1e-6", "dead_time -1e-9"), "'dead_time' must not be below zero"),
    (lambda text: text.replace("beta8 0.1", "beta8 0.1 0.2"), "expected 'beta8 value'"),
    (lambda text: text.replace("g8 8.0", "g8 eight"), "is not a number"),
    (lambda text: text.replace("vos8 1e-3", "vos8 1e999"), "is not finite"),
    (lambda text: text.replace("vcm 1.5", "vcm 1.5x"), "is not a number"),
    (lambda text: text + "gain 8\n", "unknown key"),
    (lambda text: text.replace("a2 0.0 1e3\n", ""), "no 'a2' line"),
    (lambda text: text + "a8 1.0 5e3\n", "in the A table twice"),
    (lambda text: text.replace("a8 1.0 4e3", "a8 1.0"), "expected 'a8 vout A'"),
])
def test_runner_fails_on_a_bad_params_file(runner, tmp_path, edit, message):
    result = run(runner, tmp_path, ["0 0.1"], edit(RUN_PARAMS))
    assert result.returncode != 0 and "FATAL" in result.stdout
    assert message in result.stdout


@pytest.mark.parametrize("lines", [["0 0.1", "3 0.1"], ["0 0.1x"], ["0"], ["0 0.1 0.2"], ["0 nan"], ["# nothing"]])
def test_runner_fails_on_a_bad_input_file(runner, tmp_path, lines):
    result = run(runner, tmp_path, lines)
    assert result.returncode != 0 and "FATAL" in result.stdout


def test_runner_fails_without_its_input_file(runner, tmp_path):
    (tmp_path / "params.txt").write_text(RUN_PARAMS)
    result = vvp(runner, f"+params={tmp_path / 'params.txt'}", f"+input={tmp_path / 'missing.txt'}",
                 f"+output={tmp_path / 'output.txt'}")
    assert result.returncode != 0 and "cannot open input file" in result.stdout
