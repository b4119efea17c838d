import math
import shutil
import subprocess
from pathlib import Path

import pytest

import noise_estimate

CASES = Path(__file__).resolve().parent / "cases"
KT_300K = 1.380649e-23 * 300.15


@pytest.fixture(scope="module")
def rc_log(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("noise_rc")
    log = folder / "run.log"
    with open(log, "w") as handle:
        subprocess.run(["ngspice", "-b", str(CASES / "noise_rc.sp")], cwd=folder, stdout=handle,
                       stderr=subprocess.STDOUT, check=True, timeout=120)
    return log


def test_rc_network_gives_kt_over_c(rc_log):
    figures = noise_estimate.read_figures(rc_log)
    assert figures["vq_sq"] == pytest.approx(KT_300K / 1e-12, rel=0.02)
    assert figures["vo_sq"] == pytest.approx(KT_300K / 0.5e-12, rel=0.02)


def test_estimate_of_the_rc_network(rc_log, capsys):
    # 2kT/Cin + kT/1p + (kT/0.5p)/G^2 with Cin = 1 pF and G = 2: 3.5 kT/1p, 120.5 uV at 27 C.
    assert noise_estimate.main([str(rc_log), "--gain", "2", "--temp", "27"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    expected = 1e6 * math.sqrt(3.5 * KT_300K / 1e-12)
    assert float(printed["vn_in_uvrms"]) == pytest.approx(expected, rel=0.01)
    assert float(printed["ktc_uvrms"]) == pytest.approx(1e6 * math.sqrt(2 * KT_300K / 1e-12), rel=0.001)


def test_each_term_counts_once():
    base = noise_estimate.estimate(1e-12, 4e-9, 8e-9, 2, 27)["vn_in_uvrms"] ** 2
    doubled_p1 = noise_estimate.estimate(1e-12, 8e-9, 8e-9, 2, 27)["vn_in_uvrms"] ** 2
    doubled_p2 = noise_estimate.estimate(1e-12, 4e-9, 16e-9, 2, 27)["vn_in_uvrms"] ** 2
    assert doubled_p1 - base == pytest.approx(4e-9 * 1e12, rel=1e-6)
    assert doubled_p2 - base == pytest.approx(2e-9 * 1e12, rel=1e-6)


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert noise_estimate.main([str(tmp_path / "absent.log"), "--gain", "8", "--temp", "27"]) == 1
    partial = tmp_path / "partial.log"
    partial.write_text("cin_f = 2e-12\nvq_sq = 1e-9\n")
    assert noise_estimate.main([str(partial), "--gain", "8", "--temp", "27"]) == 1
    garbled = tmp_path / "garbled.log"
    garbled.write_text("cin_f = 2e-12\nvq_sq = nan?\nvo_sq = 1e-9\n")
    assert noise_estimate.main([str(garbled), "--gain", "8", "--temp", "27"]) == 1
    good = tmp_path / "good.log"
    good.write_text("cin_f = 2e-12\nvq_sq = 1e-9\nvo_sq = 1e-9\n")
    assert noise_estimate.main([str(good), "--temp", "27"]) == 1
