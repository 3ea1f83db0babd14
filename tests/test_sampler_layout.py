import klayout.db as db
import pytest

from labels import labelled_ports

from wetcap import sampler
from wetcap.layout import layers, rows, sampler as drawn

GRID = 0.005
SIZES = {"design": sampler.Sizes(0.505, 18.2, 15.95, 3.55, 7.1), "wide": sampler.Sizes(1.235, 14.15, 12.0, 5.05, 10.1)}


@pytest.fixture(scope="module", params=sorted(SIZES))
def placed(request):
    placements = {}
    layout, top = drawn.build(SIZES[request.param], placements)
    return layout, top, placements, request.param


def activ(layout, instances):
    region = db.Region()
    for instance in instances:
        cell = layout.cell(instance.cell_index)
        region += db.Region(cell.begin_shapes_rec(layout.layer(*rows.ACTIV))).transformed(instance.trans)
    return region


def test_every_port_is_labelled_on_metal(placed):
    layout, top, _, _ = placed
    assert sorted(labelled_ports(layout, top)) == sorted(sampler.PORTS)


@pytest.mark.parametrize("stem", ["XMS1", "XMS2", "XCB", "XCBT", "XMYC", "XMYCT", "XMG1", "XMG1T", "XMRN", "XMRP"])
def test_sides_are_mirror_images(placed, stem):
    layout, _, placements, _ = placed
    devices = db.Box()
    for instances in placements.values():
        for instance in instances:
            devices += instance.bbox()
    middle = devices.center().x * layout.dbu
    (p,), (n,) = placements[f"{stem}p"], placements[f"{stem}n"]
    p_centre, n_centre = p.bbox().center(), n.bbox().center()
    assert abs((p_centre.x + n_centre.x) / 2 * layout.dbu - middle) <= GRID
    assert p_centre.y == n_centre.y
    assert p_centre.x < n_centre.x


def test_boosted_pmos_have_wells_of_their_own(placed):
    layout, top, placements, name = placed
    wells = db.Region(top.begin_shapes_rec(layout.layer(*rows.NWELL))).merged()
    pmos = [device for _, members in sampler.devices(SIZES[name]) for device in members
            if device.model == sampler.PMOS]
    on_avdd = activ(layout, [instance for device in pmos if device.nets[3] == "avdd"
                             for instance in placements[device.name]])
    boosted = {}
    for side in ("p", "n"):
        for tag in ("", "top"):
            members = [device for device in pmos if device.nets[3] == f"y{tag}_{side}"]
            assert len(members) == 3
            instances = [instance for device in members for instance in placements[device.name]]
            boosted[(side, tag)] = activ(layout, instances)
    for key, region in boosted.items():
        assert (region - wells).is_empty()
        own = wells.interacting(region)
        assert own.interacting(on_avdd).is_empty()
        for other, other_region in boosted.items():
            if other != key:
                assert own.interacting(other_region).is_empty()


def test_thick_oxide_only_over_the_discharge_devices(placed):
    layout, top, placements, name = placed
    oxide = db.Region(top.begin_shapes_rec(layout.layer(*layers.THICK_OXIDE))).merged()
    devices = [device for _, members in sampler.devices(SIZES[name]) for device in members
               if device.model.startswith("sg13_")]
    thick = [device for device in devices if device.model == sampler.HV_NMOS]
    assert sorted(device.name for device in thick) == ["XMG1Tn", "XMG1Tp", "XMG1n", "XMG1p"]
    assert (activ(layout, [instance for device in thick for instance in placements[device.name]]) - oxide).is_empty()
    thin = activ(layout, [instance for device in devices if device not in thick
                          for instance in placements[device.name]])
    assert (thin & oxide).is_empty()
    # the kit merges oxide regions closer than 0.86 um, so each discharge device keeps one of its own
    assert oxide.count() == len(thick)


def test_same_gds_on_two_builds(tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    drawn.build_file(SIZES["design"], first)
    drawn.build_file(SIZES["design"], second)
    assert first.read_bytes() == second.read_bytes()
