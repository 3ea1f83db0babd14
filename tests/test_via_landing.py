import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rules"))
loader = importlib.util.spec_from_file_location("via_landing", ROOT / "rules" / "via_landing.py")
via_landing = importlib.util.module_from_spec(loader)
loader.loader.exec_module(via_landing)

CUTS = {cut.name: cut for cut in via_landing.CUTS}
LAYERS = via_landing.LAYERS
SIDES = [(name, side) for name in CUTS for side in ("below", "above")]
# a cut of 0.42 um, the TopVia1 width, and one database unit
SIZE = 0.42
STEP = 0.001


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def sample(*shapes, name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, shape in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)
    return layout, cell


def landed(name, x=0.0, y=0.0, shift=None, by=0.0):
    """A cut of the named kind with its lower and upper layers flush with its edges, and one side moved by `by`."""
    cut = CUTS[name]
    shapes = [(name, box(x, y, x + SIZE, y + SIZE))]
    for side in ("below", "above"):
        offset = by if side == shift else 0.0
        shapes.append((getattr(cut, side)[0], box(x + offset, y, x + offset + SIZE, y + SIZE)))
    return shapes


def found(layout, cell, name):
    result = next(result for result in via_landing.measure(layout, cell) if result.cut.name == name)
    return result.count, {side: len(places) for side, places in result.off.items()}


def check(tmp_path, capsys, layout, *names):
    path = tmp_path / "sample.gds"
    layout.write(str(path))
    code = via_landing.main(["via_landing.py", str(path), *names])
    return code, capsys.readouterr().out.splitlines()


# the limit: the whole cut on its layer, an edge flush with the layer's edge passes and one unit past it fails

@pytest.mark.parametrize("name", CUTS)
def test_cut_flush_with_both_layers_passes(name):
    layout, cell = sample(*landed(name))
    cut = CUTS[name]
    assert found(layout, cell, name) == (1, {cut.below: 0, cut.above: 0})


@pytest.mark.parametrize("name, side", SIDES)
@pytest.mark.parametrize("by", [STEP, -STEP], ids=["right", "left"])
def test_cut_one_unit_off_a_layer_fails(name, side, by):
    layout, cell = sample(*landed(name, shift=side, by=by))
    cut = CUTS[name]
    assert found(layout, cell, name) == (1, {cut.below: int(side == "below"), cut.above: int(side == "above")})


@pytest.mark.parametrize("name, side", SIDES)
def test_cut_wholly_off_a_layer_fails(name, side):
    layout, cell = sample(*landed(name, shift=side, by=2 * SIZE))
    cut = CUTS[name]
    assert found(layout, cell, name) == (1, {cut.below: int(side == "below"), cut.above: int(side == "above")})


def test_cut_off_both_layers_counts_twice(tmp_path, capsys):
    layout, _ = sample(("TopVia1", box(0, 0, SIZE, SIZE)))
    code, lines = check(tmp_path, capsys, layout)
    assert code == 1
    assert "via_landing: 1 of 1 TopVia1 not wholly on Metal5" in lines
    assert "via_landing: 1 of 1 TopVia1 not wholly on TopMetal1" in lines
    assert lines[-1] == "via_landing: 2 places in top where a cut is not wholly on its layers"


def test_contact_on_either_lower_layer_passes():
    shapes = [("Cont", box(0, 0, 0.16, 0.16)), ("Activ", box(0, 0, 0.08, 0.16)), ("GatPoly", box(0.08, 0, 0.16, 0.16)),
              ("Metal1", box(0, 0, 0.16, 0.16))]
    layout, cell = sample(*shapes)
    assert found(layout, cell, "Cont") == (1, {("Activ", "GatPoly"): 0, ("Metal1",): 0})


def test_cut_across_two_touching_shapes_of_its_layer_passes():
    shapes = [("Via2", box(0, 0, 0.19, 0.19)), ("Metal2", box(-1, 0, 0.1, 0.19)), ("Metal2", box(0.1, -1, 0.19, 1)),
              ("Metal3", box(0, 0, 0.19, 0.19))]
    layout, cell = sample(*shapes)
    assert found(layout, cell, "Via2") == (1, {("Metal2",): 0, ("Metal3",): 0})


def test_cut_of_another_layer_does_not_land_it():
    # a TopVia1 on Metal4 and TopMetal1 is off Metal5
    shapes = [("TopVia1", box(0, 0, SIZE, SIZE)), ("Metal4", box(0, 0, SIZE, SIZE)), ("TopMetal1", box(0, 0, SIZE, SIZE))]
    layout, cell = sample(*shapes)
    assert found(layout, cell, "TopVia1") == (1, {("Metal5",): 1, ("TopMetal1",): 0})


# hierarchy: the cut in a child cell and its layers in the top cell

@pytest.mark.parametrize("by, off", [(0.0, 0), (STEP, 1)])
def test_cut_in_a_child_cell(by, off):
    layout, top = sample(("Metal4", box(5 + by, 5, 5 + by + SIZE, 5 + SIZE)), ("Metal5", box(5, 5, 5 + SIZE, 5 + SIZE)))
    child = layout.create_cell("child")
    child.shapes(layout.layer(*LAYERS["Via4"])).insert(box(0, 0, SIZE, SIZE))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(5, 5))))
    assert found(layout, top, "Via4") == (1, {("Metal4",): off, ("Metal5",): 0})


# places are printed from left to right whichever was drawn first

@pytest.mark.parametrize("order", [(0, 20), (20, 0)])
def test_places_in_order(tmp_path, capsys, order):
    shapes = [shape for x in order for shape in landed("Via1", x=x, shift="above", by=STEP)]
    shapes += landed("Via1", x=10)
    layout, _ = sample(*shapes)
    code, lines = check(tmp_path, capsys, layout)
    assert code == 1
    assert [line for line in lines if line.startswith("via_landing: Via1")] == [
        "via_landing: Via1 at (0.210, 0.210) um not wholly on Metal2",
        "via_landing: Via1 at (20.210, 0.210) um not wholly on Metal2",
    ]
    assert "via_landing: 2 of 3 Via1 not wholly on Metal2" in lines


def test_report_of_a_clean_cell(tmp_path, capsys):
    layout, _ = sample(*landed("TopVia1"), *landed("Vmim", x=2))
    code, lines = check(tmp_path, capsys, layout)
    assert code == 0
    assert lines == [
        "via_landing: Cont not measured, none in top",
        "via_landing: Via1 not measured, none in top",
        "via_landing: Via2 not measured, none in top",
        "via_landing: Via3 not measured, none in top",
        "via_landing: Via4 not measured, none in top",
        "via_landing: 1 TopVia1, every one wholly on Metal5 and TopMetal1",
        "via_landing: 1 Vmim, every one wholly on MIM and TopMetal1",
        "via_landing: TopVia2 not measured, none in top",
        "via_landing: every contact and via in top lies wholly on both its layers",
    ]


def test_cell_without_cuts(tmp_path, capsys):
    layout, _ = sample(("Metal1", box(0, 0, 1, 1)))
    code, lines = check(tmp_path, capsys, layout)
    assert code == 0
    assert lines[-1] == "via_landing: nothing measured in top, it holds no contact or via"


# a cell named on the command line is measured when the file has two top cells (tests/test_rule_inputs.py
# holds the inputs that cannot be measured)

def test_named_top_cell_is_measured(tmp_path, capsys):
    layout, _ = sample(("Via1", box(0, 0, 0.19, 0.19)))
    layout.create_cell("spare")
    code, lines = check(tmp_path, capsys, layout, "top")
    assert code == 1
    assert lines[-1] == "via_landing: 2 places in top where a cut is not wholly on its layers"
