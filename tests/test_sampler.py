import dataclasses
import json
import math
from pathlib import Path

import pytest

from wetcap import comparator, kit, nodal, ron, sampler

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build"
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "cap_cmim"}


@pytest.fixture(scope="module")
def design():
    needed = [BUILT / "tables" / "tt_sg13_lv_nmos_ron.npz", BUILT / "extracted" / "cdac.spice",
              BUILT / "dacsw" / "design.json", BUILT / "comparator" / "design.json"]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        pytest.fail(f"build first (make): {', '.join(missing)}")
    return sampler.design(BUILT / "extracted" / "cdac.spice", BUILT / "tables", ROOT / "signoff" / "sar10.limits.toml",
                          BUILT / "dacsw" / "design.json", BUILT / "comparator" / "design.json")


# sizing

def test_settles_and_holds_at_every_corner(design):
    sizes, _, _, prediction = design
    assert max(corner["settle_ns"] for corner in prediction.values()) <= sampler.SETTLE_SHARE * sampler.TRACK_NS
    assert max(corner["droop_lsb"] for corner in prediction.values()) <= sampler.DROOP_SHARE * sampler.DROOP_LSB


def test_the_narrowest_switch_that_settles(design):
    sizes, arrays, gains, prediction = design
    corner_set = sampler.corners(BUILT / "tables", ROOT / "signoff" / "sar10.limits.toml")
    vcm_tau = sampler.vcm_taus(BUILT / "dacsw" / "design.json", corner_set)
    narrower = dataclasses.replace(sizes, switch_w_um=sampler.snap(sizes.switch_w_um - 0.005))
    slowest = max(sampler.predict(narrower, corner, arrays[name], gains[name], vcm_tau[name])["settle_ns"]
                  for name, corner in corner_set.items())
    assert slowest > sampler.SETTLE_SHARE * sampler.TRACK_NS


def test_boost_at_the_top_of_the_range(design):
    _, _, _, prediction = design
    corner_set = sampler.corners(BUILT / "tables", ROOT / "signoff" / "sar10.limits.toml")
    for name, corner in prediction.items():
        assert corner["boost_top_v"] < corner["boost_bottom_v"]
        assert corner["boost_top_v"] >= sampler.BOOST_SHARE * corner_set[name].vdd - 1e-9


def test_each_boost_capacitor_is_the_smallest_that_lifts_its_gate(design):
    sizes, _, gains, _ = design
    corner_set = sampler.corners(BUILT / "tables", ROOT / "signoff" / "sar10.limits.toml")

    def lowest(trial, half):
        return min(sampler.boosted_vgs(trial, corner, sampler.VCM_V + sampler.amplitude(corner, gains[name]), half)
                   - sampler.BOOST_SHARE * corner.vdd for name, corner in corner_set.items())

    assert lowest(sizes, "input") >= 0 and lowest(sizes, "top") >= 0
    smaller = dataclasses.replace(sizes, boost_side_um=sampler.snap(sizes.boost_side_um - 0.05))
    assert lowest(smaller, "input") < 0
    smaller = dataclasses.replace(sizes, boost_top_side_um=sampler.snap(sizes.boost_top_side_um - 0.05))
    assert lowest(smaller, "top") < 0


def test_switch_is_both_halves_at_their_own_boosts(design):
    sizes = design[0]
    corner = sampler.corners(BUILT / "tables", ROOT / "signoff" / "sar10.limits.toml")["tt"]
    vin = 0.9
    halves = [corner.nmos.ohm(sizes.half_w_um, sampler.boosted_vgs(sizes, corner, vin, half), vin, sampler.SWITCH_L_UM)
              for half in ("input", "top")]
    assert sampler.switch_ohm(sizes, corner, vin) == pytest.approx(sum(halves))
    # the two networks carry unequal loads, so their boosts differ and one half is not simply doubled
    assert halves[0] != pytest.approx(halves[1], rel=1e-6)


def test_boost_by_hand():
    # 300 fF charged to 1.2 V shares with 10 fF on g from 0 V, 5 fF on y from 1.2 V and 15 fF that follow an input
    # of 0.5 V: (305 * 1.2 - 30 * 0.5) / 330 = 1.0636 V
    island = sampler.Island(fixed_g=10e-15, fixed_y=5e-15, following=15e-15)
    assert island.boost(300e-15, 1.2, 0.5) == pytest.approx(1.063636, abs=1e-6)
    assert island.boost(300e-15, 1.2, 0.0) > island.boost(300e-15, 1.2, 0.5)


def test_leakage_from_its_own_corner(design):
    sizes, _, gains, prediction = design
    corner_set = sampler.corners(BUILT / "tables", ROOT / "signoff" / "sar10.limits.toml")
    table = ron.load("ff_hot", "sg13_lv_nmos", BUILT / "tables")
    peak = sampler.amplitude(corner_set["ff_hot"], gains["ff_hot"])
    inner = table.leakage_a(sizes.half_w_um, peak, sampler.SWITCH_L_UM, lift=sampler.VCM_V - peak)
    # the top network's follower drains the plate at the top of the range into x at avss, 0.9 V being the table's top
    follower = table.leakage_a(sampler.BOOT_W["top"]["xi"], 0.9, sampler.SWITCH_L_UM)
    assert prediction["ff_hot"]["leakage_na"] == pytest.approx((inner + follower) * 1e9)
    assert follower > inner
    assert prediction["ff_hot"]["leakage_na"] > 10 * prediction["tt"]["leakage_na"]


def test_ktc_from_the_corner_capacitance(design):
    _, arrays, _, prediction = design
    for name in ("tt", "ss_hot"):
        temperature = {"tt": 27.0, "ss_hot": 125.0}[name]
        expected = math.sqrt(2 * sampler.BOLTZMANN * (temperature + 273.15) / arrays[name].track) * 1e6
        assert prediction[name]["ktc_uv"] == pytest.approx(expected)
    assert arrays["ss_hot"].track > arrays["ff_cold"].track


def test_top_plates_carry_the_comparator_from_its_record(design):
    # the plates settle and hold against the comparator near a decision, and g takes it at the full-scale input
    _, arrays, gains, _ = design
    record = BUILT / "comparator" / "design.json"
    for name in ("tt", "ss_cold"):
        cap = {"tt": "typ", "ss_cold": "wcs"}[name]
        bare = sampler.Array.read(BUILT / "extracted" / "cdac.spice", 0.0, cap=cap)
        assert arrays[name].track - bare.track == pytest.approx(comparator.input_f(record, name), rel=1e-9)
        alone = nodal.differential_weights(nodal.sides(BUILT / "extracted" / "cdac.spice", corner=cap, one_bridge=False)).sum()
        assert gains[name] < alone
        # the comparator adds to the capacitance that the sampled charge shares, so g falls in that proportion
        full_scale = comparator.full_scale_f(record, name)
        assert gains[name] == pytest.approx(alone * bare.track / (bare.track + full_scale), rel=2e-3)


def test_missing_comparator_record_fails(tmp_path):
    with pytest.raises(sampler.SamplerError, match="cannot read the comparator design"):
        sampler.design(BUILT / "extracted" / "cdac.spice", BUILT / "tables", ROOT / "signoff" / "sar10.limits.toml",
                       BUILT / "dacsw" / "design.json", tmp_path / "absent.json")


# netlist

def test_netlist_holds_kit_devices_only(design):
    sizes = design[0]
    text = sampler.netlist(sizes)
    models = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            models.add(next(words[index - 1] for index, word in enumerate(words) if word.startswith("w=")))
    assert models <= KIT_DEVICES
    assert " m=" not in text
    assert text.splitlines()[2] == ".subckt sampler " + " ".join(sampler.PORTS)


def test_boost_capacitor_as_drawn(design):
    sizes = design[0]
    assert sampler.boost_f(sizes) == pytest.approx(kit.mim_cap_ff(sizes.boost_side_um, sizes.boost_side_um) * 1e-15)
    assert sampler.boost_f(sizes, "top") == pytest.approx(
        kit.mim_cap_ff(sizes.boost_top_side_um, sizes.boost_top_side_um) * 1e-15)


def by_name(sizes):
    return {device.name: device for _, members in sampler.devices(sizes) for device in members}


def test_each_half_is_boosted_from_its_own_end(design):
    devices = by_name(design[0])
    for side, source in sampler.SIDES:
        assert devices[f"XMS1{side}"].nets[:3] == (f"mid_{side}", f"g_{side}", source)
        assert devices[f"XMS2{side}"].nets[:3] == (f"top_{side}", f"gtop_{side}", f"mid_{side}")
        assert devices[f"XMXI{side}"].nets[:3] == (f"x_{side}", f"g_{side}", source)
        assert devices[f"XMXIT{side}"].nets[:3] == (f"xtop_{side}", f"gtop_{side}", f"top_{side}")
        assert devices[f"XCB{side}"].nets == (f"y_{side}", f"x_{side}")
        assert devices[f"XCBT{side}"].nets == (f"ytop_{side}", f"xtop_{side}")


def test_x_of_the_top_network_leaves_avss_only_with_hd(design):
    devices = by_name(design[0])
    for side, _ in sampler.SIDES:
        input_holds = {device.nets[1] for device in devices.values() if device.nets[0] == f"x_{side}"
                       and device.nets[2] == "avss"}
        top_holds = {device.nets[1] for device in devices.values() if device.nets[0] == f"xtop_{side}"
                     and device.nets[2] == "avss"}
        assert input_holds == {"trkb", "hd"}
        assert top_holds == {"hd"}


def test_middle_node_released_by_trk_and_held_by_hd(design):
    devices = by_name(design[0])
    for side, _ in sampler.SIDES:
        assert devices[f"XMM{side}"].nets[:3] == (f"mid_{side}", "hd", f"midn_{side}")
        assert devices[f"XMMR{side}"].nets[:3] == (f"midn_{side}", "trkb", "vcm")
        assert devices[f"XMMP{side}"].nets[:3] == (f"mid_{side}", "hdb", f"midp_{side}")
        assert devices[f"XMMRP{side}"].nets[:3] == (f"midp_{side}", "trk", "vcm")


def test_discharge_devices_are_thick_oxide(design):
    devices = by_name(design[0])
    thick = sorted(name for name, device in devices.items() if device.model == sampler.HV_NMOS)
    assert thick == ["XMG1Tn", "XMG1Tp", "XMG1n", "XMG1p"]
    for name in thick:
        device = devices[name]
        assert device.nets[1] == "avdd" and device.nets[0].startswith("g")
        assert device.l_um >= 0.45


# inputs that must fail

def test_missing_array_fails(tmp_path):
    with pytest.raises(sampler.SamplerError):
        sampler.Array.read(tmp_path / "cdac.spice", 50e-15)


def test_array_without_a_bridge_fails(tmp_path):
    path = tmp_path / "cdac.spice"
    path.write_text(".subckt cdac top_p lowtop_p avss\nC1 top_p avss 10f\nC2 lowtop_p avss 10f\n.ends\n")
    with pytest.raises(sampler.SamplerError, match="between top_p and lowtop_p"):
        sampler.Array.read(path, 50e-15)


def test_missing_switch_banks_fail(tmp_path):
    with pytest.raises(sampler.SamplerError, match="Ru Cu"):
        sampler.vcm_taus(tmp_path / "design.json", {"tt": None})


def test_design_of_one_network_fails(tmp_path):
    path = tmp_path / "design.json"
    path.write_text(json.dumps({"sizes": {"switch_w_um": 0.505, "boost_side_um": 14.4, "reset_n_w_um": 3.55,
                                          "reset_p_w_um": 7.1}}))
    with pytest.raises(sampler.SamplerError, match="cannot read the sampler design"):
        sampler.read(path)


def test_unknown_network_fails(design):
    corner = sampler.corners(BUILT / "tables", ROOT / "signoff" / "sar10.limits.toml")["tt"]
    with pytest.raises(KeyError):
        sampler.island(design[0], corner, "bottom")


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "design.json"
    path.write_text(json.dumps({"sizes": {"switch_w_um": 1.0}}))
    with pytest.raises(sampler.SamplerError):
        sampler.read(path)
