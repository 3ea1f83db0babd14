import collections
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from wetcap import array, build, cli, files, kit, netlist, spec
from wetcap.layout import cdac
from wetcap.layout import layers as L

ROOT = Path(__file__).resolve().parent.parent
SPEC = spec.load(ROOT / "specs" / "sar10.toml")


ARRAY_STEPS = ["netlist cdac", "layout cdac"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build.run(SPEC, out, echo=lambda line: None, only=ARRAY_STEPS)
    return out


def devices(text):
    return [line.split() for line in text.splitlines() if re.match(r"C\S+ ", line)]


def test_unit_from_kit_density():
    side = kit.mim_side_um(60.0, 0.005)
    assert kit.mim_cap_ff(side, side) == pytest.approx(60.0, rel=5e-3)
    # 1.5 fF/um2 and 0.04 fF/um from the kit's typical corner, at the PCell's default of 6.99 um
    assert kit.mim_cap_ff(6.99, 6.99) == pytest.approx(1.5 * 6.99**2 + 0.04 * 4 * 6.99)


def test_netlist_counts():
    rows = devices(netlist.cdac(SPEC))
    # every site of both halves, and a bridge beyond each high row
    assert len(rows) == 2 * len(array.ROWS) * SPEC.row_units + 2
    for side in array.SIDES:
        count = collections.Counter(row[2] for row in rows if row[1] in (f"top_{side}", f"lowtop_{side}") and row[2].startswith("bot"))
        assert [count[f"bot_{side}{k}"] for k in range(9)] == [1, 2, 4, 8, 1, 2, 4, 8, 16]
        low = {row[2] for row in rows if row[1] == f"lowtop_{side}" and row[2].startswith("bot")}
        assert low == {f"bot_{side}{k}" for k in range(4)}
        # the bridge's MIM plate is on the high side, its Metal5 on the low side
        bridge = [row for row in rows if row[0] == f"C{side}bridge"]
        assert [row[1:3] for row in bridge] == [[f"top_{side}", f"lowtop_{side}"]]
        flanks = [row for row in rows if "flank" in row[0]]
        assert len(flanks) == 4 and all(row[1] == row[2] for row in flanks)
    dummies = [row for row in rows if "dummy" in row[0]]
    assert all(row[1] == row[2] == "avss" for row in dummies)


@pytest.mark.parametrize("parasitic, expected", [(30.0, 29.0), (100.0, 27.0 + 100 / 15)])
def test_bridge_grows_with_parasitic(parasitic, expected):
    wider = spec.Spec(**{**SPEC.__dict__, "bridge_parasitic_ff": parasitic})
    sizes = array.sizes(wider)
    assert array.bridge_ff(wider) == pytest.approx(expected)
    assert sizes["bridge_ff"] == pytest.approx(sizes["unit_ff"] + parasitic / 15, abs=0.1)
    assert sizes["bridge_l_um"] == sizes["unit_um"]
    line = next(row for row in devices(netlist.cdac(wider)) if row[0] == "Cpbridge")
    assert line[4:] == [f"w={sizes['bridge_w_um']:.3f}u", f"l={sizes['unit_um']:.3f}u"]


@pytest.mark.parametrize("kind", ["low", "high"])
def test_every_branch_centred(kind):
    row = array.ROWS.index(kind)
    columns = collections.defaultdict(list)
    for slot in array.slots(SPEC):
        if slot.row == row and slot.role == "unit":
            columns[slot.branch].append(slot.column)
    everything = [column for placed in columns.values() for column in placed]
    centre = sum(everything) / len(everything)
    assert centre == int(centre)
    for branch, placed in columns.items():
        assert sum(placed) / len(placed) == centre
        assert len(placed) == 2 ** (branch if branch < 4 else branch - 4)


def test_high_row_ends():
    high = array.ROWS.index("high")
    roles = [slot.role for slot in array.slots(SPEC) if slot.row == high]
    assert roles == ["flank"] + ["unit"] * SPEC.high_units + ["flank", "bridge"]


def extracted_nets(layout, top, conductors):
    connectivity = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = [connectivity.make_layer(layout.layer(*spec_layer), f"l{index}") for index, spec_layer in enumerate(conductors)]
    for index, region in enumerate(regions):
        connectivity.connect(region)
        if index:
            connectivity.connect(regions[index - 1], region)
    connectivity.extract_netlist()
    return connectivity, regions


def unequal_high_units(converter, layout, top):
    """Columns of the high units whose view of the top_p metal differs from the first one's."""
    top.flatten(True)
    stack = [L.METAL5, L.TOPVIA1, L.TOPMETAL1]
    connectivity, regions = extracted_nets(layout, top, stack)
    label = next(shape.text for shape in top.shapes(layout.layer(*L.text(L.TOPMETAL1))).each() if shape.text.string == "top_p")
    net = connectivity.probe_net(regions[2], label.trans.disp)
    high_plate = connectivity.shapes_of_net(net, regions[2], True)
    mim = db.Region(top.begin_shapes_rec(layout.layer(*L.MIM)))
    vmim = db.Region(top.begin_shapes_rec(layout.layer(*L.VMIM)))
    high_mim = mim.interacting(vmim.interacting(high_plate))

    plates = db.Region(top.begin_shapes_rec(layout.layer(*L.METAL5)))
    high = array.ROWS.index("high")
    units = [slot for slot in array.slots(converter) if slot.row == high and slot.role == "unit"]
    boxes = [polygon.bbox() for polygon in mim.each()]
    bottoms = sorted({b.bottom for b in boxes}, reverse=True)
    assert len(bottoms) == len(array.ROWS)
    row = sorted((b for b in boxes if b.bottom == bottoms[high]), key=lambda b: b.left)[:converter.row_units]
    halo = cdac.um(cdac.HALO)
    views = []
    for slot in units:
        plate = row[slot.column].enlarged(cdac.um(0.6), cdac.um(0.6))
        assert not (plates & db.Region(plate)).is_empty()
        cross = db.Region(plate.enlarged(halo, 0)) + db.Region(plate.enlarged(0, halo))
        view = [((region & cross) - db.Region(plate)).moved(-plate.left, -plate.bottom) for region in (high_plate, high_mim)]
        views.append((slot.column, view))
    first = views[0][1]
    return [column for column, view in views if any(not (a ^ b).is_empty() for a, b in zip(first, view))]


def test_every_high_unit_sees_the_same_top_plate_metal(built):
    # Magic couples a plate only to what lies in front of one of its edges, out to 8 um; every high
    # unit must find the same top_p metal there, on TopMetal1 and MIM
    layout = db.Layout()
    layout.read(str(built / "gds" / "cdac.gds"))
    assert unequal_high_units(SPEC, layout, layout.top_cell()) == []


# the smallest units, whose second neighbour would fall inside the halo, the largest, and the array sizes
@pytest.mark.parametrize("name, changes", [
    ("sar10", {"unit_cap_ff": 10.0}),
    ("sar10", {"unit_cap_ff": 22.0}),
    ("sar10", {"unit_cap_ff": 500.0}),
    ("sar10", {"unit_cap_ff": 10.0, "low_bits": 2, "high_bits": 7, "row_units": 129}),
    ("cdac_100ff", {}),
    ("cdac_12um", {}),
    ("cdac_3p6", {}),
])
def test_every_high_unit_sees_the_same_top_plate_metal_at_every_size(name, changes):
    converter = spec.Spec(**{**spec.load(ROOT / "specs" / f"{name}.toml").__dict__, **changes})
    layout, top = cdac.build(converter)
    assert unequal_high_units(converter, layout, top) == []


def test_builds_repeat(built, tmp_path):
    # a second build in a fresh interpreter, so the PCell library is loaded anew
    subprocess.run([sys.executable, "-m", "wetcap.cli", "build", str(ROOT / "specs" / "sar10.toml"), "--only",
                    ",".join(ARRAY_STEPS), "--out", str(tmp_path)], check=True, capture_output=True)
    for name in ("gds/cdac.gds", "netlist/cdac.spice"):
        assert (tmp_path / name).read_bytes() == (built / name).read_bytes()


def test_layout_matches_netlist_counts(built):
    layout = db.Layout()
    layout.read(str(built / "gds" / "cdac.gds"))
    top = layout.top_cell()
    assert top.name == "cdac"
    mim = db.Region(top.begin_shapes_rec(layout.layer(*L.MIM)))
    assert mim.count() == len(devices(netlist.cdac(SPEC)))


def test_every_port_labelled_in_top_cell(built):
    layout = db.Layout()
    layout.read(str(built / "gds" / "cdac.gds"))
    top = layout.top_cell()
    metals = [L.METAL3, L.METAL4, L.METAL5, L.TOPMETAL1, L.TOPMETAL2]
    labels = {}
    for metal in metals:
        pins = db.Region(top.shapes(layout.layer(*L.pin(metal))))
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*metal)))
        for shape in top.shapes(layout.layer(*L.text(metal))).each():
            point = shape.text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not (spot & pins).is_empty() and not (spot & drawn).is_empty(), shape.text.string
            labels[shape.text.string] = metal
    assert sorted(labels) == sorted(array.ports(SPEC))


def test_shield_covers_top_plate_mim(built):
    layout = db.Layout()
    layout.read(str(built / "gds" / "cdac.gds"))
    top = layout.top_cell()
    shield = db.Region(top.begin_shapes_rec(layout.layer(*L.TOPMETAL2)))
    mim = db.Region(top.begin_shapes_rec(layout.layer(*L.MIM)))
    assert (mim - shield).is_empty()


def test_failed_write_leaves_nothing(tmp_path):
    target = tmp_path / "gds" / "cdac.gds"

    def broken(path):
        Path(path).write_bytes(b"half")
        raise RuntimeError("stopped")

    with pytest.raises(RuntimeError):
        files.replace(target, broken)
    assert list(target.parent.iterdir()) == []


def test_build_command_prints_each_step(tmp_path, capsys, monkeypatch):
    # every step of the build, each replaced by a step that only records its name, so the printing is tested without
    # the sweeps and the sizing
    names = [name for name, _ in build.steps(SPEC, tmp_path)]
    assert names == ["netlist cdac", "layout cdac", "gm/ID tables", "comparator", "layout comparator",
                     "extract comparator", "comparator wiring", "comparator input", "extract cdac", "dacsw",
                     "layout dacsw", "sampler", "layout sampler", "selfclk", "layout selfclk", "extract selfclk",
                     "selfclk wiring", "sarlogic", "sar10"]
    ran = []
    monkeypatch.setattr(build, "steps", lambda spec, out, workers: [(name, lambda name=name: ran.append(name))
                                                                    for name in names])
    assert cli.main(["build", str(ROOT / "specs" / "sar10.toml"), "--out", str(tmp_path)]) == 0
    assert ran == names
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split()[0] == "spec"
    assert [line.rsplit(None, 2)[0] for line in lines[1:]] == names + ["build"]
    assert all(line.rstrip().endswith(" s") for line in lines[1:])


# the comparator is sized again from each extraction, drawn and extracted again until its sizes stay, at most three
# times
@pytest.mark.parametrize("sequence, drawn", [
    ([("a", "a")], []),
    ([("a", "b"), ("b", "b")], ["b"]),
    ([("a", "b"), ("b", "c"), ("c", "d")], ["b", "c", "d"]),
])
def test_comparator_wiring_step_draws_again_until_the_sizes_stay(monkeypatch, tmp_path, sequence, drawn):
    from wetcap import comparator
    from wetcap.layout import comparator as comparator_layout

    passes, drawings, record = iter(sequence), [], {"sizes": sequence[0][0]}

    def write(out, layout=None, **ignored):
        before, after = next(passes)
        assert record["sizes"] == before
        record["sizes"] = after
        return after, {}

    monkeypatch.setattr(comparator, "read", lambda path: (record["sizes"], {}))
    monkeypatch.setattr(comparator, "write", write)
    monkeypatch.setattr(comparator_layout, "build_file", lambda sizes, path: drawings.append(sizes))
    monkeypatch.setattr(build, "extract", lambda *arguments, **keywords: None)
    dict(build.steps(SPEC, tmp_path))["comparator wiring"]()
    assert drawings == drawn


CONDUCTORS = [L.METAL3, L.VIA3, L.METAL4, L.VIA4, L.METAL5, L.TOPVIA1, L.TOPMETAL1, L.TOPVIA2, L.TOPMETAL2]


def port_nets(layout, top):
    top.flatten(True)
    connectivity, regions = extracted_nets(layout, top, CONDUCTORS)
    nets = {}
    for spec_layer, region in zip(CONDUCTORS, regions):
        for shape in top.shapes(layout.layer(*L.text(spec_layer))).each():
            net = connectivity.probe_net(region, shape.text.trans.disp)
            assert net is not None, shape.text.string
            nets[shape.text.string] = net.cluster_id
    return nets


@pytest.mark.parametrize("parasitic", [0.0, 31.6, cdac.BRIDGE_PARASITIC_MAX_FF])
def test_no_bridge_shorts_a_port(parasitic):
    # a bridge larger than the unit once shorted top_p to top_n and avss
    wider = spec.Spec(**{**SPEC.__dict__, "bridge_parasitic_ff": parasitic})
    layout, top = cdac.build(wider)
    nets = port_nets(layout, top)
    assert sorted(nets) == sorted(array.ports(SPEC))
    assert len(set(nets.values())) == len(nets)
