import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from wetcap import comparator, decks, spice, tables

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build"
RECORD = BUILT / "comparator" / "design.json"
EXTRACTED = BUILT / "comparator" / "extracted.spice"
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")
HAND_TOLERANCE = 0.05


@pytest.fixture(scope="module")
def record():
    needed = [RECORD, EXTRACTED, BUILT / "tables" / "tt_sg13_lv_nmos.npz"]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        pytest.fail(f"build first (make): {', '.join(missing)}")
    return json.loads(RECORD.read_text())


def wiring_by_hand(path):
    """Every wiring capacitor on vip and on vin, their mean, with the one between them counted on both."""
    total = 0.0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("c") and {"vip", "vin"} & set(words[1:3]):
            value = float(re.fullmatch(r"([0-9.eE+-]+)", words[3]).group(1))
            total += 2 * value if {"vip", "vin"} == set(words[1:3]) else value
    return total / 2


def test_every_corner_has_its_input_capacitance(record):
    assert set(record["input"]) == set(CORNERS)
    limits = tables.corner_table(ROOT / "signoff" / "sar10.limits.toml")
    for name in CORNERS:
        entry, prediction = record["input"][name], record["prediction"][name]
        assert comparator.input_f(RECORD, name) == pytest.approx(entry["input_ff"] * 1e-15, rel=1e-12)
        assert comparator.full_scale_f(RECORD, name) == pytest.approx(entry["full_scale_ff"] * 1e-15, rel=1e-12)
        assert entry["input_ff"] == pytest.approx(entry["gate_ff"] + entry["miller_ff"] + entry["wiring_ff"], rel=1e-12)
        assert entry["preamp_gain"] == pytest.approx(prediction["gain"], rel=1e-12)
        # at full scale each output moves by the tail current times the load while the input moves by half the supply
        swing = prediction["tail_ua"] / 2 * 1e-6 * prediction["load_ohm"]
        assert entry["full_scale_gain"] == pytest.approx(swing / (limits[name]["vdd"] / 2), rel=1e-9)
        # 9 um of 0.36 um input device, some 2.5 fF/um, its overlap multiplied by a gain of 3 to 5, and 4 to 6 fF of wiring
        assert 35 < entry["input_ff"] < 70
        assert 3 < entry["wiring_ff"] < 10
        assert entry["gate_ff"] < entry["full_scale_ff"] < 0.75 * entry["input_ff"]


def test_tt_against_a_hand_calculation_from_the_tables(record):
    # gate capacitance a um times the width at the table's nearest drain voltage, the overlap a um times the width
    # times the preamplifier's gain, and the wiring of vip and vin added up from the extraction
    width = record["sizes"]["input_w_um"]
    prediction = record["prediction"]["tt"]
    density = prediction["tail_ua"] / 2 * 1e-6 / width
    table = tables.load("tt", tables.MODELS[0], BUILT / "tables")
    length, vds = list(tables.LENGTHS_UM).index(comparator.PREAMP_L_UM), list(tables.VDS).index(0.6)
    currents = table.column("id_w")[vds, length]
    rising = tables.usable_density(currents)
    per_um = np.interp(density, currents[rising], table.column("cgg_w")[vds, length][rising])
    overlap = np.interp(density, currents[rising], table.column("cgdol")[vds, length][rising]) / tables.WIDTH_UM
    hand = (per_um * width + prediction["gain"] * overlap * width + wiring_by_hand(EXTRACTED)) * 1e15
    assert record["input"]["tt"]["input_ff"] == pytest.approx(hand, rel=HAND_TOLERANCE)

    # at full scale the drains move by the tail current times the load, 0.29 V, against 0.6 V at the gates
    limited = prediction["tail_ua"] / 2 * 1e-6 * prediction["load_ohm"] / 0.6
    hand = (per_um * width + limited * overlap * width + wiring_by_hand(EXTRACTED)) * 1e15
    assert record["input"]["tt"]["full_scale_ff"] == pytest.approx(hand, rel=HAND_TOLERANCE)


def test_input_devices_against_an_ac_run_of_the_schematic(record, tmp_path):
    # the gate and Miller parts against the current that a small differential input draws at 1 MHz, where the
    # preamplifier has its full gain; the schematic carries no wiring
    entry = decks.corner("tt", ROOT / "signoff" / "sar10.limits.toml")
    deck = "\n".join([
        "* input capacitance of the comparator",
        decks.header(entry),
        f".include {(BUILT / 'netlist' / 'comparator.spice').resolve()}",
        "vavdd avdd 0 {vdd}",
        "vclk clk 0 0",
        f"vip vip 0 dc {comparator.INPUT_CM_V:g} ac 0.5",
        f"vin vin 0 dc {comparator.INPUT_CM_V:g} ac -0.5",
        f"xdut {' '.join(comparator.PORTS[:5])} avdd 0 comparator",
        ".control", "set noaskquit", "set numdgt=10",
        "ac lin 1 1meg 1meg",
        "let input_ff = -imag(i(vip)) / (2 * pi * 1e6 * 0.5) * 1e15",
        "print input_ff",
        "quit", ".endc", ".end", "",
    ])
    simulated = spice.figures(spice.run(deck, tmp_path, "input"), ["input_ff"], "input")["input_ff"]
    drawn = record["input"]["tt"]
    assert drawn["gate_ff"] + drawn["miller_ff"] == pytest.approx(simulated, rel=HAND_TOLERANCE)
    # without the Miller part the devices would be well short of what they draw
    assert drawn["gate_ff"] < 0.7 * simulated


@pytest.mark.parametrize("name", ["tt", "ss_hot"])
def test_full_scale_part_against_the_charge_of_the_schematic(record, tmp_path, name):
    # the charge that the devices take as the inputs move slowly from balance to 0.9 of the supply apart, over the
    # input's swing, against the gate and full-scale Miller parts; the intrinsic charge of a pair driven that far off
    # balance is not in the tables, so the agreement is loose, but the figure near a decision is far off
    entry = decks.corner(name, ROOT / "signoff" / "sar10.limits.toml")
    side = 0.45 * entry["vdd"]
    cm = comparator.INPUT_CM_V
    deck = "\n".join([
        "* charge of the comparator's inputs at full scale",
        decks.header(entry),
        f".include {(BUILT / 'netlist' / 'comparator.spice').resolve()}",
        "vavdd avdd 0 {vdd}",
        "vclk clk 0 0",
        f"vip vip 0 pwl(0 {cm:g} 10n {cm:g} 210n {cm + side:g})",
        f"vin vin 0 pwl(0 {cm:g} 10n {cm:g} 210n {cm - side:g})",
        f"xdut {' '.join(comparator.PORTS[:5])} avdd 0 comparator",
        ".control", "set noaskquit", "set numdgt=10",
        "tran 0.1n 210n 0 0.1n",
        "let charge = integ(-i(vip))",
        "meas tran start find charge at=10n",
        "meas tran end find charge at=210n",
        f"let secant_ff = (end - start) / {side!r} * 1e15",
        "print secant_ff",
        "quit", ".endc", ".end", "",
    ])
    simulated = spice.figures(spice.run(deck, tmp_path, "charge"), ["secant_ff"], "charge")["secant_ff"]
    drawn = record["input"][name]
    assert drawn["gate_ff"] + drawn["full_scale_miller_ff"] == pytest.approx(simulated, rel=0.25)
    assert drawn["gate_ff"] + drawn["miller_ff"] > 1.3 * simulated


def test_wiring_to_the_outputs_takes_the_gain(tmp_path):
    path = tmp_path / "comparator.spice"
    path.write_text("* wiring only\n.subckt comparator vip vin pren prep avss\n"
                    "C1 vip pren 1f\nC2 vin prep 1f\nC3 vip avss 2f\nC4 vin avss 2f\nC5 vip vin 0.5f\nC6 vip prep 0.25f\n"
                    "C7 vin pren 0.25f\n.ends\n")
    # 1 fF against the input's own output, 2 fF to ground, 0.5 fF across counted twice, 0.25 fF to the other output
    assert comparator.input_wiring(path, 4.0) == pytest.approx((5 + 2 + 1 - 0.75) * 1e-15, rel=1e-12)
    assert comparator.input_wiring(path, 0.0) == pytest.approx((1 + 2 + 1 + 0.25) * 1e-15, rel=1e-12)


def test_schematic_without_wiring_fails(tmp_path):
    with pytest.raises(comparator.ComparatorError, match="no wiring capacitance"):
        comparator.input_wiring(BUILT / "netlist" / "comparator.spice", 4.0)


@pytest.fixture
def copy(record, tmp_path):
    out = tmp_path / "build"
    (out / "comparator").mkdir(parents=True)
    shutil.copyfile(RECORD, out / "comparator" / "design.json")
    shutil.copyfile(EXTRACTED, out / "comparator" / "extracted.spice")
    return out


def test_rewrite_gives_the_same_record(copy):
    comparator.write_input(copy, folder=BUILT / "tables", limits=ROOT / "signoff" / "sar10.limits.toml")
    assert (copy / "comparator" / "design.json").read_text() == RECORD.read_text()


def test_extraction_of_another_comparator_fails(copy):
    # one input device on vip drawn 0.5 um wider than sized
    path = copy / "comparator" / "extracted.spice"
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if re.match(r"^X\S+ \S+ vip \S+ \S+ sg13_lv_nmos ", line))
    lines[index] = re.sub(r" w=([0-9.]+)u", lambda found: f" w={float(found.group(1)) + 0.5:g}u", lines[index])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(comparator.ComparatorError, match="extract the comparator of this build"):
        comparator.write_input(copy, folder=BUILT / "tables", limits=ROOT / "signoff" / "sar10.limits.toml")


def test_missing_extraction_fails(copy):
    (copy / "comparator" / "extracted.spice").unlink()
    with pytest.raises(comparator.ComparatorError, match="cannot read the extracted comparator"):
        comparator.write_input(copy, folder=BUILT / "tables", limits=ROOT / "signoff" / "sar10.limits.toml")


def test_resized_comparator_drops_its_input_until_extracted(record, tmp_path):
    # the sizing step writes the record afresh, so every user fails until the extraction step has run again
    out = tmp_path / "build"
    shutil.copytree(BUILT / "tables", out / "tables", ignore=shutil.ignore_patterns("run"))
    comparator.write(out, limits=ROOT / "signoff" / "sar10.limits.toml")
    with pytest.raises(comparator.ComparatorError, match="no input capacitance"):
        comparator.input_f(out / "comparator" / "design.json", "tt")
