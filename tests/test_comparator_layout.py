import klayout.db as db
import pytest

from wetcap import comparator
from wetcap.layout import comparator as drawn

GRID = 0.005
PAIRS = {"preamplifier input pair": (("XM1A", "XM1B"), ("XM2A", "XM2B")),
         "latch input pair": (("XL1A", "XL1B"), ("XL2A", "XL2B"))}


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    sizes = comparator.Sizes(1, 9, 9.13, 2, 25.98, 4.265, 3.525, 0.0)
    placements = {}
    layout, top = drawn.build(sizes, placements)
    return layout, top, placements


def gate_centroid(layout, instances, shift=db.Trans()):
    """Area-weighted centroid, in um, of the channel areas (GatPoly over Activ) of a group of kit-cell instances."""
    area = sx = sy = 0.0
    for instance in instances:
        cell = layout.cell(instance.cell_index)
        gates = (db.Region(cell.begin_shapes_rec(layout.layer(*drawn.GATPOLY)))
                 & db.Region(cell.begin_shapes_rec(layout.layer(*drawn.ACTIV))))
        trans = shift * instance.trans if instance is instances[0] else instance.trans
        for polygon in gates.transformed(trans).each():
            size = polygon.area()
            centre = polygon.bbox().center()
            area += size
            sx += centre.x * size
            sy += centre.y * size
    assert area > 0
    return sx / area * layout.dbu, sy / area * layout.dbu


@pytest.mark.parametrize("pair", sorted(PAIRS))
def test_halves_of_each_matched_pair_share_a_centroid(placed, pair):
    layout, _, placements = placed
    first, second = PAIRS[pair]
    one = gate_centroid(layout, [instance for name in first for instance in placements[name]])
    other = gate_centroid(layout, [instance for name in second for instance in placements[name]])
    assert abs(one[0] - other[0]) <= GRID and abs(one[1] - other[1]) <= GRID, f"{pair}: {one} against {other}"


# one of two equal fingers moved by two grid steps moves the centroid by one, which passes; three steps fail
@pytest.mark.parametrize("steps, caught", [(2, False), (3, True)])
def test_centroid_of_a_shifted_finger(placed, steps, caught):
    layout, _, placements = placed
    shift = db.Trans(int(round(steps * GRID / layout.dbu)), 0)
    one = gate_centroid(layout, placements["XM1A"] + placements["XM1B"], shift)
    other = gate_centroid(layout, placements["XM2A"] + placements["XM2B"])
    assert (abs(one[0] - other[0]) > GRID + 1e-9) == caught


def test_matched_pairs_have_dummies_at_both_ends(placed):
    layout, top, placements = placed
    for first, second in PAIRS.values():
        row = sorted(instance.bbox().left for name in first + second for instance in placements[name])
        dummies = [instance.bbox().left for name in placements if name.startswith(f"dummy {first[0]}")
                   for instance in placements[name]]
        assert len(dummies) == 2
        assert min(dummies) < row[0] and max(dummies) > row[-1]
