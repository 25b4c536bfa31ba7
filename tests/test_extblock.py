import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

spec = importlib.util.spec_from_file_location("extblock", Path(__file__).parents[1] / "layout" / "extblock.py")
extblock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extblock)


def write_gds(path, with_implant=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    resistor = layout.create_cell("rppd_test")
    resistor.shapes(layout.layer(128, 0)).insert(db.Box(-500, -8000, 500, 8000))
    if with_implant:
        resistor.shapes(layout.layer(14, 0)).insert(db.Box(-680, -8860, 680, 8860))
    transistor = layout.create_cell("nmos_test")
    transistor.shapes(layout.layer(14, 0)).insert(db.Box(0, 0, 1000, 1000))
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(transistor.cell_index(), db.Trans(5000, 0)))
    layout.write(str(path))


def blocks(path):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(111, 0)
    if index is None:
        return {}
    return {cell.name: db.Region(cell.shapes(index)).bbox() for cell in layout.each_cell()
            if not cell.shapes(index).is_empty()}


def test_block_takes_the_outline_of_the_implant(tmp_path):
    path = tmp_path / "cell.gds"
    write_gds(path)
    assert extblock.add_ext_block(str(path)) == 1
    assert blocks(path) == {"rppd_test": db.Box(-680, -8860, 680, 8860)}


def test_resistor_without_implant_fails(tmp_path):
    path = tmp_path / "cell.gds"
    write_gds(path, with_implant=False)
    with pytest.raises(SystemExit):
        extblock.add_ext_block(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        extblock.add_ext_block(str(tmp_path / "none.gds"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(RuntimeError):
        extblock.add_ext_block(str(path))
