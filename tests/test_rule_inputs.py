"""Inputs that no rule script can measure. The three scripts read their command line and GDS file through
gdsfile.measured, and each must exit with 2 and say why."""
import importlib.util
import random
import sys
from pathlib import Path

import klayout.db as db
import pytest
from gds import without_structure

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rules"))
SCRIPTS = ("latchup", "wide_metal", "via_landing")


def script(name):
    loader = importlib.util.spec_from_file_location(name, ROOT / "rules" / f"{name}.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


MODULES = {name: script(name) for name in SCRIPTS}


def layout_with(*names):
    """A layout with one Metal1 square in each named cell, the first named cell holding the others."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in names]
    for cell in cells:
        cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    for cell in cells[1:]:
        cells[0].insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(5, 5))))
    return layout


def run(name, capsys, *argv):
    code = MODULES[name].main([f"{name}.py", *map(str, argv)])
    return code, capsys.readouterr().out


@pytest.mark.parametrize("name", SCRIPTS)
def test_usage(name, capsys):
    assert run(name, capsys) == (2, f"usage: {name}.py GDS [CELL]\n")
    assert run(name, capsys, "a.gds", "top", "extra") == (2, f"usage: {name}.py GDS [CELL]\n")


@pytest.mark.parametrize("name", SCRIPTS)
def test_missing_file(name, tmp_path, capsys):
    path = tmp_path / "absent.gds"
    assert run(name, capsys, path) == (2, f"{name}: cannot read {path}: No such file or directory\n")


@pytest.mark.parametrize("name", SCRIPTS)
def test_file_that_is_not_gds(name, tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    assert run(name, capsys, path) == (2, f"{name}: {path} is not a GDS file\n")


@pytest.mark.parametrize("name", SCRIPTS)
def test_truncated_file(name, tmp_path, capsys):
    whole = tmp_path / "whole.gds"
    layout_with("top").write(str(whole))
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[:120])
    code, out = run(name, capsys, path)
    assert code == 2
    assert out.startswith(f"{name}: cannot read {path}: ")


@pytest.mark.parametrize("name", SCRIPTS)
@pytest.mark.parametrize("cells", [(), ("top", "spare")], ids=["none", "two"])
def test_not_one_top_cell(name, cells, tmp_path, capsys):
    layout = db.Layout()
    for cell in cells:
        layout.create_cell(cell)
    path = tmp_path / "sample.gds"
    layout.write(str(path))
    assert run(name, capsys, path) == (2, f"{name}: {path} has {len(cells)} top cells, name one on the command line\n")


@pytest.mark.parametrize("name", SCRIPTS)
def test_named_cell_missing(name, tmp_path, capsys):
    path = tmp_path / "sample.gds"
    layout_with("top").write(str(path))
    assert run(name, capsys, path, "missing") == (2, f"{name}: {path} has no cell missing\n")


@pytest.mark.parametrize("name", SCRIPTS)
def test_reference_to_undefined_cell(name, tmp_path, capsys):
    whole = tmp_path / "whole.gds"
    layout_with("top", "child").write(str(whole))
    path = tmp_path / "ghost.gds"
    path.write_bytes(without_structure(whole.read_bytes(), "child"))
    assert run(name, capsys, path) == (2, f"{name}: {path} references cells it does not define: child\n")
