import dataclasses
import hashlib
import importlib.util
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from wetcap import cli, kit, spec
from wetcap.layout import cdac

ROOT = Path(__file__).resolve().parent.parent
ARRAYS = ("cdac_100ff", "cdac_12um", "cdac_3p6")
sys.path.insert(0, str(ROOT / "rules"))
PRODUCT = tomllib.loads((ROOT / "tests" / "cases" / "cdac_layout.toml").read_text())
loader = importlib.util.spec_from_file_location("shield", ROOT / "rules" / "shield.py")
shield = importlib.util.module_from_spec(loader)
loader.loader.exec_module(shield)
loader = importlib.util.spec_from_file_location("via_landing", ROOT / "rules" / "via_landing.py")
via_landing = importlib.util.module_from_spec(loader)
loader.loader.exec_module(via_landing)


def load(name, **changes):
    return dataclasses.replace(spec.load(ROOT / "specs" / f"{name}.toml"), **changes)


def fingerprint(layout):
    """Cell names, and for each layer of the flattened top cell the merged shapes and texts with their area and a
    digest of their coordinates."""
    top = layout.top_cell()
    layers = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = db.Region(top.begin_shapes_rec(index))
        texts = db.Texts(top.begin_shapes_rec(index))
        lines = sorted(str(polygon) for polygon in shapes.each_merged()) + sorted(str(text) for text in texts.each())
        if lines:
            layers[f"{info.layer}/{info.datatype}"] = {
                "shapes": len(lines),
                "area_um2": round(shapes.area() * layout.dbu**2, 6),
                "digest": hashlib.sha256("\n".join(lines).encode()).hexdigest(),
            }
    return {"cells": sorted(cell.name for cell in layout.each_cell()), "layers": layers}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("arrays")
    for name in ARRAYS:
        assert cli.main(["array", str(ROOT / "specs" / f"{name}.toml"), "--out", str(out), "--no-extract"]) == 0
    return out


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def test_product_layout_did_not_move():
    # the fingerprint was taken with the bridge of the array's own wiring, before the sampler's load was taken in
    layout, _ = cdac.build(load("sar10", bridge_parasitic_ff=18.64))
    assert fingerprint(layout) == PRODUCT


@pytest.mark.parametrize("name", ARRAYS)
def test_array_drawn_under_its_cell_name(drawn, name):
    layout = read(drawn / "gds" / f"{name}.gds")
    assert layout.top_cell().name == name
    assert sorted(cell.name for cell in layout.each_cell()) == sorted(f"{name}{part}" for part in ("", "_bridge", "_half", "_unit"))
    text = (drawn / "netlist" / f"{name}.spice").read_text()
    assert f"\n.subckt {name} top_p " in text and text.rstrip().endswith(f".ends {name}")


def test_array_command_writes_its_own_files_alone(drawn):
    written = sorted(str(path.relative_to(drawn)) for path in drawn.rglob("*") if path.is_file())
    assert written == sorted(f"{kind}/{name}.{ending}" for name in ARRAYS for kind, ending in (("gds", "gds"), ("netlist", "spice")))


def test_no_two_arrays_share_a_cell(drawn):
    layout, _ = cdac.build(spec.load(ROOT / "specs" / "sar10.toml"))
    names = [{cell.name for cell in layout.each_cell()}]
    names += [{cell.name for cell in read(drawn / "gds" / f"{name}.gds").each_cell()} for name in ARRAYS]
    assert sum(len(cells) for cells in names) == len(set().union(*names))


def test_array_extracts_under_its_cell_name(tmp_path):
    assert cli.main(["array", str(ROOT / "specs" / "cdac_3p6.toml"), "--out", str(tmp_path)]) == 0
    assert ".subckt cdac_3p6 " in (tmp_path / "extracted" / "cdac_3p6.spice").read_text().lower()


@pytest.mark.parametrize("name", ARRAYS)
def test_shield_check_passes(drawn, name, capsys):
    assert shield.main(["shield.py", str(drawn / "gds" / f"{name}.gds")]) == 0
    assert capsys.readouterr().out.splitlines() == ["shield: 4 top-plate nets, all shapes under the grounded shield",
                                                    "shield: no TopMetal2 wider than 30 um without a slit"]


@pytest.mark.parametrize("name", ARRAYS)
def test_every_via_lands_on_its_layers(drawn, name, capsys):
    assert via_landing.main(["via_landing.py", str(drawn / "gds" / f"{name}.gds")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == f"via_landing: every contact and via in {name} lies wholly on both its layers"


@pytest.mark.parametrize("unit_ff", [10.0, 27.0, 60.0, 100.0, 217.92, 500.0])
def test_lowtop_via_on_metal5_at_every_unit_size(unit_ff):
    # the lowtop via stands above the bridge for small units and beside it for large ones
    layout, _ = cdac.build(load("cdac_100ff", unit_cap_ff=unit_ff))
    results = {result.cut.name: result for result in via_landing.measure(layout, layout.top_cell())}
    assert results["TopVia1"].count == 10
    assert all(places == [] for places in results["TopVia1"].off.values())


@pytest.mark.parametrize("name, changes", [("cdac_100ff", {}), ("cdac_12um", {}), ("cdac_100ff", {"unit_cap_ff": 500.0})])
def test_shield_slit_at_large_units(name, changes):
    layout, _ = cdac.build(load(name, **changes))
    assert shield.unslit(layout) == []
    assert shield.uncovered(layout)[1] == []


def test_lanes_keep_the_shield_within_the_slit_rule():
    product = spec.load(ROOT / "specs" / "sar10.toml")
    layout = db.Layout()
    kit.load_pcells(product.kit)
    for unit_ff in range(10, 501, 10):
        side = kit.mim_side_um(unit_ff, product.grid_um)
        plate = cdac.Cmim(layout, side, side, f"unit_{unit_ff}").width
        chosen = cdac.lanes(plate)
        assert cdac.widest_band(cdac.rows(plate, chosen)) <= cdac.SLIT_FREE_WIDTH, unit_ff
        if chosen != {cdac.SLIT_GAP}:
            assert cdac.widest_band(cdac.rows(plate, {cdac.SLIT_GAP})) > cdac.SLIT_FREE_WIDTH, unit_ff
