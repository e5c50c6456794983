import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "extblock.py"
spec = importlib.util.spec_from_file_location("extblock", SCRIPT)
extblock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extblock)


def resistor_layout():
    """A top cell holding one 0.5 x 60 um rppd body, placed twice, and a bare transistor cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    resistor = layout.create_cell("rppd_test")
    polyres = layout.layer(128, 0)
    gatpoly = layout.layer(5, 0)
    resistor.shapes(polyres).insert(db.Box(-250, -30000, 250, 30000))
    resistor.shapes(gatpoly).insert(db.Box(-250, 30000, 250, 30430))
    resistor.shapes(gatpoly).insert(db.Box(-250, -30430, 250, -30000))
    transistor = layout.create_cell("nmos_test")
    transistor.shapes(gatpoly).insert(db.Box(-65, -1000, 65, 1000))
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(db.Vector(0, 0))))
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(db.Trans.R90, db.Vector(50000, 0))))
    top.insert(db.CellInstArray(transistor.cell_index(), db.Trans(db.Vector(-5000, 0))))
    return layout


def extblock_boxes(layout, name):
    cell = layout.cell(name)
    return [shape.box for shape in cell.shapes(layout.layer(111, 0)).each()]


def test_body_and_heads_enclosed_by_018():
    layout = resistor_layout()
    assert extblock.add_extblock(layout) == 1
    assert extblock_boxes(layout, "rppd_test") == [db.Box(-430, -30610, 430, 30610)]
    assert extblock_boxes(layout, "nmos_test") == []
    assert extblock_boxes(layout, "top") == []


def test_second_pass_adds_nothing():
    layout = resistor_layout()
    extblock.add_extblock(layout)
    assert extblock.add_extblock(layout) == 0
    assert len(extblock_boxes(layout, "rppd_test")) == 1


def test_file_round_trip(tmp_path):
    path = tmp_path / "bank.gds"
    resistor_layout().write(str(path))
    extblock.main(["extblock.py", str(path)])
    written = db.Layout()
    written.read(str(path))
    top = written.cell("top")
    region = db.Region(top.begin_shapes_rec(written.layer(111, 0)))
    assert region.count() == 2
    assert region.area() == 2 * 860 * 61220


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(Exception):
        extblock.main(["extblock.py", str(tmp_path / "absent.gds")])
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    with pytest.raises(Exception):
        extblock.main(["extblock.py", str(garbled)])
    with pytest.raises(SystemExit):
        extblock.main(["extblock.py"])
