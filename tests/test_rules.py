# ----------------------------------------------------------------------------
# test_rules.py
# Tests of the layout rule measurements (LU.b, wide-metal spacing)
# ----------------------------------------------------------------------------
"""Tests of the layout rule measurements (LU.b, wide-metal spacing).

Each test draws a small GDS in a temporary folder and measures it.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "layout") not in sys.path:
    sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

SCRIPT = ROOT / "layout" / "rules.py"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


# Drawing

def draw(tmp_path, shapes, name="case", child=None, placements=()):
    """GDS with boxes (um) per named layer in cell TOP, optionally a child cell placed in it."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")

    def fill(cell, boxes_by_layer):
        for layer, boxes in boxes_by_layer.items():
            index = layout.layer(*rules.LAYERS[layer])
            for box in boxes:
                cell.shapes(index).insert(kdb.DBox(*box))

    fill(top, shapes)
    if child:
        sub = layout.create_cell("CHILD")
        fill(sub, child)
        for dx, dy, mirror in placements:
            trans = kdb.DCplxTrans(1.0, 0.0, mirror, dx, dy)
            top.insert(kdb.DCellInstArray(sub.cell_index(), trans))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)


def result(path, name):
    report = rules.measure(path)
    return next(r for r in report.results if r.name == name), report


def tie(x1, y1, x2, y2):
    """Substrate tie: Activ under pSD."""
    return {"Activ.drawing": [(x1, y1, x2, y2)], "pSD.drawing": [(x1, y1, x2, y2)]}


def merge(*parts):
    out = {}
    for part in parts:
        for layer, boxes in part.items():
            out.setdefault(layer, []).extend(boxes)
    return out


def nplus_beside_tie(farthest):
    """N+Activ 2 x 0.5 um with a wider tie above; its far edge lies `farthest` um from the tie."""
    gap = farthest - 0.5
    return merge({"Activ.drawing": [(0, 0, 2, 0.5)]}, tie(-1, 0.5 + gap, 3, 1.5 + gap))


# LU.b

def test_lu_b_tie_within_limit_passes(tmp_path):
    r, report = result(draw(tmp_path, nplus_beside_tie(20.0)), "LU.b")
    assert r.violations == 0
    assert r.worst == pytest.approx(20.0, abs=1e-6)
    assert report.passed


def test_lu_b_tie_at_21_um_fails(tmp_path):
    r, report = result(draw(tmp_path, nplus_beside_tie(21.0)), "LU.b")
    assert r.violations == 1
    assert r.worst == pytest.approx(21.0, abs=1e-6)
    assert not report.passed


def test_lu_b_one_grid_step_past_fails(tmp_path):
    r, _ = result(draw(tmp_path, nplus_beside_tie(20.005)), "LU.b")
    assert r.violations == 1
    assert r.worst == pytest.approx(20.005, abs=1e-6)


def test_lu_b_diagonal_distance_is_euclidean(tmp_path):
    # Nearest tie corner at (13, 17) from the N+ corner at the origin: 21.401 um.
    shapes = merge({"Activ.drawing": [(0, 0, 1, 1)]}, tie(13, 17, 14, 18))
    r, _ = result(draw(tmp_path, shapes), "LU.b")
    assert r.violations == 1
    assert 21.4009 <= r.worst <= 21.4045
    # At 19.984 um (corner at 12, 15.98) it passes.
    shapes = merge({"Activ.drawing": [(0, 0, 1, 1)]}, tie(12, 15.98, 13, 17))
    r, _ = result(draw(tmp_path, shapes, "near"), "LU.b")
    assert r.violations == 0
    assert 19.9839 <= r.worst <= 19.9875


def test_lu_b_every_portion_counts(tmp_path):
    # A 30 um N+ strip with a tie at one end: its far end is 31 um away.
    shapes = merge({"Activ.drawing": [(0, 0, 30, 0.5)]}, tie(-2, 0, -1, 0.5))
    r, _ = result(draw(tmp_path, shapes), "LU.b")
    assert r.violations == 1
    assert r.worst == pytest.approx(31.0, abs=1e-6)


def test_lu_b_p_plus_in_nwell_is_no_tie(tmp_path):
    shapes = merge({"Activ.drawing": [(0, 0, 2, 0.5)], "NWell.drawing": [(-2, 2, 4, 5)]}, tie(-1, 3, 3, 4))
    r, report = result(draw(tmp_path, shapes), "LU.b")
    assert r.violations == 1
    assert r.note == "no substrate tie"
    assert not report.passed


def test_lu_b_n_plus_in_nwell_is_not_checked(tmp_path):
    # An NWell tie 60 um from the substrate tie is outside PWell.
    shapes = merge(nplus_beside_tie(5.0),
                   {"Activ.drawing": [(60, 0, 61, 1)], "NWell.drawing": [(59, -1, 62, 2)]})
    r, _ = result(draw(tmp_path, shapes), "LU.b")
    assert r.violations == 0
    assert r.worst == pytest.approx(5.0, abs=1e-6)


def test_lu_b_reads_through_hierarchy(tmp_path):
    # N+ drawn in a child cell, placed twice; the second copy is 21 um from the tie.
    path = draw(tmp_path, tie(-1, 20, 3, 21), child={"Activ.drawing": [(0, 0, 2, 0.5)]},
                placements=[(0, 0.5, False), (0, -1.0, False)])
    r, _ = result(path, "LU.b")
    assert r.violations == 1
    assert r.worst == pytest.approx(21.0, abs=1e-6)


# Wide-metal spacing

def pair(layer, wide, narrow, gap, run, wide_left=True):
    """A `wide` and a `narrow` line (um) side by side over `run` um with `gap` um between them."""
    first, second = (wide, narrow) if wide_left else (narrow, wide)
    return {layer: [(0, 0, first, run), (first + gap, 0, first + gap + second, run)]}


@pytest.mark.parametrize("wide_left", [True, False])
def test_m1_e_gap_at_limit_passes(tmp_path, wide_left):
    r, report = result(draw(tmp_path, pair("Metal1.drawing", 0.31, 0.16, 0.22, 1.1, wide_left)), "M1.e")
    assert (r.violations, r.worst) == (0, pytest.approx(0.22))
    assert report.passed


@pytest.mark.parametrize("wide_left", [True, False])
def test_m1_e_gap_just_below_fails(tmp_path, wide_left):
    r, report = result(draw(tmp_path, pair("Metal1.drawing", 0.31, 0.16, 0.21, 1.1, wide_left)), "M1.e")
    assert (r.violations, r.worst) == (1, pytest.approx(0.21))
    assert not report.passed


def test_m1_e_two_wide_lines_count_once(tmp_path):
    r, _ = result(draw(tmp_path, pair("Metal1.drawing", 0.31, 0.31, 0.21, 1.1)), "M1.e")
    assert (r.violations, r.worst) == (1, pytest.approx(0.21))


def test_m1_e_needs_width_above_limit(tmp_path):
    r, report = result(draw(tmp_path, pair("Metal1.drawing", 0.30, 0.16, 0.21, 1.1)), "M1.e")
    assert r.violations == 0 and r.worst is None
    assert report.passed


def test_m1_e_needs_run_above_limit(tmp_path):
    r, report = result(draw(tmp_path, pair("Metal1.drawing", 0.31, 0.16, 0.21, 1.0)), "M1.e")
    assert r.violations == 0
    assert report.passed


def test_m1_e_run_is_the_overlap(tmp_path):
    # A long neighbour shifted so that only 0.9 um of it runs beside the wide line.
    shapes = {"Metal1.drawing": [(0, 0, 0.31, 1.1), (0.52, 0.2 - 5, 0.68, 0.2 - 5 + 5.7)]}
    r, _ = result(draw(tmp_path, shapes), "M1.e")
    assert r.violations == 0


def test_m1_e_reads_through_hierarchy(tmp_path):
    # The narrow line is a child cell placed mirrored beside the wide one.
    path = draw(tmp_path, {"Metal1.drawing": [(0, 0, 0.31, 1.1)]},
                child={"Metal1.drawing": [(0, 0, 0.16, 1.1)]}, placements=[(0.52, 1.1, True)])
    r, _ = result(path, "M1.e")
    assert (r.violations, r.worst) == (1, pytest.approx(0.21))


@pytest.mark.parametrize("gap, violations", [(0.24, 0), (0.23, 1)])
@pytest.mark.parametrize("wide_left", [True, False])
def test_m3_e_limit(tmp_path, gap, violations, wide_left):
    r, _ = result(draw(tmp_path, pair("Metal3.drawing", 0.40, 0.20, gap, 1.1, wide_left)), "M3.e")
    assert (r.violations, r.worst) == (violations, pytest.approx(gap))


@pytest.mark.parametrize("rule, layer", [("M1.f", "Metal1.drawing"), ("M4.f", "Metal4.drawing")])
@pytest.mark.parametrize("gap, violations", [(0.60, 0), (0.59, 1)])
@pytest.mark.parametrize("wide_left", [True, False])
def test_wide_10_um_limit(tmp_path, rule, layer, gap, violations, wide_left):
    r, report = result(draw(tmp_path, pair(layer, 10.01, 0.20, gap, 10.1, wide_left)), rule)
    assert (r.violations, r.worst) == (violations, pytest.approx(gap))
    assert report.passed == (violations == 0)


def test_wide_10_um_needs_run_above_10(tmp_path):
    r, _ = result(draw(tmp_path, pair("Metal2.drawing", 10.01, 0.20, 0.59, 10.0)), "M2.f")
    assert r.violations == 0


@pytest.mark.parametrize("gap, violations", [(5.0, 0), (4.99, 1)])
@pytest.mark.parametrize("wide_left", [True, False])
def test_tm2_br_limit(tmp_path, gap, violations, wide_left):
    r, _ = result(draw(tmp_path, pair("TopMetal2.drawing", 5.01, 2.0, gap, 50.1, wide_left)), "TM2.bR")
    assert (r.violations, r.worst) == (violations, pytest.approx(gap))


def test_tm2_br_not_checked_within_ind(tmp_path):
    shapes = merge(pair("TopMetal2.drawing", 5.01, 2.0, 4.99, 50.1), {"IND.drawing": [(-1, -1, 13, 52)]})
    r, report = result(draw(tmp_path, shapes), "TM2.bR")
    assert r.violations == 0
    assert report.passed


def test_report_has_every_rule_and_a_verdict(tmp_path):
    report = rules.measure(draw(tmp_path, nplus_beside_tie(3.0)))
    lines = report.lines()
    names = [line.split()[0] for line in lines[:-1]]
    assert names == ["LU.b"] + [rule.name for rule in rules.SPACING_RULES]
    assert all(re.match(r"\S+ violations = \d+  worst = ", line) for line in lines[:-1])
    assert lines[-1] == "rules: PASS"


# Layers

def test_layer_table_matches_the_kit():
    entries = re.findall(r"<name>([^<]*)</name>\s*<source>(\d+)/(\d+)", LYP.read_text())
    kit = {name: (int(number), int(datatype)) for name, number, datatype in entries}
    for name, numbers in rules.LAYERS.items():
        assert kit.get(name) == numbers, name


# Layouts that cannot be measured

def test_garbage_gds_fails(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(rules.RulesError):
        rules.measure(str(path))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.RulesError):
        rules.measure(str(tmp_path / "absent.gds"))


def test_missing_cell_fails(tmp_path):
    with pytest.raises(rules.RulesError):
        rules.measure(draw(tmp_path, nplus_beside_tie(3.0)), cell="MIXER")


def test_two_top_cells_need_a_name(tmp_path):
    layout = kdb.Layout()
    for name in ("A", "B"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    path = str(tmp_path / "two.gds")
    layout.write(path)
    with pytest.raises(rules.RulesError, match="--cell"):
        rules.measure(path)
    assert rules.measure(path, cell="B").passed


def test_layout_without_checked_layers_fails(tmp_path):
    layout = kdb.Layout()
    cell = layout.create_cell("TOP")
    cell.shapes(layout.layer(63, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    path = str(tmp_path / "other.gds")
    layout.write(path)
    with pytest.raises(rules.RulesError):
        rules.measure(path)


# Command line

def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, timeout=60)


def test_cli_pass_fail_and_garbage(tmp_path):
    good = draw(tmp_path, merge(nplus_beside_tie(20.0), pair("Metal2.drawing", 0.40, 0.20, 0.24, 1.1)), "good")
    bad = draw(tmp_path, pair("Metal2.drawing", 0.40, 0.20, 0.23, 1.1), "bad")
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"\x00\x06\x00\x02garbage" * 100)

    done = run_cli(good)
    lines = done.stdout.splitlines()
    assert done.returncode == 0, done.stdout + done.stderr
    assert lines[0].startswith("LU.b violations = 0  worst = 20.000 um")
    assert any(line.startswith("M2.e violations = 0  worst = 0.240 um") for line in lines)
    assert lines[-1] == "rules: PASS"

    done = run_cli(bad, "--cell", "TOP")
    assert done.returncode == 1
    assert any(line.startswith("M2.e violations = 1  worst = 0.230 um") for line in done.stdout.splitlines())
    assert done.stdout.splitlines()[-1] == "rules: FAIL"

    for path in (str(garbage), str(tmp_path / "absent.gds")):
        done = run_cli(path)
        assert done.returncode == 2
        assert done.stdout.splitlines()[-1] == "rules: FAIL"
        assert done.stderr.strip()
