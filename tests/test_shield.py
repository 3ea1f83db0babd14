import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from wetcap import build, spec

ROOT = Path(__file__).resolve().parent.parent
RULE = ROOT / "rules" / "shield.py"
loader = importlib.util.spec_from_file_location("shield", RULE)
shield = importlib.util.module_from_spec(loader)
loader.loader.exec_module(shield)

METAL5, MIM, VMIM, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (67, 0), (36, 0), (129, 0), (125, 0), (126, 0), (133, 0), (134, 0)
SHIELD_RIGHT = 20.0
GRID = 0.005


def run(path):
    return subprocess.run([sys.executable, str(RULE), str(path)], capture_output=True, text=True)


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def sample(leads=(), tied=True, ground_label="avss", plate=True):
    """One MIM plate on net top under a TopMetal2 shield tied to a Metal5 avss pad."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cdac")

    def draw(layer, shape):
        cell.shapes(layout.layer(*layer)).insert(shape)

    if plate:
        draw(MIM, box(0, 0, 10, 10))
        draw(VMIM, box(4, 4, 6, 6))
    draw(TOPMETAL1, box(0.5, 0.5, 9.5, 9.5))
    draw((126, 25), db.DText("top", db.DTrans(db.DVector(5, 5))))
    for lead in leads:
        draw(TOPMETAL1, lead)

    draw(TOPMETAL2, box(-5, -5, SHIELD_RIGHT, 15))
    draw(METAL5, box(-4, -4, -2, 14))
    draw((67, 25), db.DText(ground_label, db.DTrans(db.DVector(-3, 0))))
    draw(TOPVIA1, box(-3.2, 11.8, -2.8, 12.2))
    draw(TOPMETAL1, box(-4, 11, -1, 14))
    if tied:
        draw(TOPVIA2, box(-3, 12, -2, 13))
    return layout


def area(layer, x1, y1, x2, y2):
    return ("top", layer, box(x1, y1, x2, y2))


@pytest.fixture(scope="module")
def cdac(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build.run(spec.load(ROOT / "specs" / "sar10.toml"), out, echo=lambda line: None, only=["layout cdac"])
    return out / "gds" / "cdac.gds"


def test_shipped_array_passes(cdac):
    result = run(cdac)
    assert result.returncode == 0, result.stdout
    assert result.stdout == ("shield: 4 top-plate nets, all shapes under the grounded shield\n"
                             "shield: no TopMetal2 wider than 30 um without a slit\n")


def test_shipped_array_without_shield_ties_fails(cdac):
    layout = db.Layout()
    layout.read(str(cdac))
    layout.clear_layer(layout.layer(*TOPVIA2))
    with pytest.raises(shield.ShieldError, match="no TopMetal2 on avss"):
        shield.uncovered(layout)


@pytest.mark.parametrize("offset, areas", [(GRID, [area("TopMetal1", SHIELD_RIGHT, 4, SHIELD_RIGHT + GRID, 6)]), (-GRID, [])])
def test_lead_at_shield_edge(offset, areas):
    plates, found = shield.uncovered(sample([box(9, 4, SHIELD_RIGHT + offset, 6)]))
    assert plates == ["top"]
    assert found == areas


@pytest.mark.parametrize("order", [1, -1])
def test_two_uncovered_areas(order):
    leads = [box(9, 4, SHIELD_RIGHT + GRID, 6), box(4, 9, 6, 16)][::order]
    _, found = shield.uncovered(sample(leads))
    assert found == [area("TopMetal1", 4, 15, 6, 16), area("TopMetal1", SHIELD_RIGHT, 4, SHIELD_RIGHT + GRID, 6)]


def test_floating_shield_fails():
    with pytest.raises(shield.ShieldError, match="no TopMetal2 on avss"):
        shield.uncovered(sample(tied=False))


def test_missing_ground_label_fails():
    with pytest.raises(shield.ShieldError, match="no avss label"):
        shield.uncovered(sample(ground_label="agnd"))


def test_missing_plate_fails():
    with pytest.raises(shield.ShieldError, match="holds a MIM plate"):
        shield.uncovered(sample(plate=False))


def test_report_of_uncovered_areas(tmp_path):
    path = tmp_path / "cdac.gds"
    sample([box(9, 4, SHIELD_RIGHT + GRID, 6), box(4, 9, 6, 16)]).write(str(path))
    result = run(path)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "shield: TopMetal1 of top outside the grounded shield at (4.000, 15.000; 6.000, 16.000) um",
        "shield: TopMetal1 of top outside the grounded shield at (20.000, 4.000; 20.005, 6.000) um",
        "shield: 2 uncovered areas",
    ]


@pytest.mark.parametrize("content", [None, b"GDS?\n"])
def test_unreadable_file_fails(tmp_path, content):
    path = tmp_path / "cdac.gds"
    if content is not None:
        path.write_bytes(content)
    result = run(path)
    assert result.returncode == 2
    assert result.stdout.startswith("shield: cannot read") and len(result.stdout.splitlines()) == 1
    assert result.stderr == ""


def test_two_top_cells_fail(tmp_path):
    layout = sample()
    layout.create_cell("spare")
    path = tmp_path / "cdac.gds"
    layout.write(str(path))
    result = run(path)
    assert (result.returncode, result.stdout) == (2, f"shield: {path} has 2 top cells, expected one\n")


def strip_sample(widths):
    """Strips of TopMetal2, 50 um long and the given widths, 10 um apart."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cdac")
    x = 0.0
    for width in widths:
        cell.shapes(layout.layer(*TOPMETAL2)).insert(box(x, 0, x + width, 50))
        x += width + 10
    return layout


@pytest.mark.parametrize("width, found", [(30.0, 0), (30.0 + GRID, 1)])
def test_unslit_width_at_limit(width, found):
    areas = shield.unslit(strip_sample([width]))
    assert len(areas) == found
    if found:
        assert areas[0] == box(0, 0, width, 50)


@pytest.mark.parametrize("order", [1, -1])
def test_two_unslit_areas(order):
    widths = [31.0, 30.0, 45.0][::order]
    areas = shield.unslit(strip_sample(widths))
    starts = [0.0, widths[0] + 10, widths[0] + widths[1] + 20]
    expected = [box(start, 0, start + width, 50) for start, width in zip(starts, widths) if width > 30.0]
    assert areas == expected


def test_unslit_without_topmetal2_fails():
    layout = sample()
    layout.clear_layer(layout.layer(*TOPMETAL2))
    with pytest.raises(shield.ShieldError, match="no TopMetal2 to measure"):
        shield.unslit(layout)


def test_report_of_unslit_area(tmp_path):
    # a shield tied and covering its plate, but 32 um wide in both directions
    layout = sample()
    layout.top_cell().shapes(layout.layer(*TOPMETAL2)).insert(box(-5, -5, 27, 27))
    path = tmp_path / "cdac.gds"
    layout.write(str(path))
    result = run(path)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "shield: TopMetal2 wider than 30 um without a slit at (-5.000, -5.000; 27.000, 27.000) um",
        "shield: 1 TopMetal2 area without a slit",
    ]
