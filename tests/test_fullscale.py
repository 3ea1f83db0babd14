import json

import pytest

from wetcap import fullscale, kit, nodal, paper

SIDE_UM = 4.19
DEVICE = f"cap_cmim l={SIDE_UM}u w={SIDE_UM}u"
LOW_PARASITIC = 20e-15
HIGH_PARASITIC = 50e-15
# the comparator's input on each high-side top plate, about what the build gives at tt
COMPARATOR_F = 51e-15


def array(path):
    """Split array of drawn units with wiring on both top plates, the bridge one unit."""
    bottoms = " ".join(f"bot_{side}{branch}" for side in "pn" for branch in range(9))
    lines = ["* split array written by tests/test_fullscale.py", f".subckt cdac top_p top_n {bottoms} avss"]
    number = 0
    for side in "pn":
        for branch in range(9):
            top = f"lowtop_{side}" if branch < 4 else f"top_{side}"
            for _ in range(nodal.units(branch)):
                lines.append(f"X{number} {top} bot_{side}{branch} {DEVICE}")
                number += 1
        lines.append(f"X{number} top_{side} lowtop_{side} {DEVICE}")
        number += 1
        lines += [f"Cw{side}1 lowtop_{side} avss {LOW_PARASITIC!r}", f"Cw{side}2 top_{side} avss {HIGH_PARASITIC!r}"]
    lines += [".ends cdac", ""]
    path.write_text("\n".join(lines))
    return path


def comparator_record(path, farads=COMPARATOR_F):
    """A comparator record holding only its input capacitance, the same at every corner."""
    entry = {"gate_ff": farads * 1e15, "miller_ff": 0.0, "wiring_ff": 0.0, "input_ff": farads * 1e15,
             "full_scale_miller_ff": 0.0, "full_scale_wiring_ff": 0.0, "full_scale_ff": farads * 1e15}
    path.write_text(json.dumps({"input": {name: entry for name in ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")}}))
    return path


def hand_gain(corner, comparator=0.0):
    # charge of every bottom plate reaching the high top plate, over the capacitance there;
    # the low-side wiring holds charge that no bottom plate drives
    unit = kit.mim_cap_ff(SIDE_UM, SIDE_UM, corner=corner) * 1e-15
    low = 15 * unit + LOW_PARASITIC + unit
    driven = 31 * unit + 15 * unit * unit / low
    node = 31 * unit + HIGH_PARASITIC + comparator + unit * (15 * unit + LOW_PARASITIC) / low
    return driven / node


def test_gain_without_low_side_wiring_is_the_plan_formula(tmp_path):
    # with no low-side wiring the sum of the weights is Ctotal / (Ctotal + Cparasitic,top)
    unit = kit.mim_cap_ff(SIDE_UM, SIDE_UM) * 1e-15
    text = array(tmp_path / "array.spice").read_text().replace(f"{LOW_PARASITIC!r}", "1e-30")
    path = tmp_path / "no_low_wiring.spice"
    path.write_text(text)
    expected = paper.attenuation(paper.top_plate_capacitance(unit, unit, 0.0), HIGH_PARASITIC)
    assert fullscale.gain(path, load=0.0) == pytest.approx(expected, rel=1e-9)


def test_doubled_comparator_input_lowers_g_by_the_hand_amount(tmp_path):
    # Ctotal / (Ctotal + Cp + Cin) with no low-side wiring, at Cin and at twice Cin
    unit = kit.mim_cap_ff(SIDE_UM, SIDE_UM) * 1e-15
    text = array(tmp_path / "array.spice").read_text().replace(f"{LOW_PARASITIC!r}", "1e-30")
    path = tmp_path / "no_low_wiring.spice"
    path.write_text(text)
    ctotal = paper.top_plate_capacitance(unit, unit, 0.0)
    single = fullscale.gain(path, load=COMPARATOR_F)
    double = fullscale.gain(path, load=2 * COMPARATOR_F)
    assert single == pytest.approx(ctotal / (ctotal + HIGH_PARASITIC + COMPARATOR_F), rel=1e-9)
    assert double == pytest.approx(ctotal / (ctotal + HIGH_PARASITIC + 2 * COMPARATOR_F), rel=1e-9)
    assert double < single < fullscale.gain(path, load=0.0)
    # about 0.05 of g for the second 51 fF on some 900 fF
    assert single - double == pytest.approx(ctotal * COMPARATOR_F / ((ctotal + HIGH_PARASITIC + COMPARATOR_F)
                                                                     * (ctotal + HIGH_PARASITIC + 2 * COMPARATOR_F)), rel=1e-6)


def test_doubled_record_lowers_the_full_scale(tmp_path):
    path = array(tmp_path / "array.spice")
    single = fullscale.full_scale_pp(path, "tt", design=comparator_record(tmp_path / "single.json"))
    double = fullscale.full_scale_pp(path, "tt", design=comparator_record(tmp_path / "double.json", 2 * COMPARATOR_F))
    assert single == pytest.approx(2 * 1.2 * hand_gain("typ", COMPARATOR_F), rel=1e-9)
    assert double == pytest.approx(2 * 1.2 * hand_gain("typ", 2 * COMPARATOR_F), rel=1e-9)
    assert double < single


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the comparator design"),
    ('{"sizes": {}, "prediction": {}}', "no input capacitance of the comparator"),
    ('{"input": {"ss_hot": {"gate_ff": 1, "full_scale_miller_ff": 0, "full_scale_wiring_ff": 0, "full_scale_ff": 1}}}',
     "no input capacitance of the comparator at tt"),
    ('{"input": {"tt": {"gate_ff": 1, "full_scale_miller_ff": 0, "full_scale_wiring_ff": 0, "full_scale_ff": "nan"}}}',
     "garbled"),
    ('{"input": {"tt": {"gate_ff": 1, "full_scale_miller_ff": 0, "full_scale_wiring_ff": 0, "full_scale_ff": -1}}}',
     "garbled"),
    ('{"input": {"tt": {"gate_ff": 1, "full_scale_miller_ff": 0, "full_scale_wiring_ff": 0, "full_scale_ff": 2}}}',
     "garbled"),
    ('{"input": {"tt": {"gate_ff": 1, "full_scale_miller_ff": 0, "full_scale_ff": 1}}}', "garbled"),
    ('{"input": {"tt": {"gate_ff": 1, "miller_ff": 0, "wiring_ff": 0, "input_ff": 1}}}', "garbled"),
    ('{"input": {"tt": 51}}', "garbled"),
    ("{not json", "cannot read the comparator design"),
])
def test_missing_or_garbled_comparator_record_fails(tmp_path, text, message):
    record = tmp_path / "comparator.json"
    if text is not None:
        record.write_text(text)
    with pytest.raises(ValueError, match=message):
        fullscale.full_scale_pp(array(tmp_path / "array.spice"), "tt", design=record)


def test_corners_come_from_the_specification_table():
    assert fullscale.corner("tt") == {"vdd": 1.2, "cap": "typ"}
    assert fullscale.corner("ss_hot") == {"vdd": 1.14, "cap": "wcs"}
    assert fullscale.corner("ff_cold") == {"vdd": 1.26, "cap": "bcs"}


@pytest.mark.parametrize("text, message", [(None, "no corner table"), ("[[corner]\n", "no corner table"), ("x = 1\n", "no corner table")])
def test_missing_or_garbled_table_fails(tmp_path, text, message):
    limits = tmp_path / "limits.toml"
    if text is not None:
        limits.write_text(text)
    with pytest.raises(ValueError, match=message):
        fullscale.corner("tt", limits)


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="no corner named 'nokit_hot'"):
        fullscale.corner("nokit_hot")


def test_gain_is_ctotal_over_ctotal_and_parasitic(tmp_path):
    path = array(tmp_path / "array.spice")
    assert fullscale.gain(path, load=0.0) == pytest.approx(hand_gain("typ"), rel=1e-9)
    assert 0.9 < fullscale.gain(path, load=0.0) < 1.0
    assert fullscale.gain(path, load=COMPARATOR_F) == pytest.approx(hand_gain("typ", COMPARATOR_F), rel=1e-9)


def test_ss_hot_takes_its_own_supply_and_capacitance(tmp_path):
    path = array(tmp_path / "array.spice")
    record = comparator_record(tmp_path / "comparator.json")
    hot = fullscale.full_scale_pp(path, "ss_hot", design=record)
    assert hot == pytest.approx(2 * 1.14 * hand_gain("wcs", COMPARATOR_F), rel=1e-9)
    assert hand_gain("wcs", COMPARATOR_F) > hand_gain("typ", COMPARATOR_F)
    assert hot != pytest.approx(2 * 1.14 * hand_gain("typ", COMPARATOR_F), rel=1e-4)
    assert fullscale.full_scale_pp(path, "tt", design=record) == pytest.approx(2 * 1.2 * hand_gain("typ", COMPARATOR_F),
                                                                               rel=1e-9)


@pytest.mark.parametrize("backoff_db, clipped", [(-0.1, True), (0.5, False)])
def test_input_clips_only_past_full_scale(tmp_path, backoff_db, clipped):
    path = array(tmp_path / "array.spice")
    weights = nodal.differential_weights(nodal.sides(path), load=COMPARATOR_F)
    full_scale = fullscale.full_scale_pp(path, "tt", design=comparator_record(tmp_path / "comparator.json"))
    assert fullscale.clips(fullscale.peak(full_scale, backoff_db), 1.2, weights) == clipped


@pytest.mark.parametrize("lsbs, clipped", [(0.999, False), (1.001, True)])
def test_range_ends_one_lsb_past_the_last_transition(lsbs, clipped):
    weights = [2.0**k / 511 for k in range(8, -1, -1)]
    top = 1.2 * (1 + lsbs / 511)
    assert fullscale.clips(top, 1.2, weights) == clipped


def test_negative_amplitude_fails():
    with pytest.raises(ValueError):
        fullscale.clips(-0.1, 1.2, [2.0**k / 511 for k in range(8, -1, -1)])
