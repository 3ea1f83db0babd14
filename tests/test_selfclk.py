import json
import math
import shutil
from pathlib import Path

import pytest

from wetcap import decks, kit, selfclk, spice, tables

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "sar10.limits.toml"
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
# fixed sizes for the tests that do not need the sizing, close to what it gives
SIZES = selfclk.Sizes(21.0, 9.5)


def tables_present(folder, names):
    needed = [folder / f"{name}_{model}{kind}.npz"
              for name in names for model in tables.MODELS for kind in ("", "_ron")]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        pytest.fail(f"build the tables first (wetcap tables): {', '.join(missing)}")


def corner(name, folder=BUILT):
    return selfclk.Corner(selfclk.corner_table(LIMITS)[name], folder)


@pytest.fixture(scope="module")
def design():
    record = ROOT / "build" / "selfclk" / "design.json"
    if not record.is_file():
        pytest.fail(f"build first (make): no {record}")
    return selfclk.read(record)


# finding R1, each crossing from its own tables

def test_each_corner_is_predicted_from_its_own_tables(tmp_path):
    tables_present(BUILT, ("tt", "ss_cold", "ff_hot"))
    for path in BUILT.glob("*.npz"):
        shutil.copy(path, tmp_path / path.name)

    # every pmos a tenth weaker at the two crossings only. The beta multiplier answers with more current, as
    # 1 / (mu Cox (W/L) R^2) says.
    for name in ("ss_cold", "ff_hot"):
        path = tmp_path / f"{name}_{tables.MODELS[1]}.npz"
        arrays = tables.arrays_in(path)
        arrays["id_w"] = arrays["id_w"] * 0.9
        tables.save(path, arrays)

    for name in ("ss_cold", "ff_hot"):
        own = selfclk.predict(SIZES, corner(name))
        weakened = selfclk.predict(SIZES, corner(name, tmp_path))
        assert weakened["bias_ua"] > 1.03 * own["bias_ua"]
        assert abs(weakened["period_ns"] / own["period_ns"] - 1) > 0.01
    assert selfclk.predict(SIZES, corner("tt", tmp_path)) == selfclk.predict(SIZES, corner("tt"))


def test_crossings_differ_from_tt():
    tables_present(BUILT, ("tt", "ss_cold", "ff_hot"))
    typical = selfclk.predict(SIZES, corner("tt"))
    slow = selfclk.predict(SIZES, corner("ss_cold"))
    fast = selfclk.predict(SIZES, corner("ff_hot"))
    # the beta multiplier carries least when cold and slow and most when hot and fast
    assert slow["bias_ua"] < typical["bias_ua"] < fast["bias_ua"]
    assert slow["period_ns"] > typical["period_ns"] > fast["period_ns"]


# a hand calculation of the period from a DC operating point

def test_period_agrees_with_a_hand_calculation_at_tt(tmp_path):
    tables_present(BUILT, ("tt",))
    entry = selfclk.corner_table(LIMITS)["tt"]
    probes = {"th": "v(xdut.th)", "tl": "v(xdut.tl)", "charge": "@n.xdut.xmca.nsg13_lv_pmos[ids]",
              "discharge": "@n.xdut.xmda.nsg13_lv_nmos[ids]", "tail": "@n.xdut.xmta.nsg13_lv_pmos[ids]"}
    lines = ["* selfclk operating point with en low", decks.header(entry), selfclk.netlist(SIZES),
             "xdut en clk vdd 0 selfclk", f"vdd vdd 0 {entry['vdd']:g}", "ven en 0 0",
             ".control", "set noaskquit", "op"]
    lines += [f"let {name} = abs({probe})\nprint {name}" for name, probe in probes.items()]
    lines += ["quit", ".endc", ".end", ""]
    found = spice.figures(spice.run("\n".join(lines), tmp_path, "op"), list(probes), "op")

    # the timing capacitor, and about 15 fF on vc from the input gate, the switches and the mirror drain
    capacitance = kit.mim_cap_ff(SIZES.cap_um, SIZES.cap_um) * 1e-15 + 15e-15
    hysteresis = found["th"] - found["tl"]
    charge = selfclk.CHARGE_UNITS * found["charge"]
    discharge = selfclk.DISCHARGE_UNITS * found["discharge"]
    ramps = capacitance * hysteresis * (1 / charge + 1 / discharge)

    # at each crossing the pair drives its output from the rail to the second stage's threshold, about 0.4 V on
    # 4.5 fF, with gm = 14 I at half the tail current, while vc moves at the ramp's slope, and two gates follow at
    # about 60 ps each. At the low threshold the second stage's 10 uA must also lift xb through 0.6 V of its 7 fF,
    # while at the high one its input device pulls xb down at once.
    tail = selfclk.TAIL_UNITS * found["tail"]
    slope = charge / capacitance
    pair = math.sqrt(2 * 4.5e-15 * 0.4 / (14 * tail / 2 * slope))
    high = pair + 2 * 60e-12
    low = pair + 7e-15 * 0.6 / 10e-6 + 2 * 60e-12
    # the current runs on through each delay, and the return ramp takes as long again
    hand = ramps + 2 * (high + low)
    model = selfclk.predict(SIZES, corner("tt"))["period_ns"] * 1e-9
    assert model == pytest.approx(hand, rel=0.1)


# netlist

def test_netlist_holds_only_kit_devices():
    text = selfclk.netlist(SIZES)
    assert text.startswith("* selfclk:")
    assert text.splitlines()[1].startswith("* written by wetcap from the gm/ID")
    body = text.split(".subckt selfclk en clk dvdd dvss", 1)[1].split(".ends selfclk", 1)[0].splitlines()[1:]
    instances = [line.split() for line in body if line and not line.startswith("*")]
    assert instances
    for fields in instances:
        assert fields[0][0] == "X", f"{fields[0]} is not a subcircuit of the kit"
        assert len([field for field in fields[1:] if field in KIT_DEVICES]) == 1, " ".join(fields)
        assert not any(field.lower().startswith("m=") for field in fields)
        for field in fields:
            if field.startswith(("w=", "l=")):
                um = float(field[2:-1])
                assert um >= 0.13 and abs(um / 0.005 - round(um / 0.005)) < 1e-6, field
            if field.startswith("w=") and fields[-4] in ("sg13_lv_nmos", "sg13_lv_pmos"):
                assert float(field[2:-1]) >= 0.15, field


# wiring of the row layout

# wiring of the first row layout, drawn with every net next to its neighbours, on the clock's switching nodes
ROW_WIRING_F = {"vc": 26.7e-15, "tail": 15.1e-15, "m": 13.5e-15, "x": 11.6e-15, "xb": 25.4e-15, "xa": 35.4e-15,
                "d": 47.2e-15, "chg": 43.3e-15, "enb": 45.7e-15, "ck": 33.4e-15, "clk": 15.4e-15, "cp": 17.4e-15,
                "dn": 10.6e-15}


def test_wiring_slows_the_clock_where_it_is_added():
    tables_present(BUILT, ("tt",))
    tt = corner("tt")
    bare = selfclk.predict(SIZES, tt)
    assert selfclk.predict(SIZES, tt, wiring=selfclk.NO_WIRING) == bare
    stage = selfclk.predict(SIZES, tt, wiring={"xb": ROW_WIRING_F["xb"]})
    full = selfclk.predict(SIZES, tt, wiring=ROW_WIRING_F)
    assert bare["period_ns"] < stage["period_ns"] < full["period_ns"]
    # the pumped current moves the thresholds, and with them the junctions, by a few parts in a million
    assert stage["timing_ff"] == pytest.approx(bare["timing_ff"], rel=1e-4)
    assert full["timing_ff"] * 1e-15 == pytest.approx(bare["timing_ff"] * 1e-15 + ROW_WIRING_F["vc"]
                                                      + ROW_WIRING_F["cp"], rel=1e-3)


def test_first_row_layout_leaves_the_slow_period_out_of_reach():
    tables_present(BUILT, ("ss_cold",))
    slow = corner(selfclk.SLOW_CORNER)
    with pytest.raises(selfclk.SelfclkError, match="gives"):
        selfclk.cap_for(SIZES.resistor_um, slow, selfclk.DESIGN_PERIOD_NS * 1e-9, wiring=ROW_WIRING_F)
    smallest = selfclk.cap_for(SIZES.resistor_um, slow, selfclk.DESIGN_PERIOD_NS * 1e-9, wiring=ROW_WIRING_F,
                               closest=True)
    assert selfclk.predict(selfclk.Sizes(SIZES.resistor_um, smallest), slow, wiring=ROW_WIRING_F)["period_ns"] \
        > selfclk.DESIGN_PERIOD_NS


def test_select_charge_narrows_the_hysteresis_by_its_current():
    tables_present(BUILT, ("tt",))
    tt = corner("tt")
    state = selfclk.bias(SIZES, tt, 1.2)
    plain = selfclk.thresholds(SIZES, tt, 1.2, state)
    pumped = selfclk.thresholds(SIZES, tt, 1.2, state, pumped=0.5e-6)
    unit = tt.resistor(SIZES.resistor_um)
    # the hold tap rises with tl, so the sink and the margin's drop move a little as well
    assert pumped.high == pytest.approx(plain.high, abs=5e-3)
    assert (plain.high - plain.low) - (pumped.high - pumped.low) == pytest.approx(
        0.5e-6 * unit * selfclk.HYSTERESIS_UNITS, rel=0.1)
    # vr's wiring adds to the charge carried between the taps
    bare = selfclk.predict(SIZES, tt)
    wired = selfclk.predict(SIZES, tt, wiring={"vr": 20e-15})
    assert wired["pumped_ua"] > bare["pumped_ua"] > 0
    assert wired["dv_mv"] < bare["dv_mv"]


def test_an_overshoot_stops_at_the_rail():
    tables_present(BUILT, ("ss_cold",))
    slow = corner(selfclk.SLOW_CORNER)
    found = selfclk.predict(selfclk.Sizes(SIZES.resistor_um, 4.5), slow, wiring=ROW_WIRING_F)
    assert 0 < found["valley_v"] < found["low_v"]
    assert found["peak_v"] < slow.vdd


def test_layout_wiring_reads_every_modelled_node(tmp_path):
    nets = selfclk.WIRED_NETS
    lines = [".subckt selfclk en clk dvdd dvss"] + [f"Cw{index} {net} dvss {index + 1}e-15"
                                                   for index, net in enumerate(nets)] + [".ends"]
    path = tmp_path / "selfclk.spice"
    path.write_text("\n".join(lines) + "\n")
    found = selfclk.layout_wiring(path)
    assert found["vc"] == pytest.approx(1e-15) and found[nets[-1]] == pytest.approx(len(nets) * 1e-15)
    path.write_text("\n".join(line for line in lines if " vr " not in line) + "\n")
    with pytest.raises(selfclk.SelfclkError, match="vr"):
        selfclk.layout_wiring(path)
    with pytest.raises(selfclk.SelfclkError):
        selfclk.layout_wiring(tmp_path / "missing.spice")


# sizing and files

def test_sizing_meets_the_slow_period_and_the_fast_phase(design):
    sizes, prediction = design
    found = selfclk.checks(prediction)
    assert found["slow_period_ns"] <= selfclk.PERIOD_NS
    assert found["fast_period_ns"] >= selfclk.PHASE_MIN_NS
    assert found["fchange_ok"]
    for name, figures in prediction.items():
        assert set(figures) == {"1.14", "1.2", "1.26", "fchange_pct"}, name


@pytest.mark.xfail(strict=True, reason="the clock draws 141 uA at tt against its 100 uA target since its comparator and "
                                       "logic were doubled to drive the layout's wiring")
def test_clock_current_meets_its_target(design):
    _, prediction = design
    assert selfclk.checks(prediction)["supply_ok"]


def test_written_design_reads_back(design, tmp_path):
    sizes, prediction = design
    selfclk.save(tmp_path, sizes, prediction)
    assert (tmp_path / "netlist" / "selfclk.spice").read_text() == selfclk.netlist(sizes)
    again, record = selfclk.read(tmp_path / "selfclk" / "design.json")
    assert again == sizes
    assert record["ss_cold"]["1.14"]["period_ns"] == pytest.approx(prediction["ss_cold"]["1.14"]["period_ns"])


def test_missing_tables_fail(tmp_path):
    with pytest.raises(selfclk.SelfclkError, match="wetcap tables"):
        selfclk.design(tmp_path / "none", LIMITS)
    # the wiring loop's passes, which size alone and then predict the last sizes
    with pytest.raises(selfclk.SelfclkError, match="wetcap tables"):
        selfclk.write_sizes(tmp_path, folder=tmp_path / "none", limits=LIMITS)
    with pytest.raises(selfclk.SelfclkError, match="wetcap tables"):
        selfclk.write_prediction(tmp_path, selfclk.Sizes(21.14, 4.5), folder=tmp_path / "none", limits=LIMITS)
    assert not (tmp_path / "selfclk" / "design.json").exists()


def test_garbled_design_file_fails(tmp_path):
    path = tmp_path / "design.json"
    path.write_text(json.dumps({"sizes": {"resistor_um": 20.0}, "prediction": {}}))
    with pytest.raises(selfclk.SelfclkError, match="cannot read"):
        selfclk.read(path)
    path.write_text('{"sizes": ')
    with pytest.raises(selfclk.SelfclkError, match="cannot read"):
        selfclk.read(path)
    with pytest.raises(selfclk.SelfclkError, match="cannot read"):
        selfclk.read(tmp_path / "missing.json")
