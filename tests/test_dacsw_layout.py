import klayout.db as db
import pytest

from labels import labelled_ports

from wetcap import dacsw
from wetcap.dacsw import Branch, Switch
from wetcap.layout import dacsw as drawn, rows

GRID = 0.005

# sizes of a build with the wiring taken back, and one with a lengthened rail nmos and no taper on its drivers
SIZES = {
    "design": tuple(Branch(Switch(n), Switch(p), Switch(vcm), Switch(vcm), rail_n, rail_p, vcm_n, vcm_p)
                    for n, p, vcm, rail_n, rail_p, vcm_n, vcm_p in (
                        (0.18, 0.64, 15.98, 1.085, 1.07, 2.125, 2.055),
                        (0.355, 0.88, 21.395, 1.095, 1.085, 2.605, 2.465),
                        (0.48, 1.215, 29.075, 1.355, 1.35, 3.595, 3.455),
                        (0.585, 1.505, 35.78, 1.37, 1.375, 4.18, 3.965),
                        (0.16, 0.605, 15.3, 1.08, 1.065, 2.085, 2.015),
                        (0.375, 0.925, 22.68, 1.235, 1.245, 3.02, 2.79),
                        (0.53, 1.345, 31.925, 1.365, 1.365, 3.865, 3.69),
                        (0.77, 2.05, 48.24, 1.405, 1.445, 5.32, 4.985),
                        (1.005, 2.71, 64.255, 1.43, 1.51, 6.74, 6.235))),
    "lengthened": tuple(Branch(Switch(0.15, 0.26), Switch(0.23), Switch(vcm), Switch(vcm))
                        for vcm in (6.93, 12.89, 20.37, 26.73, 8.79, 16.15, 25.6, 41.1, 56.84)),
}


@pytest.fixture(scope="module", params=sorted(SIZES))
def placed(request):
    placements = {}
    layout, top = drawn.build(SIZES[request.param], placements)
    return layout, top, placements, SIZES[request.param]


def test_every_port_is_labelled_on_metal(placed):
    layout, top, _, _ = placed
    assert sorted(labelled_ports(layout, top)) == sorted(dacsw.PORTS)


def test_every_device_is_placed_once(placed):
    _, _, placements, sizes = placed
    names = [device.name for _, members in dacsw.devices(sizes) for device in members]
    assert sorted(placements) == sorted(names)
    assert all(len(boxes) == 1 for boxes in placements.values())


def test_sides_are_mirror_images(placed):
    _, _, placements, sizes = placed
    assert drawn.unmirrored(placements, sizes) == []


@pytest.mark.parametrize("name, shift", [("XSMNN8", (0.003, 0)), ("XSMNN8", (0, 0.002)), ("XPDP4N1", (-0.003, 0)),
                                         ("XSNP0", (0, -0.002))])
def test_a_device_just_off_its_mirror_is_found(placed, name, shift):
    _, _, placements, sizes = placed
    (box,) = placements[name]
    moved = dict(placements, **{name: [box.moved(db.DVector(*shift))]})
    pair = next((p.name, n.name) for k, branch in enumerate(sizes) for p, n in drawn.pairs(k, branch)
                if name in (p.name, n.name))
    assert drawn.unmirrored(moved, sizes) == [pair]


def test_sides_swapped_are_found(placed):
    _, _, placements, sizes = placed
    swapped = dict(placements, XSNP3=placements["XSNN3"], XSNN3=placements["XSNP3"])
    assert drawn.unmirrored(swapped, sizes) == [("XSNP3", "XSNN3")]


def test_a_missing_device_is_found(placed):
    _, _, placements, sizes = placed
    assert drawn.unmirrored({name: boxes for name, boxes in placements.items() if name != "XSPP0"}, sizes) == [
        ("XSPP0", "XSPN0")]


@pytest.mark.parametrize("k", [0, 4, 8])
def test_plate_rows_mirror_drains_and_sources(placed, k):
    """Each n device of a plate row has its drain where the mirror image of its p partner has its drain."""
    _, _, _, sizes = placed
    couples = drawn.pairs(k, sizes[k])
    partner = {p.name: n.name for p, n in couples}
    nets = {first: second for p, n in couples for first, second in zip(p.nets, n.nets)}
    for row in drawn.plan(k, sizes[k])[:2]:
        parts = rows.probe(row)
        (spine,) = [part for part in parts if part.kind == "spine"]
        by_name = {part.name: part for part in parts}
        for p_name, n_name in partner.items():
            if p_name not in by_name:
                continue
            mirrored = sorted((round(spine.left + spine.right - t.x, 3), nets[t.net])
                              for t in by_name[p_name].terminals)
            assert sorted((round(t.x, 3), t.net) for t in by_name[n_name].terminals) == mirrored


def test_branch_8_is_at_the_top_and_branch_0_at_the_bottom(placed):
    _, _, placements, sizes = placed
    spans = []
    for k in range(dacsw.BRANCHES):
        boxes = [box for name, found in placements.items() for box in found
                 if name in {device.name for _, members in dacsw.devices(sizes)[3 * k:3 * k + 3] for device in members}]
        spans.append((min(box.bottom for box in boxes), max(box.top for box in boxes)))
    assert all(below[1] < above[0] for below, above in zip(spans, spans[1:]))


def test_bus_pins_continue_the_array_order(placed):
    layout, top, _, _ = placed
    names = drawn.bus_pins(layout, top)
    assert drawn.bus_order_faults(names) == []
    heights = {round(shape.text.trans.disp.y * layout.dbu, 3)
               for shape in top.shapes(layout.layer(67, 25)).each() if shape.text.string.startswith("bot_")}
    assert len(heights) == 1 and heights.pop() >= top.dbbox().top - 1.0


@pytest.mark.parametrize("names", [
    [f"bot_p{k}" for k in (0, 1, 2, 3, 4, 5, 6, 8, 7)] + [f"bot_n{k}" for k in range(8, -1, -1)],
    [f"bot_p{k}" for k in range(9)] + [f"bot_n{k}" for k in range(9)],
    [f"bot_p{k}" for k in range(9)] + [f"bot_n{k}" for k in range(8, 0, -1)],
    [],
])
def test_a_bus_out_of_order_or_missing_is_found(names):
    assert drawn.bus_order_faults(names) != []


def test_too_few_branches_fail():
    with pytest.raises(rows.LayoutError, match="8 branches given"):
        drawn.build(SIZES["design"][:8])


def test_same_gds_on_two_builds(tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    drawn.build_file(SIZES["lengthened"], first)
    drawn.build_file(SIZES["lengthened"], second)
    assert first.read_bytes() == second.read_bytes()
