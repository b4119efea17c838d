import csv
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
COPIED = ["benches", "spice", "signoff", "scripts"]


def project_copy(folder):
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name)
    return folder


def loops(folder, *extra):
    """Run the loops bench at tt and return {row: [values]} from the run's values table."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    subprocess.run(["signoff", "sim", "signoff/saicds_pga.toml", "loops", "--corner", "tt", "--samples", "0", *extra],
                   cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=900)
    table = folder / "build/signoff/saicds_pga.sim.loops/spec/values.csv"
    found = {}
    if table.exists():
        with open(table) as handle:
            for row in csv.DictReader(handle):
                found.setdefault(row["row"], []).append(float(row["value"]))
    return found


def test_loops_without_the_cmc_path_fails(tmp_path):
    folder = project_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(CASES / "no_cmc_path.patch")], cwd=folder, check=True)
    found = loops(folder)
    op_cm = found.get("loops_op_cm", [])
    assert not op_cm or max(op_cm) > 30, f"loops passed its CM check with no CMC path: {op_cm}"


def test_phase_margin_does_not_depend_on_the_dc_paths(tmp_path):
    folder = project_copy(tmp_path)
    nominal = loops(folder)
    wider = loops(folder, "--at", "rdc=1e10")
    for row in ("pm_autozero", "pm_cmfb"):
        assert len(nominal[row]) == len(wider[row]) == 2
        for low, high in zip(nominal[row], wider[row]):
            assert abs(low - high) < 1.0
