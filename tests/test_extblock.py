"""EXTBlock post-processing tests"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "layout" / "extblock.py"
sys.path.insert(0, str(ROOT / "layout"))

import extblock  # noqa: E402


def resistor_layout(with_psd=True, name="rppd_test"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    resistor = layout.create_cell(name)
    resistor.shapes(layout.layer(128, 0)).insert(db.Box(0, 430, 500, 15930))
    if with_psd:
        resistor.shapes(layout.layer(14, 0)).insert(db.Box(-180, -180, 680, 16540))
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(db.Vector(5000, 0))))
    return layout


def extblock_boxes(layout, name):
    layer = layout.find_layer(111, 0)
    if layer is None:
        return []
    return [shape.bbox() for shape in layout.cell(name).shapes(layer).each()]


def test_extblock_covers_the_psd_of_the_resistor_only():
    layout = resistor_layout()
    print("adding EXTBlock to a one-resistor layout")
    assert extblock.add_extblock(layout) == ["rppd_test"]
    assert extblock_boxes(layout, "rppd_test") == [db.Box(-180, -180, 680, 16540)]
    assert extblock_boxes(layout, "top") == []


def nsd_boxes(layout, name):
    layer = layout.find_layer(7, 0)
    if layer is None:
        return []
    return [shape.bbox() for shape in layout.cell(name).shapes(layer).each()]


def test_rhigh_gets_nsd_and_rppd_does_not():
    print("adding nSD to an rhigh layout and to an rppd layout")
    layout = resistor_layout(name="rhigh_test")
    assert extblock.add_rhigh_nsd(layout) == ["rhigh_test"]
    assert nsd_boxes(layout, "rhigh_test") == [db.Box(-180, -180, 680, 16540)]
    assert extblock.add_rhigh_nsd(layout) == []
    layout = resistor_layout()
    assert extblock.add_rhigh_nsd(layout) == []
    assert nsd_boxes(layout, "rppd_test") == []


def test_rhigh_without_psd_fails():
    print("an rhigh with no pSD must be refused")
    with pytest.raises(ValueError, match="no pSD"):
        extblock.add_rhigh_nsd(resistor_layout(with_psd=False, name="rhigh_test"))


def test_extblock_is_not_added_twice():
    layout = resistor_layout()
    extblock.add_extblock(layout)
    print("adding EXTBlock a second time")
    assert extblock.add_extblock(layout) == []
    assert len(extblock_boxes(layout, "rppd_test")) == 1


def test_resistor_without_psd_fails():
    print("a poly resistor with no pSD must be refused")
    with pytest.raises(ValueError, match="no pSD"):
        extblock.add_extblock(resistor_layout(with_psd=False))


def test_command_writes_the_file_in_place(tmp_path):
    path = tmp_path / "cell.gds"
    resistor_layout().write(str(path))
    print(f"running extblock.py on {path}")
    result = subprocess.run([sys.executable, str(TOOL), str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "rppd_test" in result.stdout
    written = db.Layout()
    written.read(str(path))
    assert extblock_boxes(written, "rppd_test") == [db.Box(-180, -180, 680, 16540)]


@pytest.mark.parametrize("content", [None, b"not a stream file\n"])
def test_missing_or_garbled_file_fails(tmp_path, content):
    path = tmp_path / "cell.gds"
    if content is not None:
        path.write_bytes(content)
    print(f"running extblock.py on a {'garbled' if content else 'missing'} file")
    result = subprocess.run([sys.executable, str(TOOL), str(path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "extblock: error" in result.stderr
