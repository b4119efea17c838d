import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import sim_cost  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "sim_cost.py"


def write_log(root, bench, run, seconds, points=100, stopped=False, iterations=1000):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    text = "Circuit: * run\n"
    if stopped:
        text += 'doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-19: trouble with node "iref"\n'
    text += f"Total elapsed time (seconds) = {seconds} \nAccepted timepoints = {points}\n"
    text += f"Total iterations = {iterations}\n"
    (folder / "run.log").write_text(text)


def test_sums_each_bench(tmp_path):
    write_log(tmp_path, "dcgain", "tt_gain_8", 20.0, 1800, iterations=8213)
    write_log(tmp_path, "dcgain", "tt_gain_2", 40.0, 1900, stopped=True, iterations=4000)
    write_log(tmp_path, "wave", "tt_gain_8", 600.0)
    costs = sim_cost.bench_costs(tmp_path)
    assert costs["dcgain"] == [2, 60.0, 3700, 1, 12213]
    assert costs["wave"] == [1, 600.0, 100, 0, 1000]


def test_fault_runs_are_their_own_rows(tmp_path):
    write_log(tmp_path, "dcgain", "tt_gain_8", 20.0)
    folder = tmp_path / "faults" / "gain_cin_off_x" / "run" / "spec" / "dcgain" / "tt_gain_8"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Total elapsed time (seconds) = 30.5\nTotal iterations = 900\n")
    costs = sim_cost.bench_costs(tmp_path)
    assert costs["dcgain (gain_cin_off_x)"][1] == 30.5
    assert costs["dcgain"][1] == 20.0


def test_total_in_minutes(tmp_path):
    write_log(tmp_path, "dcgain", "tt_gain_8", 90.0, iterations=7000)
    write_log(tmp_path, "wave", "tt_gain_8", 30.0, iterations=500)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "total_cpu_minutes = 2.0" in result.stdout
    assert "newton_iterations = 7500 " in result.stdout


def write_text(root, bench, run, name, text):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_log_without_report_fails(tmp_path):
    write_text(tmp_path, "wave", "tt_gain_8", "run.log", "Total elapsed time (seconds) = soon\n")
    with pytest.raises(sim_cost.CostError):
        sim_cost.bench_costs(tmp_path)


def test_report_without_iterations_fails(tmp_path):
    write_text(tmp_path, "wave", "tt_gain_8", "run.log", "Total elapsed time (seconds) = 12.0\nTotal iterations = many\n")
    with pytest.raises(sim_cost.CostError, match="Newton iterations"):
        sim_cost.bench_costs(tmp_path)


def test_missing_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no spec folder" in result.stderr


def test_model_bench_reports_its_own_cpu(tmp_path):
    write_text(tmp_path, "model", "tt", "command.log",
               "gain_err_g8_pct = 0.001\nmodel_bench: the simulations took 85.4 s of CPU\n")
    assert sim_cost.bench_costs(tmp_path)["model"] == [1, 85.4, 0, 0, 0]
