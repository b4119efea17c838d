import pytest

import settled_check
from test_pga_measure import make_record, staircase


def run_pair(spec, corner, gain, dcgain_offset, wave_offset, dcgain_cm=8e-3, wave_cm=8e-3):
    """The dcgain and wave run folders of one corner and gain, as signoff sim leaves them."""
    for bench in ("dcgain", "wave"):
        folder = spec / bench / f"{corner}_gain_{gain}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"* run at {corner}, 3.3 V, 27 C\n.end\n")
    inputs = [0.0, 1.0 / gain, -1.0 / gain]
    outputs = [gain * (vin + dcgain_offset) for vin in inputs]
    make_record(spec / "dcgain" / f"{corner}_gain_{gain}" / "dcgain.txt", inputs, outputs, output_cm=[dcgain_cm] * 3)
    inputs, outputs = staircase(gain, wave_offset)
    make_record(spec / "wave" / f"{corner}_gain_{gain}" / "wave.txt", inputs, outputs,
                output_cm=[wave_cm] * len(inputs), cmc_shift=-15e-3)


def test_known_difference(tmp_path):
    run_pair(tmp_path, "tt", 8, -20e-6, -22e-6, dcgain_cm=8.2e-3, wave_cm=8.5e-3)
    run_pair(tmp_path, "tt", 2, -16e-6, -15e-6)
    rows = settled_check.compare(tmp_path, ["tt"])
    assert [row["gain"] for row in rows] == [8, 2]
    assert rows[0]["difference_uv"] == pytest.approx(2.0, abs=0.01)
    assert rows[1]["difference_uv"] == pytest.approx(-1.0, abs=0.01)
    assert rows[0]["dcgain_cm_mv"] == pytest.approx(8.2, abs=1e-6)
    assert rows[0]["wave_cm_mv"] == pytest.approx(8.5, abs=1e-6)
    assert rows[0]["cmc_shift_mv"] == pytest.approx(-15, abs=1e-6)
    assert settled_check.main([str(tmp_path), "--corners", "tt"]) == 0


@pytest.mark.parametrize("offsets", [((-20e-6, -24e-6), (-16e-6, -15e-6)), ((-20e-6, -21e-6), (-16e-6, -12e-6))])
def test_either_gain_over_the_limit_fails(tmp_path, capsys, offsets):
    (dcgain_8, wave_8), (dcgain_2, wave_2) = offsets
    run_pair(tmp_path, "ss_cold", 8, dcgain_8, wave_8)
    run_pair(tmp_path, "ss_cold", 2, dcgain_2, wave_2)
    assert settled_check.main([str(tmp_path), "--corners", "ss_cold"]) == 1
    assert "not met" in capsys.readouterr().out


def test_missing_runs_fail(tmp_path):
    run_pair(tmp_path, "tt", 8, -20e-6, -20e-6)
    run_pair(tmp_path, "tt", 2, -16e-6, -16e-6)
    assert settled_check.main([str(tmp_path), "--corners", "tt,ff_hot"]) == 1
    (tmp_path / "dcgain" / "tt_gain_2" / "dcgain.txt").unlink()
    assert settled_check.main([str(tmp_path), "--corners", "tt"]) == 1
    assert settled_check.main([str(tmp_path / "absent"), "--corners", "tt"]) == 1
    assert settled_check.main([str(tmp_path), "--corners", ","]) == 1


def test_garbled_title_line_fails(tmp_path):
    run_pair(tmp_path, "tt", 8, -20e-6, -20e-6)
    run_pair(tmp_path, "tt", 2, -16e-6, -16e-6)
    (tmp_path / "wave" / "tt_gain_8" / "run.sp").write_text("* wave\n.end\n")
    assert settled_check.main([str(tmp_path), "--corners", "tt"]) == 1
