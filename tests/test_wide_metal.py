import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rules"))
RULE = ROOT / "rules" / "wide_metal.py"
loader = importlib.util.spec_from_file_location("wide_metal", RULE)
wide_metal = importlib.util.module_from_spec(loader)
loader.loader.exec_module(wide_metal)

RULES = {rule.name: rule for rule in wide_metal.RULES}
LAYERS = wide_metal.LAYERS
IND = (27, 0)

# minimum width of an ordinary neighbour line (M1.a, Mn.a, TM2.a)
NEIGHBOUR_WIDTH = {"Metal1": 0.16, "TopMetal2": 2.0}
NEIGHBOUR_WIDTH.update({f"Metal{n}": 0.2 for n in range(2, 6)})


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def sample(*shapes, name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, shape in shapes:
        cell.shapes(layout.layer(*layer)).insert(shape)
    return layout, cell


def beside(rule, width=None, gap=None, run=None, below=None):
    """A wide line of the rule's layer with a minimum-width neighbour above it, and optionally one below."""
    layer = LAYERS[rule.layer]
    width = rule.width + 0.01 if width is None else width
    gap = rule.space if gap is None else gap
    run = rule.run + 1 if run is None else run
    thin = NEIGHBOUR_WIDTH[rule.layer]
    shapes = [(layer, box(0, 0, run + 4, width)), (layer, box(2, width + gap, 2 + run, width + gap + thin))]
    if below is not None:
        shapes.append((layer, box(2, -below - thin, 2 + run, -below)))
    return shapes


def result(layout, cell, name):
    return next(found for found in wide_metal.measure(layout, cell) if found.rule.name == name)


def gaps(layout, cell, name):
    found = result(layout, cell, name)
    return found.state, [round(pair.distance() * layout.dbu, 4) for pair in found.pairs]


def check(tmp_path, capsys, layout, *names):
    path = tmp_path / "sample.gds"
    layout.write(str(path))
    code = wide_metal.main(["wide_metal.py", str(path), *names])
    return code, capsys.readouterr().out.splitlines()


# limits of every rule

@pytest.mark.parametrize("name", RULES)
def test_space_at_limit_passes(name):
    rule = RULES[name]
    layout, cell = sample(*beside(rule))
    assert gaps(layout, cell, name) == ("passed", [rule.space])


@pytest.mark.parametrize("name", RULES)
def test_space_under_limit_fails(name):
    rule = RULES[name]
    layout, cell = sample(*beside(rule, gap=rule.space - 0.01))
    assert gaps(layout, cell, name) == ("violated", [round(rule.space - 0.01, 4)])


@pytest.mark.parametrize("under", [0, 0.01], ids=["at", "under"])
@pytest.mark.parametrize("name", RULES)
def test_line_not_wider_than_limit_needs_no_wide_space(name, under):
    rule = RULES[name]
    layout, cell = sample(*beside(rule, width=rule.width - under, gap=rule.space - 0.01))
    assert gaps(layout, cell, name) == ("no wide line", [])


@pytest.mark.parametrize("name", RULES)
def test_run_at_limit_needs_no_wide_space(name):
    rule = RULES[name]
    layout, cell = sample(*beside(rule, gap=rule.space - 0.01, run=rule.run))
    assert gaps(layout, cell, name) == ("passed", [])


@pytest.mark.parametrize("name", RULES)
def test_run_past_limit_fails(name):
    rule = RULES[name]
    layout, cell = sample(*beside(rule, gap=rule.space - 0.01, run=rule.run + 0.001))
    assert gaps(layout, cell, name)[0] == "violated"


# the worse of two gaps

@pytest.mark.parametrize("above, below", [(0.23, 0.25), (0.25, 0.23)])
def test_narrower_of_two_gaps_fails(tmp_path, capsys, above, below):
    layout, _ = sample(*beside(RULES["M2.e"], gap=above, below=below))
    code, lines = check(tmp_path, capsys, layout)
    assert code == 1
    assert "wide_metal: M2.e (0.24 um beside Metal2 wider than 0.39 um over a run above 1 um) fails at 1 place, worst margin -0.010 um" in lines
    # the Euclidian check takes in the wide edge out to 0.24 um from the neighbour's corners
    place = "(1.931, 0.400; 4.069, 0.630)" if above < below else "(1.931, -0.230; 4.069, 0.000)"
    assert f"wide_metal: M2.e space 0.230 um at {place} um" in lines


@pytest.mark.parametrize("above, below", [(0.25, 0.27), (0.27, 0.25)])
def test_nearer_of_two_gaps_is_the_margin(tmp_path, capsys, above, below):
    layout, _ = sample(*beside(RULES["M2.e"], gap=above, below=below))
    code, lines = check(tmp_path, capsys, layout)
    assert code == 0
    place = "(1.590, 0.400; 4.410, 0.650)" if above < below else "(1.590, -0.250; 4.410, 0.000)"
    assert f"wide_metal: M2.e (0.24 um beside Metal2 wider than 0.39 um over a run above 1 um) passes, nearest 0.250 um at {place} um, margin 0.010 um" in lines
    assert lines[-1] == "wide_metal: no rule fails in top, worst margin 0.010 um (M2.e)"


@pytest.mark.parametrize("above, below", [(0.22, 0.23), (0.23, 0.22)])
def test_two_narrow_gaps_worst_first(tmp_path, capsys, above, below):
    layout, _ = sample(*beside(RULES["M2.e"], gap=above, below=below))
    code, lines = check(tmp_path, capsys, layout)
    assert code == 1
    spaces = [line for line in lines if line.startswith("wide_metal: M2.e space")]
    assert [line.split(" at ")[0][-8:] for line in spaces] == ["0.220 um", "0.230 um"]
    assert "wide_metal: M2.e (0.24 um beside Metal2 wider than 0.39 um over a run above 1 um) fails at 2 places, worst margin -0.020 um" in lines


@pytest.mark.parametrize("metal1, metal3, worst", [(0.25, 0.26, "0.020 um (M3.e)"), (0.24, 0.27, "0.020 um (M1.e)")])
def test_worst_of_two_rules_is_the_summary(tmp_path, capsys, metal1, metal3, worst):
    layout, _ = sample(*beside(RULES["M1.e"], gap=metal1), *beside(RULES["M3.e"], gap=metal3))
    code, lines = check(tmp_path, capsys, layout)
    assert code == 0
    assert lines[-1] == f"wide_metal: no rule fails in top, worst margin {worst}"


# what counts as a gap

def test_two_wide_lines_fail():
    # the kit's deck passes this pair, because each line's own edge shields the gap
    metal = LAYERS["Metal3"]
    layout, cell = sample((metal, box(0, 0, 5, 0.4)), (metal, box(0, 0.63, 5, 1.03)))
    assert gaps(layout, cell, "M3.e") == ("violated", [0.23])


def test_line_touching_a_wide_line_is_no_gap():
    metal = LAYERS["Metal2"]
    layout, cell = sample((metal, box(0, 0, 5, 0.4)), (metal, box(2, 0.4, 2.2, 3)), (metal, box(0, 0.2, 5, 0.6)))
    assert gaps(layout, cell, "M2.e") == ("passed", [])


@pytest.mark.parametrize("points", [
    [(0, 0), (5, 0), (5, 0.4), (0.5, 0.4), (0.5, 0.63), (5, 0.63), (5, 0.83), (0, 0.83)],
    [(0, 0), (5, 0), (5, 1.03), (0, 1.03), (0, 0.63), (4, 0.63), (4, 0.4), (0, 0.4)],
], ids=["wide and narrow arm", "two wide arms"])
def test_notch_inside_one_polygon_is_left_to_the_space_rule(points):
    polygon = db.DPolygon([db.DPoint(x, y) for x, y in points])
    layout, cell = sample((LAYERS["Metal2"], polygon))
    assert gaps(layout, cell, "M2.e") == ("passed", [])


def test_wide_top_metal_inside_inductor_is_skipped():
    shapes = beside(RULES["TM2.bR"], gap=4.99)
    layout, cell = sample(*shapes, (IND, box(-1, -1, 56, 5.5)))
    assert gaps(layout, cell, "TM2.bR") == ("no wide line", [])
    layout, cell = sample(*shapes, (IND, box(-1, 5.1, 56, 12)))
    assert gaps(layout, cell, "TM2.bR") == ("violated", [4.99])


def test_place_in_top_cell_coordinates(tmp_path, capsys):
    layout, top = sample()
    line = layout.create_cell("line")
    for layer, shape in beside(RULES["M4.e"], gap=0.23):
        line.shapes(layout.layer(*layer)).insert(shape)
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DVector(100, 50))))
    code, lines = check(tmp_path, capsys, layout)
    assert code == 1
    assert "wide_metal: M4.e space 0.230 um at (101.931, 50.400; 104.069, 50.630) um" in lines


# a cell without metal

def test_cell_without_metal_measures_nothing(tmp_path, capsys):
    layout, _ = sample((LAYERS["Metal1"], box(0, 0, 0.2, 5)), ((1, 0), box(0, 0, 10, 10)))
    code, lines = check(tmp_path, capsys, layout)
    assert code == 0
    assert lines[0] == "wide_metal: M1.e not measured, no Metal1 wider than 0.3 um in top"
    assert lines[2] == "wide_metal: M2.e not measured, no Metal2 in top"
    assert len(lines) == len(RULES) + 1
    assert lines[-1] == "wide_metal: nothing measured in top, it holds no wide metal"


# a cell named on the command line is measured when the file has two top cells (tests/test_rule_inputs.py
# holds the inputs that cannot be measured)

def test_named_top_cell_is_measured(tmp_path, capsys):
    layout, _ = sample(*beside(RULES["M1.e"], gap=0.21))
    layout.create_cell("spare")
    code, lines = check(tmp_path, capsys, layout, "top")
    assert code == 1


def test_coarse_grid(tmp_path, capsys):
    layout, _ = sample()
    layout.dbu = 0.01
    layout.top_cell().shapes(layout.layer(*LAYERS["Metal2"])).insert(box(0, 0, 5, 1))
    code, lines = check(tmp_path, capsys, layout)
    assert code == 2
    assert lines == ["wide_metal: 0.195 um is off the database grid of 0.01 um"]
