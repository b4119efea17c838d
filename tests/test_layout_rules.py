import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import layout_rules

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "layout_rules.py"


# LAYOUT HELPERS
def write_gds(path, shapes, child_shapes=None, child_offset=(0.0, 0.0), extra_top=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child_shapes:
        child = layout.create_cell("child")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*child_offset))))
    if extra_top:
        other = layout.create_cell(extra_top)
        other.shapes(layout.layer(*layout_rules.METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def tie(box):
    return [(layout_rules.ACTIV, box), (layout_rules.PSD, box)]


def nplus(box):
    return [(layout_rules.ACTIV, box)]


def run(capsys, path, *options):
    code = layout_rules.main([str(path), *options])
    captured = capsys.readouterr()
    results = {}
    for line in captured.out.splitlines():
        name, text = line.split(" = ", 1)
        results[name] = text
    return code, results, captured.err


def figure(text):
    return float(text.split()[0])


def where(text):
    inside = text.split(" at (", 1)[1].split(")", 1)[0]
    return tuple(float(value) for value in inside.split(","))


# CLEAN LAYOUT
def test_clean_layout_gives_known_figures(tmp_path, capsys):
    shapes = tie((0, 0, 1, 1))
    shapes += [(layout_rules.NWELL, (60, 0, 70, 10))] + nplus((62, 2, 68, 8))
    shapes += [(layout_rules.METAL1, (0, 20, 5, 20.5)), (layout_rules.METAL1, (1, 20.8, 4, 21))]
    shapes += [(layout_rules.METAL2, (0, 30, 5, 30.5)), (layout_rules.METAL2, (1, 30.85, 4, 31.05))]
    shapes += [(layout_rules.METAL3, (0, 40, 12, 52)), (layout_rules.METAL3, (0.5, 52.8, 11.5, 53))]
    shapes += [(layout_rules.TOPMETAL2, (100, 0, 106, 60)), (layout_rules.TOPMETAL2, (112, 2, 114, 57))]
    # N+ drawn in a child cell to check the flattening
    path = write_gds(tmp_path / "clean.gds", shapes, nplus((0, 0, 1, 1)), child_offset=(9, 9))

    code, results, _ = run(capsys, path)

    assert code == 0
    assert figure(results["lub_max_distance_um"]) == pytest.approx(12.728, abs=0.005)
    assert where(results["lub_max_distance_um"]) == pytest.approx((10, 10), abs=0.01)
    assert figure(results["m1_wide_space_min_um"]) == pytest.approx(0.30, abs=0.001)
    assert figure(results["m2_wide_space_min_um"]) == pytest.approx(0.35, abs=0.001)
    assert results["m3_wide_space_min_um"].startswith("none under 0.48 um beside the 1 lines")
    assert figure(results["m3_wide10_space_min_um"]) == pytest.approx(0.80, abs=0.001)
    assert figure(results["tm2_wide_space_min_um"]) == pytest.approx(6.0, abs=0.001)
    assert where(results["m1_wide_space_min_um"]) == pytest.approx((2.5, 20.65), abs=0.01)
    for name in ("m1_wide10_space_min_um", "m4_wide_space_min_um", "m5_wide10_space_min_um"):
        assert results[name].startswith("nothing to measure")


def test_command_line(tmp_path):
    path = write_gds(tmp_path / "cli.gds", tie((0, 0, 1, 1)) + nplus((4, 0, 5, 1)))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    line = result.stdout.splitlines()[0]
    assert line.startswith("lub_max_distance_um = ")
    assert figure(line.split(" = ", 1)[1]) == pytest.approx(4.0, abs=0.005)


# LU.B
def test_lub_violation(tmp_path, capsys):
    path = write_gds(tmp_path / "lub.gds", tie((0, 0, 1, 1)) + nplus((26, 0, 27, 1)))
    code, results, error = run(capsys, path)
    assert code == 1
    assert figure(results["lub_max_distance_um"]) == pytest.approx(26.0, abs=0.005)
    assert "VIOLATION" in results["lub_max_distance_um"]
    assert "lub_max_distance_um" in error


def test_lub_nsd_block_and_pwell_block_are_not_nplus(tmp_path, capsys):
    shapes = tie((0, 0, 1, 1)) + nplus((40, 0, 41, 1)) + [(layout_rules.NSD_BLOCK, (39, -1, 42, 2))]
    shapes += nplus((0, 40, 1, 41)) + [(layout_rules.PWELL_BLOCK, (-1, 39, 2, 42))]
    shapes += nplus((5, 0, 6, 1))
    code, results, _ = run(capsys, write_gds(tmp_path / "blocks.gds", shapes))
    assert code == 0
    assert figure(results["lub_max_distance_um"]) == pytest.approx(5.0, abs=0.005)


def test_lub_tie_inside_nwell_does_not_count(tmp_path, capsys):
    shapes = tie((0, 0, 1, 1)) + tie((20, 0, 21, 1)) + [(layout_rules.NWELL, (19, -1, 22, 2))]
    shapes += nplus((23, 0, 24, 1))
    code, results, _ = run(capsys, write_gds(tmp_path / "nwell_tie.gds", shapes))
    assert code == 1
    assert figure(results["lub_max_distance_um"]) == pytest.approx(23.0, abs=0.005)


def test_lub_without_any_tie_fails(tmp_path, capsys):
    code, results, _ = run(capsys, write_gds(tmp_path / "no_tie.gds", nplus((0, 0, 1, 1))))
    assert code == 1
    assert results["lub_max_distance_um"].startswith("no substrate tie")


@pytest.mark.parametrize("flip", [False, True])
def test_lub_picks_worst_in_both_orders(tmp_path, capsys, flip):
    near = nplus((27, 0, 28, 1))  # 27 um from the tie
    far = nplus((-31, 0, -30, 1))  # 31 um from the tie
    shapes = tie((0, 0, 1, 1)) + (far + near if flip else near + far)
    if flip:
        shapes = [(layer, (-box[2] + 1, box[1], -box[0] + 1, box[3])) for layer, box in shapes]
    code, results, _ = run(capsys, write_gds(tmp_path / "two.gds", shapes))
    assert code == 1
    assert figure(results["lub_max_distance_um"]) == pytest.approx(31.0, abs=0.005)
    assert abs(where(results["lub_max_distance_um"])[0]) > 25


# WIDE-METAL SPACING
def spacing_layout(rule, width, run, space):
    _, _, layer, _, _, _ = rule
    neighbor_width = 2.0 if layer == layout_rules.TOPMETAL2 else 0.2
    length = max(run + 2, 5)
    return [
        (layer, (0, 0, length, width)),
        (layer, (1, width + space, 1 + run, width + space + neighbor_width)),
    ]


RULES = {rule[0]: rule for rule in layout_rules.SPACING_RULES}


@pytest.mark.parametrize("name", sorted(RULES))
def test_spacing_violation(tmp_path, capsys, name):
    rule = RULES[name]
    _, _, _, space, width, run_length = rule
    shapes = spacing_layout(rule, width + 0.01, run_length + 0.01, space - 0.01)
    code, results, _ = run(capsys, write_gds(tmp_path / "violation.gds", shapes))
    assert code == 1
    assert figure(results[name]) == pytest.approx(space - 0.01, abs=0.0005)
    assert "VIOLATION" in results[name]


@pytest.mark.parametrize("name", sorted(RULES))
def test_spacing_line_too_narrow_passes(tmp_path, capsys, name):
    rule = RULES[name]
    _, _, _, space, width, run_length = rule
    shapes = spacing_layout(rule, width, run_length + 0.01, space - 0.01)
    code, results, _ = run(capsys, write_gds(tmp_path / "narrow.gds", shapes))
    assert code == 0, results
    assert "VIOLATION" not in results[name]


@pytest.mark.parametrize("name", sorted(RULES))
def test_spacing_run_too_short_passes(tmp_path, capsys, name):
    rule = RULES[name]
    _, _, _, space, width, run_length = rule
    shapes = spacing_layout(rule, width + 0.01, run_length, space - 0.01)
    code, results, _ = run(capsys, write_gds(tmp_path / "short.gds", shapes))
    assert code == 0, results
    assert "VIOLATION" not in results[name]


@pytest.mark.parametrize("flip", [False, True])
def test_spacing_picks_worst_in_both_orders(tmp_path, capsys, flip):
    metal = layout_rules.METAL1
    wide = (metal, (0, 0, 5, 0.5))
    above = (metal, (1, 0.71, 4, 0.91))  # 0.21 um
    below = (metal, (1, -0.40, 4, -0.20))  # 0.20 um
    shapes = [wide, below, above] if flip else [wide, above, below]
    if flip:
        shapes = [(layer, (box[0], 0.5 - box[3], box[2], 0.5 - box[1])) for layer, box in shapes]
    code, results, _ = run(capsys, write_gds(tmp_path / "two.gds", shapes))
    assert code == 1
    assert figure(results["m1_wide_space_min_um"]) == pytest.approx(0.20, abs=0.0005)
    expected_y = 0.6 if flip else -0.1
    assert where(results["m1_wide_space_min_um"])[1] == pytest.approx(expected_y, abs=0.01)


def test_tm2_rule_skips_inductor_area(tmp_path, capsys):
    rule = RULES["tm2_wide_space_min_um"]
    shapes = spacing_layout(rule, 5.01, 50.01, 4.99) + [(layout_rules.IND, (-1, -1, 60, 15))]
    code, results, _ = run(capsys, write_gds(tmp_path / "ind.gds", shapes))
    assert code == 0
    assert results["tm2_wide_space_min_um"].startswith("nothing to measure")


# BAD INPUT
def test_missing_gds_fails(tmp_path, capsys):
    code, results, error = run(capsys, tmp_path / "absent.gds")
    assert code != 0
    assert not results
    assert "no GDS file" in error


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03" + b"not a stream file" * 20)
    code, results, error = run(capsys, path)
    assert code != 0
    assert not results
    assert "cannot read" in error


def test_truncated_gds_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "whole.gds", tie((0, 0, 1, 1)) + nplus((4, 0, 5, 1)))
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(path.read_bytes()[:-40])
    code, results, _ = run(capsys, truncated)
    assert code != 0
    assert not results


def test_missing_top_cell_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "top.gds", tie((0, 0, 1, 1)))
    code, results, error = run(capsys, path, "--top", "absent")
    assert code != 0
    assert not results
    assert "no cell absent" in error


def test_two_top_cells_need_a_choice(tmp_path, capsys):
    path = write_gds(tmp_path / "tops.gds", tie((0, 0, 1, 1)) + nplus((4, 0, 5, 1)), extra_top="spare")
    code, _, error = run(capsys, path)
    assert code != 0
    assert "--top" in error

    code, results, _ = run(capsys, path, "--top", "top")
    assert code == 0
    assert figure(results["lub_max_distance_um"]) == pytest.approx(4.0, abs=0.005)


def test_empty_top_cell_fails(tmp_path, capsys):
    code, results, _ = run(capsys, write_gds(tmp_path / "empty.gds", []))
    assert code != 0
    assert not results
