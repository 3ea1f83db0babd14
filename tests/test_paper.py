import math

import numpy as np
import pytest
import sympy as sp

from wetcap import paper

CU = 22.5e-15
BINARY = [2.0**k for k in range(8, -1, -1)]


def by_name(weights):
    return dict(zip(paper.BRANCHES, weights))


# worked numbers of the paper

def test_ideal_weights():
    weights = by_name(paper.branch_weights(CU, 0.0))
    assert weights["C1H"] == pytest.approx(16 / 511, rel=1e-12)
    assert weights["C8L"] == pytest.approx(8 / 511, rel=1e-12)
    assert list(paper.branch_weights(CU)) == pytest.approx(paper.IDEAL_WEIGHTS, rel=1e-12)


def test_top_plate_capacitance():
    assert paper.top_plate_capacitance_paper(CU) == pytest.approx(720e-15, rel=1e-4)
    assert paper.top_plate_capacitance(CU) == pytest.approx(718.6e-15, rel=1e-4)


def test_split_dnl_both_routes():
    assert paper.split_dnl(CU, 6e-15) == pytest.approx(0.2465, rel=1e-4)
    for cparasitic in (0.0, 1e-15, 6e-15, 20e-15):
        numeric = paper.carry_dnl(paper.branch_weights(CU, cparasitic))
        assert numeric == pytest.approx(paper.split_dnl(CU, cparasitic), rel=1e-9, abs=1e-12)


def test_recursion_shows_wide_carry_code():
    span = 1.0
    weights = paper.branch_weights(CU, 6e-15)

    def lower_edge(code):
        low, high = -2 * span, 2 * span
        for _ in range(80):
            middle = 0.5 * (low + high)
            if paper.sar_code(middle, span, weights) >= code:
                high = middle
            else:
                low = middle
        return high

    lsb = weights.sum() * span / 511
    width = lower_edge(513) - lower_edge(512)
    assert width / lsb - 1 == pytest.approx(paper.split_dnl(CU, 6e-15), rel=1e-6)


# eq. (9) bridge correction

@pytest.mark.parametrize("cparasitic", [6e-15, 20e-15])
def test_corrected_bridge_is_binary(cparasitic):
    cbridge = paper.binary_bridge(CU, cparasitic)
    weights = paper.branch_weights(CU, cparasitic, cbridge)
    assert list(weights / weights[-1]) == pytest.approx(BINARY, rel=1e-12)
    assert paper.subarray_gain_ratio(CU, cparasitic, cbridge) == pytest.approx(1.0, rel=1e-12)
    assert abs(paper.carry_dnl(weights)) < 1e-12


@pytest.mark.parametrize("cparasitic", [6e-15, 20e-15])
@pytest.mark.parametrize("bridge", [
    lambda cp: CU - cp / 15,
    lambda cp: CU + 2 * cp / 15,
    lambda cp: CU + cp / 30,
])
def test_wrong_bridge_is_not_binary(cparasitic, bridge):
    weights = paper.branch_weights(CU, cparasitic, bridge(cparasitic))
    assert list(weights / weights[-1]) != pytest.approx(BINARY, rel=1e-6)
    assert abs(paper.carry_dnl(weights)) > 0.1


def test_gain_ratio():
    cparasitic = 6e-15
    assert paper.subarray_gain_ratio(CU, cparasitic) == pytest.approx(16 * CU / (16 * CU + cparasitic))
    for cbridge in (CU, 1.3 * CU, paper.binary_bridge(CU, cparasitic)):
        weights = by_name(paper.branch_weights(CU, cparasitic, cbridge, chigh=30e-15))
        ratio = 16 * weights["C1L"] / weights["C1H"]
        assert paper.subarray_gain_ratio(CU, cparasitic, cbridge) == pytest.approx(ratio, rel=1e-12)


# symbolic network against the printed equations

def test_symbolic_matches_printed_equations():
    cu, cp, cb = sp.symbols("C_u C_p C_b", positive=True)
    solved = paper.symbolic_branch_weights(cu, cp, cu)
    for name, units in zip(paper.BRANCHES, paper.UNITS):
        if name.endswith("L"):
            printed = units * cu / (511 * cu + 32 * cp)
        else:
            printed = units * (16 * cu + cp) / (511 * cu + 32 * cp)
        assert sp.simplify(solved[name] - printed) == 0

    # general bridge forms of eqs. (3) and (5)
    low_top = paper.symbolic_low_top_steps(cu, cp, cb)["C1L"]
    assert sp.simplify(low_top - cu / (15 * cu + 31 * cu * cb / (31 * cu + cb) + cp)) == 0
    high_weight = paper.symbolic_branch_weights(cu, cp, cb)["C1H"]
    assert sp.simplify(high_weight - cu / (31 * cu + (15 * cu + cp) * cb / (15 * cu + cp + cb))) == 0


def test_symbolic_matches_numeric():
    cu, cp, cb, ch = sp.symbols("C_u C_p C_b C_h", positive=True)
    solved = paper.symbolic_branch_weights(cu, cp, cb, ch)
    values = {cu: 22.5e-15, cp: 6e-15, cb: 24e-15, ch: 40e-15}
    expected = [float(solved[name].subs(values)) for name in paper.BRANCHES]
    assert list(paper.branch_weights(22.5e-15, 6e-15, 24e-15, 40e-15)) == pytest.approx(expected, rel=1e-12)


# eq. (2) recursion

def test_recursion_ends_and_midscale():
    span = 1.2
    assert paper.sar_code(-1.001 * span, span) == 0
    assert paper.sar_code(1.001 * span, span) == 1023
    assert paper.sar_code(1e-9, span) == 512
    assert paper.sar_decisions(1e-9, span) == [1] + [-1] * 9


def test_recursion_monotonic_without_missing_codes():
    span = 1.0
    codes = [paper.sar_code(v, span) for v in np.linspace(-1.01 * span, 1.01 * span, 8 * 1024 + 1)]
    assert all(np.diff(codes) >= 0)
    assert sorted(set(codes)) == list(range(1024))


def test_weights_sum_to_top_plate_attenuation():
    chigh = 50e-15
    weights = paper.branch_weights(CU, 0.0, chigh=chigh)
    g = paper.attenuation(paper.top_plate_capacitance(CU), chigh)
    assert weights.sum() == pytest.approx(g, rel=1e-12)
    assert paper.full_scale_pp(1.2, 0.0, g) == pytest.approx(2.4 * g)


# eqs. (10) to (15)

def test_time_constants():
    assert paper.tau_sample(100.0, 720e-15, 200.0, CU) == pytest.approx(76.5e-12)
    assert paper.tau_conversion(200.0, CU) == pytest.approx(4.5e-12)


def test_phase_time():
    assert paper.phase_time(1e-9, 1.2, 2.34e-3) == pytest.approx(math.log(1.2 / 2.34e-3) * 1e-9)
    assert paper.branch_phase_time(1e-9, 256 / 511, 1.0) == pytest.approx(math.log(256) * 1e-9)
    assert paper.sample_phase_time(1e-9, 2.0, 1.0) == pytest.approx(math.log(1022) * 1e-9)


def test_regeneration():
    vmin = paper.vini_min(0.5, 5.0, 100e-12, 20e-12)
    assert vmin == pytest.approx(0.5 * math.exp(-20))
    assert paper.regeneration_time(vmin, 0.5, 5.0, 20e-12) == pytest.approx(100e-12)
    assert paper.regeneration_time(0.5e-3, 0.5, 5.0, 20e-12) == pytest.approx(5e-12 * math.log(1000))


# bad input

def test_bad_input():
    for cu in (0.0, -CU):
        with pytest.raises(ValueError):
            paper.branch_weights(cu, 6e-15)
        with pytest.raises(ValueError):
            paper.split_dnl(cu, 6e-15)
    with pytest.raises(ValueError):
        paper.sar_decisions(0.1, 1.0, paper.IDEAL_WEIGHTS[:8])
    with pytest.raises(ValueError):
        paper.carry_dnl(paper.IDEAL_WEIGHTS[:8])
