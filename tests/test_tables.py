import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wetcap import tables
from wetcap.kit import kit_root, model_dir

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "sar10.limits.toml"
VALUE = re.compile(r"^@\S+\[(\w+)\] = (\S+)$")


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    tables.sweep(corners=["tt"], out=folder, limits=LIMITS)
    return folder


def operating_point(folder, model, vgs, vds, length_um, vdd=1.2):
    """ids, gm and total gate capacitance of one device from its own ngspice op run at tt."""
    models = model_dir()
    if model.endswith("nmos"):
        circuit = [f"xm1 d g 0 0 {model} w={tables.WIDTH_UM}u l={length_um}u ng=1", f"vg g 0 {vgs}", f"vd d 0 {vds}"]
    else:
        circuit = [f"xm1 d g s s {model} w={tables.WIDTH_UM}u l={length_um}u ng=1", f"vs s 0 {vdd}",
                   f"vg g 0 {vdd - vgs}", f"vd d 0 {vdd - vds}"]
    device = f"@n.xm1.n{model}"
    lines = [
        "* one operating point against the gm/id table",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".temp 27",
        *circuit,
        ".control",
        "option numdgt=12",
        "op",
        *(f"print {device}[{quantity}]" for quantity in ("ids", "gm", "cgg", "cgsol", "cgdol")),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    folder.mkdir()
    shutil.copyfile(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "op.sp").write_text("\n".join(lines))
    environment = {**os.environ, "PDK_ROOT": str(kit_root().parent), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=60,
                         env=environment)
    assert run.returncode == 0, run.stdout + run.stderr

    values = {}
    for line in run.stdout.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match.group(1)] = abs(float(match.group(2)))
    assert len(values) == 5, run.stdout
    return values["ids"], values["gm"], values["cgg"] + values["cgsol"] + values["cgdol"]


# one table point against a direct operating point

@pytest.mark.parametrize("model", tables.MODELS)
def test_table_point_matches_an_operating_point(swept, tmp_path, model):
    table = tables.load("tt", model, swept)
    point = dict(gm_id=15, l=0.5, vds=0.3)
    vgs = table.at("vgs", **point)
    ids, gm, cgg = operating_point(tmp_path / "op", model, vgs, 0.3, 0.5)

    assert table.at("id_w", **point) * tables.WIDTH_UM == pytest.approx(ids, rel=0.02)
    assert table.at("gm", **point) == pytest.approx(gm, rel=0.02)
    assert gm / ids == pytest.approx(15, rel=0.02)
    assert table.at("cgg_w", **point) * tables.WIDTH_UM == pytest.approx(cgg, rel=0.02)


def test_table_keeps_its_corner(swept):
    table = tables.load("tt", "sg13_lv_pmos", swept)
    assert table.meta["corner"] == "tt"
    assert table.meta["vdd"] == 1.2
    assert (table.meta["res"], table.meta["cap"]) == ("typ", "typ")
    assert table.vgs_axis[-1] == pytest.approx(1.2)


# lookups

def test_lookup_outside_the_sweep_raises(swept):
    table = tables.load("tt", "sg13_lv_nmos", swept)
    with pytest.raises(tables.TablesError, match="gm/id = 40"):
        table.at("ft", 40, 0.5, 0.3)
    with pytest.raises(tables.TablesError, match="l = 3 um"):
        table.at("ft", 15, 3.0, 0.3)
    with pytest.raises(tables.TablesError, match="vds = 0.1 V"):
        table.at("ft", 15, 0.5, 0.1)
    with pytest.raises(tables.TablesError, match="id/w = 1"):
        table.by_density("ft", 1.0, 0.5, 0.3)
    with pytest.raises(tables.TablesError, match="no column"):
        table.at("fmax", 15, 0.5, 0.3)


@pytest.mark.parametrize("l, vds, tolerance", [(0.5, 0.3, 1e-9), (0.6, 0.4, 0.02)])
def test_density_and_gm_id_lookups_agree(swept, l, vds, tolerance):
    table = tables.load("tt", "sg13_lv_nmos", swept)
    for gm_id in (8, 15, 22):
        density = table.at("id_w", gm_id, l, vds)
        assert table.by_density("gm_id", density, l, vds) == pytest.approx(gm_id, rel=tolerance)
        assert table.by_density("ft", density, l, vds) == pytest.approx(table.at("ft", gm_id, l, vds), rel=tolerance)


# loud failures

def test_unknown_kit_fails(tmp_path):
    with pytest.raises(tables.TablesError, match="nokit"):
        tables.sweep(corners=["tt"], out=tmp_path, kit="nokit", limits=LIMITS)


def test_missing_model_file_fails(tmp_path):
    models = tmp_path / "models"
    shutil.copytree(model_dir(), models)
    (models / "cornerMOSlv.lib").unlink()
    with pytest.raises(tables.TablesError, match="cornerMOSlv.lib"):
        tables.sweep(corners=["tt"], out=tmp_path / "tables", limits=LIMITS, models=models)


@pytest.mark.parametrize("old, new, message", [
    ("sg13_lv_nmos w=", "sg13_lv_nmox w=", "ngspice failed"),
    ("dc vg 0 1.2000", "dc vg 0 0.6000", "121 gate voltages, expected 241"),
])
def test_failed_ngspice_run_fails_the_sweep(tmp_path, monkeypatch, old, new, message):
    original = tables.deck
    monkeypatch.setattr(tables, "deck",
                        lambda corner, models, drawn=False: original(corner, models, drawn).replace(old, new, 1))
    with pytest.raises(tables.TablesError, match=f"corner tt: .*{message}"):
        tables.sweep(corners=["tt", "ss_cold"], out=tmp_path, limits=LIMITS)
    assert not list(tmp_path.glob("*.npz"))
    assert not list(tmp_path.glob(".*.npz*"))


# the drawn form that an extraction simulates

def test_drawn_deck_sets_the_layout_form_on_every_device():
    corner = tables.read_corners(LIMITS)[0]
    plain, drawn = tables.deck(corner, model_dir()), tables.deck(corner, model_dir(), drawn=True)
    devices = [line for line in drawn.splitlines() if line.startswith("x")]
    assert devices and all(line.endswith(" pre_layout=0") for line in devices)
    assert "pre_layout" not in plain


def test_drawn_tables_keep_the_current_and_lose_overlap(swept):
    tables.sweep(corners=["tt"], out=swept, limits=LIMITS, drawn=True)
    for model in tables.MODELS:
        plain, drawn = tables.load("tt", model, swept), tables.load("tt", model, swept, drawn=True)
        assert drawn.column("id_w") == pytest.approx(plain.column("id_w"), rel=1e-6)
        # the kit shortens the overlap by 9 nm a side on the drawn form (lov in its parameters)
        ratio = drawn.column("cgdol") / plain.column("cgdol")
        assert 0.55 < float(ratio.mean()) < 0.85
    with pytest.raises(tables.TablesError):
        tables.load("tt", tables.MODELS[0], swept / "none", drawn=True)
