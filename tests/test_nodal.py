import re
from pathlib import Path

import numpy as np
import pytest

from wetcap import cli, extracted, kit, nodal, paper

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "extracted_small.spice"

SIDE_UM = 6.27
DEVICE = f"cap_cmim l={SIDE_UM}u w={SIDE_UM}u"
CU = kit.mim_cap_ff(SIDE_UM, SIDE_UM) * 1e-15
BASE = 1e-15


def relative(value, rel=1e-9):
    # pytest.approx alone allows 1e-12 absolute, which would pass any femtofarad value
    return pytest.approx(value, rel=rel, abs=0)


def top(side, branch):
    return f"lowtop_{side}" if branch < 4 else f"top_{side}"


def write_array(path, wiring=(), bridges=1, missing=None, bridge_device=DEVICE, extra=()):
    """Split array in the form of the Magic extraction, both sides alike apart from the given wiring."""
    bottoms = " ".join(f"bot_{side}{branch}" for side in "pn" for branch in range(9))
    lines = ["* split array case written by tests/test_nodal.py", f".subckt cdac top_p top_n {bottoms} avss"]
    devices = [("avss", "avss", DEVICE)]
    for side in "pn":
        for branch in range(9):
            if (side, branch) != missing:
                devices += [(top(side, branch), f"bot_{side}{branch}", DEVICE)] * nodal.units(branch)
        devices += [(f"lowtop_{side}", f"top_{side}", bridge_device)] * bridges
    lines += [f"X{number} {first} {second} {model}" for number, (first, second, model) in enumerate(devices)]
    lines += [f"Cw{number} {first} {second} {farads!r}" for number, (first, second, farads) in enumerate(wiring)]
    lines += list(extra) + ["Rsubstrate untied_substrate 0 1m", ".ends cdac"]
    path.write_text("\n".join(lines) + "\n")
    return path


def unit_errors(errors, sides="pn"):
    # every unit and the bridge carry BASE of wiring, so the unit is CU + BASE and the bridge stays exact;
    # branch k then gets e_k of that unit on top
    wiring = []
    for side in sides:
        wiring.append((f"lowtop_{side}", f"top_{side}", BASE))
        for branch in range(9):
            extra = BASE + errors.get(branch, 0.0) * (CU + BASE)
            wiring.append((f"bot_{side}{branch}", top(side, branch), nodal.units(branch) * extra))
    return wiring


def compared_branch(code):
    # the width of code c is set at the step where the even one of c and c + 1 has its lowest set bit
    even = code if code % 2 == 0 else code + 1
    return (even & -even).bit_length() - 2


def expected_dnl(errors):
    # branch k weighs 2**k (1 + e_k) LSB, so with a_k = 2**k e_k the codes that compare branch j are
    # 1 + a_j - sum(a_i, i < j) LSB wide and the endpoint LSB is (511 + sum(a)) / 511 of the ideal one
    excess = {branch: 2**branch * error for branch, error in errors.items()}
    scale = 511 / (511 + sum(excess.values()))
    widths = [
        1 + excess.get(compared_branch(code), 0.0) - sum(a for branch, a in excess.items() if branch < compared_branch(code))
        for code in range(1, 1023)
    ]
    return scale * np.array(widths) - 1


def side_p(path):
    return nodal.sides(path, ["p"])[0]


# reading devices

def test_capacitors_value_devices_and_drop_shorted_ones():
    found = extracted.capacitors(SMALL)
    assert len(found) == 8
    assert found[-2:] == [("lowtop_p", "bot_p0", relative(CU)), ("lowtop_p", "top_p", relative(CU))]
    assert len(extracted.wiring(SMALL)) == 6


def test_device_parameters_on_a_continuation_line(tmp_path):
    path = tmp_path / "continued.spice"
    path.write_text(".subckt c a b\nX1 a b cap_cmim\n* size\n+ l=6.27u w=12.54e-6 m=2\n.ends c\n")
    assert extracted.capacitors(path) == [("a", "b", relative(2 * kit.mim_cap_ff(12.54, 6.27) * 1e-15))]


@pytest.mark.parametrize("line, message", [
    ("X9 lowtop_p bot_p0 cap_cmim l=6.27u", "without w"),
    ("X9 lowtop_p bot_p0 cap_cmim l=6.27u w=wide", "w=wide not understood"),
    ("X9 lowtop_p bot_p0 cap_cmim l=6.27u w=-1u", "w=-1u not understood"),
    ("X9 lowtop_p bot_p0 cap_cmim l=6.27u w=6.27u q=1", "parameter q not understood"),
    ("X9 lowtop_p bot_p0 rppd l=6.27u w=6.27u", "not a two-terminal cap_cmim"),
    ("M9 bot_p0 lowtop_p avss avss sg13_lv_nmos w=1u l=0.13u", "device not understood"),
    ("R9 bot_p0 lowtop_p 1k", "device not understood"),
])
def test_bad_device_line_fails(tmp_path, line, message):
    path = write_array(tmp_path / "bad.spice", extra=[line])
    number = path.read_text().splitlines().index(line) + 1
    with pytest.raises(extracted.NetlistError, match=f"bad.spice:{number}: .*{message}"):
        extracted.capacitors(path)


@pytest.mark.parametrize("build, message", [
    (lambda path: path, "cannot be read"),
    (lambda path: CASES / "extracted_garbled.spice", "line not understood"),
    (lambda path: write_array(path, bridges=0), "0 cap_cmim devices join lowtop_p and top_p"),
    (lambda path: write_array(path, bridges=2), "2 cap_cmim devices join lowtop_p and top_p"),
    (lambda path: write_array(path, missing=("p", 3)), "branch 3 has no cap_cmim between bot_p3 and lowtop_p"),
])
def test_bad_netlist_fails(tmp_path, build, message):
    with pytest.raises(extracted.NetlistError, match=message):
        nodal.sides(build(tmp_path / "case.spice"))


# weights

def test_ideal_array_is_binary(tmp_path):
    half = side_p(write_array(tmp_path / "ideal.spice"))
    assert half.bridge == relative(paper.binary_bridge(CU, 0.0), rel=1e-12)
    assert half.weights() == pytest.approx(paper.IDEAL_WEIGHTS, rel=1e-12)

    result = nodal.linearity(half.weights())
    assert np.abs(result.dnl).max() < 1e-9
    assert np.abs(result.inl).max() < 1e-9
    assert (result.dnl.size, result.inl.size) == (1022, 1023)


def test_binary_bridge_cancels_a_low_side_parasitic(tmp_path):
    half = side_p(write_array(tmp_path / "parasitic.spice", wiring=[("lowtop_p", "avss", 30e-15)]))
    weights = half.weights(paper.binary_bridge(CU, 30e-15))
    assert weights / weights.sum() * 511 == pytest.approx([2**k for k in range(8, -1, -1)], rel=1e-12)
    assert np.abs(nodal.linearity(weights).dnl).max() < 1e-9


@pytest.mark.parametrize("bridge", [None, 62e-15])
def test_weights_agree_with_the_paper_model(tmp_path, bridge):
    # second method: paper.branch_weights solves the same two top plates from the lumped values
    wiring = [("lowtop_p", "avss", 20e-15), ("untied_substrate", "lowtop_p", 10e-15), ("top_p", "avss", 80e-15)]
    half = side_p(write_array(tmp_path / "lumped.spice", wiring=wiring))
    expected = paper.branch_weights(CU, 30e-15, CU if bridge is None else bridge, 80e-15)
    assert half.weights(bridge) == relative(expected, rel=1e-9)


def test_bridge_value_replaces_the_device_only(tmp_path):
    # the wiring between the top plates stays in, so the drawn value gives the drawn weights
    half = side_p(write_array(tmp_path / "joined.spice", wiring=unit_errors({})))
    assert half.weights(CU) == relative(half.weights(), rel=1e-12)
    assert half.weights(CU * 1.01)[8] > half.weights()[8]


def test_differential_weights_are_the_mean_of_the_sides(tmp_path):
    wiring = unit_errors({6: 0.005}, "p") + unit_errors({6: -0.005}, "n")
    halves = nodal.sides(write_array(tmp_path / "skew.spice", wiring=wiring))
    assert nodal.differential_weights(halves) == pytest.approx((halves[0].weights() + halves[1].weights()) / 2, rel=1e-12)
    assert halves[0].weights()[2] > halves[1].weights()[2]


# linearity

@pytest.mark.parametrize("error", [0.005, -0.005])
def test_one_branch_off_by_half_a_percent(tmp_path, error):
    # a = 64 e: the codes that compare branch 6 get 510 a / (511 + a), those that compare branches 7 and 8
    # get -512 a / (511 + a) and every other code -a / (511 + a)
    half = side_p(write_array(tmp_path / "branch6.spice", wiring=unit_errors({6: error})))
    dnl = nodal.linearity(half.weights()).dnl
    assert dnl == pytest.approx(expected_dnl({6: error}), abs=1e-9)

    excess = 64 * error
    sign = np.sign(error)
    for code in (127, 128, 383, 384, 639, 640, 895, 896):
        assert sign * dnl[code - 1] > 0
        assert dnl[code - 1] == pytest.approx(510 * excess / (511 + excess), abs=1e-9)
    for code in (255, 256, 511, 512, 767, 768):
        assert sign * dnl[code - 1] < 0
        assert dnl[code - 1] == pytest.approx(-512 * excess / (511 + excess), abs=1e-9)
    assert dnl[63 - 1] == pytest.approx(-excess / (511 + excess), abs=1e-9)


@pytest.mark.parametrize("errors, dnl_code, inl_code", [
    ({7: 0.005, 8: 0.0025}, 255, 257),
    ({7: 0.0025, 8: 0.005}, 511, 511),
])
def test_worst_code_follows_the_larger_error(tmp_path, errors, dnl_code, inl_code):
    # with branch 7 the worse, its own codes lead (DNL at 255, INL from 257 on); with branch 8 the worse, its carry at 511 does
    half = side_p(write_array(tmp_path / "two.spice", wiring=unit_errors(errors)))
    result = nodal.linearity(half.weights())
    dnl = expected_dnl(errors)
    inl = np.concatenate([[0.0], np.cumsum(dnl)])
    assert result.dnl == pytest.approx(dnl, abs=1e-9)
    assert result.inl == pytest.approx(inl, abs=1e-9)
    assert result.worst_dnl == (dnl_code, pytest.approx(dnl[dnl_code - 1], abs=1e-9))
    assert result.worst_inl == (inl_code, pytest.approx(inl[inl_code - 1], abs=1e-9))


def bisected_transition(code, weights):
    low, high = -1.0, 1.0
    for _ in range(200):
        middle = (low + high) / 2
        if middle in (low, high):
            break
        if paper.sar_code(middle, 1.0, weights) >= code:
            high = middle
        else:
            low = middle
    return high


def test_transitions_agree_with_bisection_on_the_sar_model(tmp_path):
    # second method: bin edges found by bisection on paper.sar_code, with a drawn bridge that leaves the split carry off
    wiring = [("lowtop_p", "avss", 30e-15)] + unit_errors({6: 0.004, 2: -0.003}, "p")[1:]
    weights = side_p(write_array(tmp_path / "mixed.spice", wiring=wiring)).weights()
    result = nodal.linearity(weights)

    lsb = (bisected_transition(1023, weights) - bisected_transition(1, weights)) / 1022
    for code in (1, 15, 16, 31, 32, 127, 128, 511, 512, 700, 1022):
        width = bisected_transition(code + 1, weights) - bisected_transition(code, weights)
        assert result.dnl[code - 1] == pytest.approx(width / lsb - 1, abs=1e-9)
    assert result.dnl[32 - 1] == pytest.approx(paper.carry_dnl(weights), abs=1e-12)
    assert abs(result.dnl[32 - 1]) > 0.3


@pytest.mark.parametrize("top_weight", [254.6, 255.0])
def test_missing_codes_count_as_minus_one(top_weight):
    # the branch 8 carry is top_weight - 255 wide, so codes go missing at and below 255
    weights = np.array([top_weight] + [2**k for k in range(7, -1, -1)]) / 511
    result = nodal.linearity(weights)
    assert result.dnl.min() == pytest.approx(-1.0, abs=1e-12)
    lsb = (bisected_transition(1023, weights) - bisected_transition(1, weights)) / 1022
    for code in (510, 511, 512, 513):
        width = bisected_transition(code + 1, weights) - bisected_transition(code, weights)
        assert result.dnl[code - 1] == pytest.approx(width / lsb - 1, abs=1e-9)


def test_low_side_twice_too_heavy_leaves_codes_missing():
    # the low branches weigh twice their share, as with a bridge of two units
    weights = np.array([2**k for k in range(8, 3, -1)] + [2.0 * 2**k for k in range(3, -1, -1)]) / 511
    result = nodal.linearity(weights)
    lsb = (bisected_transition(1023, weights) - bisected_transition(1, weights)) / 1022
    for code in (29, 30, 31, 32, 33, 479, 480):
        width = bisected_transition(code + 1, weights) - bisected_transition(code, weights)
        assert result.dnl[code - 1] == pytest.approx(width / lsb - 1, abs=1e-9)
    assert result.dnl.min() == pytest.approx(-1.0)


def test_whole_code_list_matches_a_fine_ramp():
    # second method over every code: a ramp of 64 points an LSB through the loop of Eq. (2)
    weights = np.array([256.4, 127.8, 64.1, 31.9, 16.2, 7.9, 4.05, 2.0, 1.02]) / 511
    result = nodal.linearity(weights)
    ramp = np.linspace(-1.01, 1.01, 64 * 1024) + 1e-7 / 3
    reached = np.array([paper.sar_code(value, 1.0, weights) for value in ramp])
    assert np.all(np.diff(reached) >= 0)
    assert np.array_equal(nodal.codes(ramp, weights), reached)
    rising = np.flatnonzero(np.diff(reached)) + 1
    for index in rising:
        for code in range(reached[index - 1] + 1, reached[index] + 1):
            assert ramp[index - 1] < result.transitions[code - 1] <= ramp[index]


def test_wrong_weight_count_fails():
    with pytest.raises(nodal.NodalError, match="expected 9"):
        nodal.linearity(paper.IDEAL_WEIGHTS[:8])


# exact bridge

def test_exact_bridge_is_the_binary_bridge(tmp_path):
    halves = nodal.sides(write_array(tmp_path / "bridge.spice", wiring=[("lowtop_p", "avss", 30e-15), ("lowtop_n", "avss", 30e-15)]))
    exact = nodal.exact_bridge(halves)
    assert exact == relative(paper.binary_bridge(CU, 30e-15), rel=1e-6)
    assert np.abs(nodal.linearity(nodal.differential_weights(halves, exact)).dnl).max() < 1e-9


def test_low_load_adds_to_the_parasitic_of_the_array(tmp_path):
    # the sampler's reset switch on the low-side top plate, 19 fF beside 18 fF of wiring, both in Cparasitic of Eq. (9)
    wiring = [("lowtop_p", "avss", 18e-15), ("lowtop_n", "avss", 18e-15)]
    path = write_array(tmp_path / "bridge.spice", wiring=wiring)
    halves = nodal.sides(path, low_loads={"p": 19e-15, "n": 19e-15})
    assert [half.low_load for half in halves] == [19e-15, 19e-15]
    assert nodal.exact_bridge(halves) == relative(paper.binary_bridge(CU, 37e-15), rel=1e-6)
    assert nodal.exact_bridge(nodal.sides(path)) == relative(paper.binary_bridge(CU, 18e-15), rel=1e-6)
    alone = nodal.differential_weights(nodal.sides(path), paper.binary_bridge(CU, 18e-15))
    loaded = nodal.differential_weights(halves, paper.binary_bridge(CU, 18e-15))
    # the bridge of the array alone leaves the low array light, so the carry is wide by about Eq. (8) of 19 fF
    assert paper.carry_dnl(loaded) == pytest.approx(paper.split_dnl(CU, 19e-15), rel=0.1)
    assert abs(paper.carry_dnl(alone)) < 1e-9


@pytest.mark.parametrize("load", [-1e-15, float("nan"), float("inf")])
def test_low_load_must_be_a_capacitance(tmp_path, load):
    with pytest.raises(nodal.NodalError, match="low-side top plate"):
        nodal.sides(write_array(tmp_path / "array.spice"), low_loads={"p": load})


@pytest.mark.parametrize("scale, found", [(0.99, True), (1.01, False)])
def test_exact_bridge_bracket(tmp_path, scale, found):
    # the bracket ends at twice the drawn bridge, which a low-side parasitic of 15 units needs
    parasitic = 15 * CU * scale
    halves = nodal.sides(write_array(tmp_path / "far.spice", wiring=[("lowtop_p", "avss", parasitic), ("lowtop_n", "avss", parasitic)]))
    if found:
        assert nodal.exact_bridge(halves) == relative(paper.binary_bridge(CU, parasitic), rel=1e-6)
    else:
        with pytest.raises(nodal.NodalError, match="no bridge between"):
            nodal.exact_bridge(halves)


# tables

WIRING = [
    ("bot_p2", "avss", 3e-15), ("untied_substrate", "bot_p2", 1e-15),
    ("bot_p1", "bot_p2", 0.5e-15), ("bot_p2", "bot_p7", 0.25e-15),
    ("bot_p2", "lowtop_p", 2e-15), ("top_p", "bot_p2", 0.7e-15),
    ("bot_p2", "bot_n2", 0.3e-15),
    ("bot_p0", "bot_p1", 1e-15), ("bot_p3", "bot_p4", 2e-15),
    ("bot_p5", "bot_p6", 0.11e-15), ("bot_p6", "bot_p7", 0.09e-15),
]


def test_per_unit_table(tmp_path):
    table = side_p(write_array(tmp_path / "table.spice", wiring=WIRING)).per_unit()
    assert [row.units for row in table] == [1, 2, 4, 8, 1, 2, 4, 8, 16]
    assert [row.top for row in table] == ["lowtop_p"] * 4 + ["top_p"] * 5
    assert table[2].per_unit == relative((4 * CU + 2e-15) / 4)
    assert table[2].other_top == relative(0.7e-15)
    assert table[8].per_unit == relative(CU)
    assert table[8].other_top == 0


def test_bus_coupling_against_the_smaller_branch(tmp_path):
    couplings = {(row.first, row.second): row for row in side_p(write_array(tmp_path / "bus.spice", wiring=WIRING)).bus_coupling()}
    assert len(couplings) == 36
    # the smaller branch comes first in one pair and second in the other
    assert couplings["bot_p0", "bot_p1"].ratio == pytest.approx(1e-15 / CU)
    assert couplings["bot_p3", "bot_p4"].ratio == pytest.approx(2e-15 / CU)
    assert couplings["bot_p2", "bot_p7"].ratio == pytest.approx(0.25e-15 / (4 * CU))
    assert couplings["bot_p0", "bot_p8"].farads == 0


def test_bottom_plate_columns(tmp_path):
    plate = side_p(write_array(tmp_path / "plate.spice", wiring=WIRING)).bottom_plates()[2]
    assert plate.device == relative(4 * CU)
    assert plate.ground == relative(4e-15)
    assert plate.bottoms == relative(0.75e-15)
    assert plate.tops == relative(2.7e-15)
    assert plate.other == relative(0.3e-15)
    assert plate.total == relative(4 * CU + 7.75e-15)


# command

def test_command_prints_the_tables(tmp_path, capsys):
    path = write_array(tmp_path / "table.spice", wiring=WIRING + [("lowtop_p", "avss", 30e-15), ("lowtop_n", "avss", 30e-15)])
    assert cli.main(["weights", str(path), "--side", "p"]) == 0
    out = capsys.readouterr().out
    assert f"     2     4  lowtop_p  {(CU + 0.5e-15) * 1e15:8.4f}        0.7000" in out
    assert "bot_p5-bot_p6" in out and "bot_p6-bot_p7" not in out
    assert "side n" not in out
    assert f"bridge drawn {CU * 1e15:.4f} fF on p, {CU * 1e15:.4f} fF on n" in out
    assert re.search(r"^bridge exact \d+\.\d{4} fF on both$", out, re.M)
    assert "exact bridge: largest |DNL|" in out


def test_command_fails_on_a_garbled_netlist(capsys):
    assert cli.main(["weights", str(CASES / "extracted_garbled.spice")]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "line not understood" in error
