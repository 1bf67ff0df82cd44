"""Kit-rule margin tests"""

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

UM = 1000


def box(x1, y1, x2, y2):
    return db.Box(round(x1 * UM), round(y1 * UM), round(x2 * UM), round(y2 * UM))


def new_layout(name="cell"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def draw(layout, cell, layer, shape):
    cell.shapes(layout.layer(*layer)).insert(shape)


def add_tie(layout, cell, x, y, contacted=True):
    draw(layout, cell, rules.ACTIV, box(x, y, x + 2, y + 2))
    draw(layout, cell, rules.PSD, box(x - 0.2, y - 0.2, x + 2.2, y + 2.2))
    if contacted:
        draw(layout, cell, rules.CONT, box(x + 0.9, y + 0.9, x + 1.06, y + 1.06))


def add_nplus(layout, cell, x1, y1, x2, y2):
    draw(layout, cell, rules.ACTIV, box(x1, y1, x2, y2))


def latchup_layout(nplus_boxes):
    layout, cell = new_layout()
    add_tie(layout, cell, 0, 0)
    for nplus in nplus_boxes:
        add_nplus(layout, cell, *nplus)
    return layout, cell


def write(layout, path):
    layout.write(str(path))
    return path


def results_of(layout, tmp_path):
    path = write(layout, tmp_path / "cell.gds")
    name, results = rules.measure(str(path))
    return {(item if isinstance(item, str) else item[0]): value for item, value, _ in results}


def run_tool(*paths):
    return subprocess.run([sys.executable, str(TOOL), *map(str, paths)], capture_output=True, text=True)


def metal_pair(width, length, space, run, y=0.0):
    """Two parallel lines along x, the second offset so that they overlap by run."""
    offset = length - run
    return [box(0, y, length, y + width), box(offset, y + width + space, offset + length, y + 2 * width + space)]


def metal_layout(layer, shapes):
    layout, cell = latchup_layout([])
    for shape in shapes:
        draw(layout, cell, layer, shape)
    return layout


def test_nplus_25um_from_its_tie_breaks_lu_b(tmp_path):
    print("N+ area whose far end is 25 um from the only tie")
    layout, _ = latchup_layout([(20, 0, 27, 2)])
    distance = results_of(layout, tmp_path)["LU.b"]
    assert distance == pytest.approx(25.0, abs=0.005)
    result = run_tool(tmp_path / "cell.gds")
    assert result.returncode != 0
    assert "cell.LU.b.margin_um = -5.000" in result.stdout
    assert "LU.b" in result.stderr


def test_nplus_15um_from_its_tie_passes_lu_b(tmp_path):
    print("N+ area whose far end is 15 um from the only tie")
    layout, _ = latchup_layout([(10, 0, 17, 2)])
    assert results_of(layout, tmp_path)["LU.b"] == pytest.approx(15.0, abs=0.005)
    result = run_tool(tmp_path / "cell.gds")
    assert result.returncode == 0, result.stderr
    assert "cell.LU.b.distance_um = 15.000" in result.stdout
    assert "cell.LU.b.margin_um = 5.000" in result.stdout


def test_lu_b_takes_the_euclidean_distance_to_a_corner(tmp_path):
    print("N+ area diagonal from the tie, 9 um by 12 um from its corner")
    layout, _ = latchup_layout([(11 - 1, 14 - 1, 11, 14)])
    assert results_of(layout, tmp_path)["LU.b"] == pytest.approx(15.0, abs=0.005)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lu_b_reports_the_farthest_nplus_in_either_order(tmp_path, order):
    print(f"two N+ areas 15 and 18 um from the tie, drawn in order {order}")
    areas = [(10, 0, 17, 2), (-18, 0, -16, 2)]
    layout, _ = latchup_layout([areas[k] for k in order])
    assert results_of(layout, tmp_path)["LU.b"] == pytest.approx(18.0, abs=0.005)


def test_lu_b_ignores_uncontacted_ties_and_ties_in_nwell(tmp_path):
    print("a near tie without contact and a near p+ in NWell, the contacted tie 25 um away")
    layout, cell = latchup_layout([(20, 0, 27, 2)])
    add_tie(layout, cell, 30, 0, contacted=False)
    add_tie(layout, cell, 30, 5)
    draw(layout, cell, rules.NWELL, box(29, 4, 33, 8))
    assert results_of(layout, tmp_path)["LU.b"] == pytest.approx(25.0, abs=0.005)


def test_lu_b_leaves_out_nplus_inside_nwell(tmp_path):
    print("an n+ well tap far from the tie, inside NWell")
    layout, cell = latchup_layout([(10, 0, 17, 2), (40, 0, 42, 2)])
    draw(layout, cell, rules.NWELL, box(39, -1, 43, 3))
    assert results_of(layout, tmp_path)["LU.b"] == pytest.approx(15.0, abs=0.005)


def test_lu_b_without_any_tie_fails(tmp_path):
    print("N+ area with p+ Activ but no contacted tie")
    layout, cell = new_layout()
    add_tie(layout, cell, 0, 0, contacted=False)
    draw(layout, cell, rules.CONT, box(10.5, 0.5, 10.66, 0.66))
    add_nplus(layout, cell, 10, 0, 12, 2)
    result = run_tool(write(layout, tmp_path / "untied.gds"))
    assert result.returncode != 0
    assert "no contacted substrate tie" in result.stdout


def test_wide_metal1_pair_at_0p20um_breaks_m1e(tmp_path):
    print("Metal1 lines 0.5 um wide, 0.20 um apart over a 2 um run")
    layout = metal_layout(rules.METAL1, metal_pair(0.5, 3, 0.20, 2))
    assert results_of(layout, tmp_path)["M1.e"] == pytest.approx(0.20, abs=1e-6)
    result = run_tool(tmp_path / "cell.gds")
    assert result.returncode != 0
    assert "cell.M1.e.margin_um = -0.020" in result.stdout
    assert "M1.e" in result.stderr


def test_wide_metal1_pair_at_0p25um_passes_m1e(tmp_path):
    print("Metal1 lines 0.5 um wide, 0.25 um apart over a 2 um run")
    layout = metal_layout(rules.METAL1, metal_pair(0.5, 3, 0.25, 2))
    result = run_tool(write(layout, tmp_path / "cell.gds"))
    assert result.returncode == 0, result.stderr
    assert "cell.M1.e.space_um = 0.250" in result.stdout
    assert "cell.M1.e.margin_um = 0.030" in result.stdout


def test_wide_metal1_run_under_1um_is_left_out(tmp_path):
    print("Metal1 lines 0.5 um wide, 0.20 um apart over a 0.8 um run")
    layout = metal_layout(rules.METAL1, metal_pair(0.5, 3, 0.20, 0.8))
    assert results_of(layout, tmp_path)["M1.e"] == math.inf
    result = run_tool(tmp_path / "cell.gds")
    assert result.returncode == 0, result.stderr
    assert "cell M1.e: no neighbour within" in result.stdout


def test_narrow_metal1_pair_has_no_wide_line(tmp_path):
    print("Metal1 lines 0.25 um wide, 0.20 um apart over a 2 um run")
    layout = metal_layout(rules.METAL1, metal_pair(0.25, 3, 0.20, 2))
    assert results_of(layout, tmp_path)["M1.e"] is None
    assert "cell M1.e: no Metal1 line 0.3 um or wider" in run_tool(tmp_path / "cell.gds").stdout


def test_wide_line_beside_a_narrow_line_counts(tmp_path):
    print("a 0.5 um Metal1 line beside a 0.2 um line, 0.21 um apart over 2 um")
    shapes = [box(0, 0, 3, 0.5), box(1, 0.71, 4, 0.91)]
    layout = metal_layout(rules.METAL1, shapes)
    assert results_of(layout, tmp_path)["M1.e"] == pytest.approx(0.21, abs=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_space_is_found_in_either_order(tmp_path, order):
    print(f"two wide Metal2 pairs 0.30 and 0.26 um apart, drawn in order {order}")
    pairs = [metal_pair(0.5, 3, 0.30, 2, y=0), metal_pair(0.5, 3, 0.26, 2, y=5)]
    shapes = pairs[order[0]] + pairs[order[1]]
    layout = metal_layout(rules.METAL2, shapes)
    assert results_of(layout, tmp_path)["M2.e"] == pytest.approx(0.26, abs=1e-6)


def test_wide_metal2_pair_at_0p22um_breaks_m2e(tmp_path):
    print("Metal2 lines 0.5 um wide, 0.22 um apart over a 2 um run")
    layout = metal_layout(rules.METAL2, metal_pair(0.5, 3, 0.22, 2))
    values = results_of(layout, tmp_path)
    assert values["M2.e"] == pytest.approx(0.22, abs=1e-6)
    assert values["M2.f"] is None
    assert values["M3.e"] == rules.ABSENT
    assert run_tool(tmp_path / "cell.gds").returncode != 0


def test_metal2_lines_over_10um_need_0p6um(tmp_path):
    print("Metal2 lines 12 um wide, 0.5 um apart over a 12 um run")
    layout = metal_layout(rules.METAL2, metal_pair(12, 12, 0.5, 12))
    values = results_of(layout, tmp_path)
    assert values["M2.e"] == pytest.approx(0.5, abs=1e-6)
    assert values["M2.f"] == pytest.approx(0.5, abs=1e-6)
    result = run_tool(tmp_path / "cell.gds")
    assert result.returncode != 0
    assert "cell.M2.e.margin_um = 0.260" in result.stdout
    assert "cell.M2.f.margin_um = -0.100" in result.stdout


def test_metal2_lines_over_10um_at_0p7um_pass(tmp_path):
    print("Metal2 lines 12 um wide, 0.7 um apart over a 12 um run")
    layout = metal_layout(rules.METAL2, metal_pair(12, 12, 0.7, 12))
    result = run_tool(write(layout, tmp_path / "cell.gds"))
    assert result.returncode == 0, result.stderr
    assert "cell.M2.f.margin_um = 0.100" in result.stdout


def test_metal2_wide_lines_with_a_9um_run_skip_m2f(tmp_path):
    print("Metal2 lines 12 um wide, 0.5 um apart over a 9 um run")
    layout = metal_layout(rules.METAL2, metal_pair(12, 12, 0.5, 9))
    assert results_of(layout, tmp_path)["M2.f"] == math.inf


def test_topmetal2_wide_lines_need_5um(tmp_path):
    print("TopMetal2 lines 6 um wide, 4 um apart over a 60 um run")
    layout = metal_layout(rules.TOPMETAL2, metal_pair(6, 60, 4, 60))
    assert results_of(layout, tmp_path)["TM2.bR"] == pytest.approx(4.0, abs=1e-6)
    assert run_tool(tmp_path / "cell.gds").returncode != 0


def test_missing_file_fails(tmp_path):
    print("a GDS path that does not exist")
    result = run_tool(tmp_path / "none.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    print("a file of text in place of a GDS")
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    result = run_tool(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_second_file_unreadable_fails(tmp_path):
    print("a good cell followed by a truncated one")
    layout, _ = latchup_layout([(10, 0, 17, 2)])
    good = write(layout, tmp_path / "good.gds")
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(good.read_bytes()[:200])
    assert run_tool(good, truncated).returncode != 0


@pytest.mark.parametrize("missing", ["Activ", "pSD", "Cont"])
def test_missing_latchup_layer_fails(tmp_path, missing):
    print(f"a cell drawn without {missing}")
    layout, cell = new_layout()
    if missing != "Activ":
        draw(layout, cell, rules.ACTIV, box(0, 0, 2, 2))
        add_nplus(layout, cell, 10, 0, 12, 2)
    if missing != "pSD":
        draw(layout, cell, rules.PSD, box(-0.2, -0.2, 2.2, 2.2))
    if missing != "Cont":
        draw(layout, cell, rules.CONT, box(0.9, 0.9, 1.06, 1.06))
    draw(layout, cell, rules.METAL1, box(0, 0, 2, 2))
    result = run_tool(write(layout, tmp_path / "cell.gds"))
    assert result.returncode != 0
    assert f"layer {missing}" in result.stderr


def test_pmos_without_nwell_fails(tmp_path):
    print("a p+ gate drawn with no NWell layer")
    layout, cell = latchup_layout([(10, 0, 17, 2)])
    draw(layout, cell, rules.ACTIV, box(5, 5, 7, 7))
    draw(layout, cell, rules.PSD, box(4.8, 4.8, 7.2, 7.2))
    draw(layout, cell, rules.GATPOLY, box(5.9, 4.7, 6.03, 7.3))
    result = run_tool(write(layout, tmp_path / "cell.gds"))
    assert result.returncode != 0
    assert "NWell" in result.stderr
