import tomllib
from pathlib import Path

import pytest

from wetcap import array, bridge, cli, kit, spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "sar10.toml"
CASES = ROOT / "tests" / "cases"
EDITS = tomllib.loads((CASES / "spec_cases.toml").read_text())


def edited(tmp_path, case):
    text = SPEC.read_text()
    assert case["replace"] in text
    path = tmp_path / "sar10.toml"
    path.write_text(text.replace(case["replace"], case["with"]))
    return path


def test_product_spec_loads():
    converter = spec.load(SPEC)
    assert converter.kit == "ihp-sg13g2"
    assert converter.low_units == 15 and converter.high_units == 31
    assert array.bridge_ff(converter) == pytest.approx(converter.unit_cap_ff + converter.bridge_parasitic_ff / 15)


def test_row_follows_from_the_split(tmp_path):
    path = tmp_path / "sar10.toml"
    path.write_text(SPEC.read_text().replace("row_units = 33\n", ""))
    converter = spec.load(path)
    assert converter.row_units == 33 == spec.load(SPEC).row_units
    assert converter.cell == "cdac"


@pytest.mark.parametrize("name", ["cdac_100ff", "cdac_12um", "cdac_3p6"])
def test_array_specs_load(name):
    converter = spec.load(ROOT / "specs" / f"{name}.toml")
    assert converter.cell == name
    assert converter.row_units == 2**converter.high_bits + 1


@pytest.mark.parametrize("case", [
    {"replace": "unit_cap_ff = 27.0", "with": "unit_cap_ff = 500.0"},
    {"replace": "unit_cap_ff = 27.0", "with": "unit_cap_ff = 10.0"},
    {"replace": "low_bits = 4\nhigh_bits = 5\n# 31 high units between a flank and the bridge\nrow_units = 33",
     "with": "low_bits = 2\nhigh_bits = 7"},
    {"replace": "unit_cap_ff = 27.0\nlow_bits = 4\nhigh_bits = 5\n# 31 high units between a flank and the bridge\nrow_units = 33",
     "with": "unit_cap_ff = 204.83\nlow_bits = 2\nhigh_bits = 7"},
])
def test_ends_that_draw_load(tmp_path, case):
    converter = spec.load(edited(tmp_path, case))
    assert array.mim_area_um2(converter) <= kit.MIM_AREA_PER_CHIP_UM2


@pytest.mark.parametrize("name", ["cdac_units", "cdac_half2", "cdac_bridges"])
def test_cell_names_near_a_sub_cell_load(tmp_path, name):
    path = edited(tmp_path, {"replace": "[array]", "with": f"[array]\ncell = \"{name}\""})
    assert spec.load(path).cell == name


def test_bridge_takes_parasitic_over_fifteen(tmp_path):
    path = tmp_path / "sar10.toml"
    path.write_text(SPEC.read_text())
    bridge.write(path, 30.0)
    converter = spec.load(path)
    assert array.bridge_ff(converter) == pytest.approx(converter.unit_cap_ff + 2.0)


@pytest.mark.parametrize("name", sorted(EDITS))
def test_bad_spec_names_file_and_key(tmp_path, name):
    path = edited(tmp_path, EDITS[name])
    with pytest.raises(spec.SpecError) as error:
        spec.load(path)
    message = str(error.value)
    assert message.startswith(f"{path}: {EDITS[name]['error']}")
    assert "\n" not in message


def test_missing_file(tmp_path):
    with pytest.raises(spec.SpecError, match="no such file"):
        spec.load(tmp_path / "absent.toml")


def test_garbled_toml():
    with pytest.raises(spec.SpecError, match="not valid TOML"):
        spec.load(CASES / "spec_garbled.toml")


def test_kit_not_installed(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spec.SpecError, match="converter.kit: ihp-sg13g2 is not installed"):
        spec.load(SPEC)


@pytest.mark.parametrize("name", ["nokit", "unit_above", "row_two_longer"])
def test_build_stops_before_writing(tmp_path, capsys, name):
    path = edited(tmp_path, EDITS[name])
    out = tmp_path / "build"
    assert cli.main(["build", str(path), "--out", str(out)]) == 2
    assert not out.exists()
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and EDITS[name]["error"] in lines[0]


def test_garbled_build_writes_nothing(tmp_path):
    out = tmp_path / "build"
    assert cli.main(["build", str(CASES / "spec_garbled.toml"), "--out", str(out)]) == 2
    assert not out.exists()
