import pytest

import sweep_modes

CONFIG = """
[[spec]]
name = "gain_error_g32"
corners = ["ss_hot"]

[[spec]]
name = "offset_g32"
corners = ["ss_hot"]
"""


def output(corner, gain, offset, status="met", samples=20):
    return (f"dcgain {corner} gain=32.0 tedge=5n: gain_err_pct=0.1\n"
            f"row gain_error_g32, {status} on the extracted: {gain} % (at least -1, at most 1) at {corner} gain=32.0 "
            f"tedge=5n, 3sigma of {samples} samples; 2 values from -0.3 to {gain}\n"
            f"row offset_g32, met on the extracted: {offset} uV (at least -300, at most 300) at {corner} gain=32.0 "
            f"tedge=5n, 3sigma of {samples} samples; 2 values from {offset} to 10\n")


def test_parse_known_figures():
    found = sweep_modes.parse(output("tt", 0.4943, -46.03), "tt")
    assert found["gain_error_g32"]["value"] == pytest.approx(0.4943)
    assert found["offset_g32"]["value"] == pytest.approx(-46.03)
    assert found["offset_g32"]["bounds"] == {"at least": -300.0, "at most": 300.0}
    assert found["gain_error_g32"]["samples"] == 20
    assert sweep_modes.share(found["offset_g32"]) == pytest.approx(46.03 / 300)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_in_either_order(order):
    texts = {"tt": output("tt", 0.30, -40.0), "ss_hot": output("ss_hot", -0.62, 90.0)}
    results = {corner: sweep_modes.parse(texts[corner], corner) for corner in order}
    assert sweep_modes.worst_corner(results) == "ss_hot"


def test_offset_can_make_a_corner_worst():
    results = {"tt": sweep_modes.parse(output("tt", 0.30, -280.0), "tt"),
               "ss_hot": sweep_modes.parse(output("ss_hot", -0.62, 90.0), "ss_hot")}
    assert sweep_modes.worst_corner(results) == "tt"


def test_missing_garbled_and_misplaced_lines_fail():
    with pytest.raises(sweep_modes.SweepError, match="no line for offset_g32"):
        sweep_modes.parse(output("tt", 0.3, 10).splitlines()[1], "tt")
    with pytest.raises(sweep_modes.SweepError):
        sweep_modes.parse(output("tt", "nan%", 10), "tt")
    with pytest.raises(sweep_modes.SweepError, match="cannot read"):
        sweep_modes.parse("row gain_error_g32, not measured: 20 of 20 runs gave no value\n", "tt")
    with pytest.raises(sweep_modes.SweepError, match="is at"):
        sweep_modes.parse(output("ff_hot", 0.3, 10), "tt")


def test_report_records_a_miss_and_names_the_ci_corner(tmp_path):
    results = {"tt": sweep_modes.parse(output("tt", 0.30, -40.0), "tt"),
               "ss_hot": sweep_modes.parse(output("ss_hot", -1.20, 90.0, status="missed"), "ss_hot")}
    text = sweep_modes.report(results, "abc1234", "signoff sim ...", ["ss_hot"])
    assert "ss_hot    20       -1.2000" in text and "missed" in text
    assert "is ss_hot." in text and "run there" in text
    text = sweep_modes.report(results, "abc1234", "signoff sim ...", ["tt"])
    assert "run at tt, not there" in text


def test_read_only_without_logs_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    arguments = ["--config", str(config), "--read-only", "--logs", str(tmp_path / "logs"), "-o", str(tmp_path / "out.rst")]
    assert sweep_modes.main(arguments) == 1
    (tmp_path / "logs").mkdir(exist_ok=True)
    for corner in sweep_modes.CORNERS:
        (tmp_path / "logs" / f"{corner}.log").write_text(output(corner, 0.2, 30.0))
    assert sweep_modes.main(arguments) == 0
    assert "ss_hot" in (tmp_path / "out.rst").read_text()
    (tmp_path / "logs" / "tt.log").write_text(output("tt", 0.2, 30.0, samples=3))
    assert sweep_modes.main(arguments) == 1


def test_rows_on_different_corners_fail(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.replace('corners = ["ss_hot"]', 'corners = ["tt"]', 1))
    with pytest.raises(sweep_modes.SweepError):
        sweep_modes.ci_corners(config)
