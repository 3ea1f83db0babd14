import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from wetcap import build, spec

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rules"))
RULE = ROOT / "rules" / "latchup.py"
loader = importlib.util.spec_from_file_location("latchup", RULE)
latchup = importlib.util.module_from_spec(loader)
loader.loader.exec_module(latchup)

ACTIV, GATPOLY, CONT, NSD_BLOCK, METAL1, PSD, NWELL, PWELL_BLOCK = (
    (1, 0), (5, 0), (6, 0), (7, 21), (8, 0), (14, 0), (31, 0), (46, 21))

# a corner of the N+ area diagonal to a tie at the origin, 20.010 um and 19.990 um away
BEYOND = (12.006, 16.008)
WITHIN = (11.994, 15.992)


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, box(x1, y1, x2, y2))]


def tie(x1, y1, x2, y2, contact=True):
    shapes = [(ACTIV, box(x1, y1, x2, y2)), (PSD, box(x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]
    if contact:
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        shapes += [(CONT, box(x - 0.08, y - 0.08, x + 0.08, y + 0.08)), (METAL1, box(x1, y1, x2, y2))]
    return shapes


def sample(*groups, name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for group in groups:
        for layer, shape in group:
            cell.shapes(layout.layer(*layer)).insert(shape)
    return layout, cell


def diagonal(corner, *extra):
    return sample(tie(-1, -1, 0, 0), n_plus(0.5, 0.5, *corner), *extra)


def distances(layout, cell):
    return [round(distance, 4) for distance, _ in latchup.measure(layout, cell)]


def check(tmp_path, capsys, layout, *names):
    path = tmp_path / "sample.gds"
    layout.write(str(path))
    code = latchup.main(["latchup.py", str(path), *names])
    return code, capsys.readouterr().out.splitlines()


@pytest.fixture(scope="module")
def cdac(tmp_path_factory):
    shipped = ROOT / "build" / "gds" / "cdac.gds"
    if shipped.exists():
        return shipped
    out = tmp_path_factory.mktemp("build")
    dict(build.steps(spec.load(ROOT / "specs" / "sar10.toml"), out))["layout cdac"]()
    return out / "gds" / "cdac.gds"


# limit at the farthest point

def test_farthest_point_beyond_limit_fails(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, diagonal(BEYOND)[0])
    assert code == 1
    assert lines == [
        "latchup: N+ at (12.006, 16.008) um is 20.010 um from the nearest substrate tie",
        "latchup: 1 of 1 N+ area beyond 20.00 um from a substrate tie (LU.b)",
    ]


def test_farthest_point_within_limit_passes(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, diagonal(WITHIN)[0])
    assert code == 0
    assert lines == ["latchup: 1 N+ area, farthest 19.990 um from a substrate tie"]


@pytest.mark.parametrize("gap, distance", [(40.02, 20.01), (39.98, 19.99)])
def test_farthest_point_between_two_ties(gap, distance):
    # every vertex of the strip is 1 um from a tie, and its middle is farthest
    layout, cell = sample(tie(-1, -1, 0, 2), tie(gap, -1, gap + 1, 2), n_plus(1, 0, gap - 1, 1))
    assert distances(layout, cell) == [distance]


def test_flat_line_inside_guard_ring():
    # the distance is flat along y = 3 um, midway between the long inner edges of the ring
    ring = [tie(-2, -2, 52, 0), tie(-2, 6, 52, 8), tie(-2, 0, 0, 6), tie(50, 0, 52, 6)]
    layout, cell = sample(*ring, n_plus(5, 2, 45, 4.5))
    assert distances(layout, cell) == [3.0]


def test_unsettled_area_fails_at_its_upper_bound(monkeypatch):
    monkeypatch.setattr(latchup, "REFINEMENTS", 0)
    layout, cell = sample(tie(-1, -1, 0, 2), tie(39.98, -1, 40.98, 2), n_plus(1, 0, 38.98, 1))
    assert distances(layout, cell)[0] > latchup.LIMIT


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_of_two_ties(order):
    ties = [tie(3, 0, 4, 1), tie(-10, 0, -9, 1)][::order]
    layout, cell = sample(*ties, n_plus(0, 0, 1, 1))
    assert distances(layout, cell) == [3.0]


# what counts as N+ and as a tie

@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, NSD_BLOCK, PSD], ids=["NWell", "PWell.block", "nSD.block", "pSD"])
def test_activ_that_is_not_n_plus_in_substrate(tmp_path, capsys, cover):
    layout, _ = diagonal(BEYOND, [(cover, box(0, 0, 13, 17))])
    code, lines = check(tmp_path, capsys, layout)
    assert code == 0
    assert lines == ["latchup: no N+ area outside an NWell in top"]


def test_gate_area_counts_as_n_plus():
    layout, cell = diagonal(BEYOND, [(GATPOLY, box(0, 15, 13, 17))])
    assert distances(layout, cell) == [20.01]


def test_p_plus_in_nwell_is_no_tie(tmp_path, capsys):
    layout, _ = diagonal(WITHIN, [(NWELL, box(-1.5, -1.5, 0.2, 0.2))])
    code, lines = check(tmp_path, capsys, layout)
    assert code == 1
    assert lines == [
        "latchup: N+ at (6.247, 8.246) um has no substrate tie",
        "latchup: 1 of 1 N+ area beyond 20.00 um from a substrate tie (LU.b)",
    ]


def test_p_plus_without_contact_is_a_tie():
    # the kit's ptap is Activ under pSD in the p-substrate and asks for no Cont
    layout, cell = sample(tie(-1, -1, 0, 0, contact=False), n_plus(0.5, 0.5, *WITHIN))
    assert distances(layout, cell) == [19.99]


def test_nearer_tie_in_nwell_is_skipped():
    layout, cell = sample(tie(3, 0, 4, 1), tie(-10, 0, -9, 1), n_plus(0, 0, 1, 1), [(NWELL, box(2.5, -0.5, 4.5, 1.5))])
    assert distances(layout, cell) == [10.0]


def test_place_in_top_cell_coordinates(tmp_path, capsys):
    layout, top = sample(tie(99, 49, 100, 50))
    device = layout.create_cell("device")
    device.shapes(layout.layer(*ACTIV)).insert(box(0.5, 0.5, *BEYOND))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(100, 50))))
    code, lines = check(tmp_path, capsys, layout)
    assert code == 1
    assert lines[0] == "latchup: N+ at (112.006, 66.008) um is 20.010 um from the nearest substrate tie"


# a cell named on the command line is measured when the file has two top cells (tests/test_rule_inputs.py
# holds the inputs that cannot be measured)

def test_named_top_cell_is_measured(tmp_path, capsys):
    layout, _ = diagonal(BEYOND)
    layout.create_cell("spare")
    code, lines = check(tmp_path, capsys, layout, "top")
    assert code == 1


# the split array

def test_split_array_has_no_n_plus(cdac):
    result = subprocess.run([sys.executable, str(RULE), str(cdac)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert result.stdout == "latchup: no N+ area outside an NWell in cdac\n"
