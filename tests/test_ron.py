from pathlib import Path

import pytest

from wetcap import ron, spice, tables

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"

POINT = """* one switch nearly at vds = 0 and one held off at ss_hot
.lib {models}/cornerMOSlv.lib mos_ss
.temp 125
vs s 0 0.9
vg g 0 1.9
vd d 0 0.91
x1 d g s 0 sg13_lv_nmos w=0.45u l=0.18u ng=1
vlift lift 0 0.15
vdrain drain 0 0.65
x2 drain 0 lift 0 sg13_lv_nmos w=0.45u l=0.13u ng=1
.control
op
let on_ohm = 0.01 / (-i(vd))
let off_current = -i(vdrain)
print on_ohm off_current
.endc
.end
"""


@pytest.fixture(scope="module")
def table():
    path = TABLES / "ss_hot_sg13_lv_nmos_ron.npz"
    if not path.is_file():
        pytest.fail(f"build first (make): {path}")
    return ron.load("ss_hot", "sg13_lv_nmos", TABLES)


def test_a_point_against_a_direct_operating_point(table, tmp_path):
    from wetcap.kit import model_dir
    output = spice.run(POINT.format(models=model_dir()), tmp_path, "point")
    found = spice.figures(output, ("on_ohm", "off_current"), "point")
    # a width between the swept ones and a swept length, off the swept source lifts
    assert table.ohm(0.45, 1.0, 0.9, 0.18) == pytest.approx(found["on_ohm"], rel=0.03)
    assert table.leakage_a(0.45, 0.5, 0.13, lift=0.15) == pytest.approx(found["off_current"], rel=0.15)


def test_narrow_devices_are_more_resistive_per_width(table):
    assert table.ohm(0.3, 1.1, 0.0, 0.13) * 0.3 > 1.1 * table.ohm(5.0, 1.1, 0.0, 0.13) * 5.0


def test_wide_devices_scale_with_width(table):
    assert table.ohm(10.0, 1.1, 0.0, 0.13) == pytest.approx(table.ohm(5.0, 1.1, 0.0, 0.13) / 2)


def test_lifted_source_leaks_less(table):
    assert table.leakage_a(1.0, 0.6, 0.13, lift=0.2) < table.leakage_a(1.0, 0.6, 0.13, lift=0.0) / 5


@pytest.mark.parametrize("call", [
    lambda table: table.ohm(0.1, 1.0, 0.0, 0.13),
    lambda table: table.ohm(1.0, 1.0, 0.0, 0.6),
    lambda table: table.ohm(1.0, 1.0, 1.5, 0.13),
    lambda table: table.ohm(1.0, 1.4, 0.0, 0.13),
    lambda table: table.leakage_a(1.0, 0.6, 0.13, lift=0.4),
    lambda table: table.ohm(0.0, 1.0, 0.0, 0.13),
], ids=["narrow", "long", "lifted", "gate", "leak lift", "zero width"])
def test_outside_the_sweep_fails(table, call):
    with pytest.raises(tables.TablesError):
        call(table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TablesError, match="cannot read"):
        ron.load("tt", "sg13_lv_nmos", tmp_path)


def test_damaged_table_fails(tmp_path):
    (tmp_path / "tt_sg13_lv_nmos_ron.npz").write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(tables.TablesError):
        ron.load("tt", "sg13_lv_nmos", tmp_path)
