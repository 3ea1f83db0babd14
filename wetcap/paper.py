import math
from typing import NamedTuple

import numpy as np
import sympy as sp


class Split(NamedTuple):
    """Bits of the low and the high array of a split array; branch k counts from the least significant."""

    low_bits: int
    high_bits: int

    @classmethod
    def of(cls, spec):
        return cls(spec.low_bits, spec.high_bits)

    @property
    def branches(self):
        return self.low_bits + self.high_bits

    @property
    def low_units(self):
        return 2**self.low_bits - 1

    @property
    def high_units(self):
        return 2**self.high_bits - 1

    @property
    def steps(self):
        return 2**self.branches - 1

    @property
    def codes(self):
        return 2 ** (self.branches + 1)

    def is_low(self, branch):
        return branch < self.low_bits

    def units(self, branch):
        if not 0 <= branch < self.branches:
            raise ValueError(f"branch {branch} is not one of the {self.branches} branches of {self}")
        return 2 ** (branch if self.is_low(branch) else branch - self.low_bits)

    def units_msb_first(self):
        return tuple(self.units(branch) for branch in reversed(range(self.branches)))

    def __str__(self):
        return f"{self.low_bits} + {self.high_bits}"


# split-capacitor 65 nm paper, Fig. 4: nine DAC branches in the order the SAR steps them
SPLIT = Split(4, 5)
BRANCHES = ("C16H", "C8H", "C4H", "C2H", "C1H", "C8L", "C4L", "C2L", "C1L")
UNITS = (16, 8, 4, 2, 1, 8, 4, 2, 1)
LOW_UNITS = 15
HIGH_UNITS = 31
DAC_STEPS = 511
IDEAL_WEIGHTS = tuple(2**k / DAC_STEPS for k in range(8, -1, -1))


def _positive(**values):
    for name, value in values.items():
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value!r}")


def _non_negative(**values):
    for name, value in values.items():
        if not value >= 0:
            raise ValueError(f"{name} must not be negative, got {value!r}")


def _branch_weights(weights_msb_first, count=len(BRANCHES)):
    weights = np.asarray(weights_msb_first, dtype=float)
    if weights.shape != (count,):
        raise ValueError(f"expected {count} branch weights, got shape {weights.shape}")
    if not np.all(np.isfinite(weights)):
        raise ValueError("branch weights must be finite")
    return weights


# eq. (2), top-plate recursion

def sar_decisions(vin, vref_span, weights_msb_first=None):
    _positive(vref_span=vref_span)
    if not math.isfinite(vin):
        raise ValueError(f"vin must be finite, got {vin!r}")
    weights = IDEAL_WEIGHTS if weights_msb_first is None else _branch_weights(weights_msb_first)

    vpn = float(vin)
    decisions = [1 if vpn > 0 else -1]
    for weight in weights:
        vpn -= decisions[-1] * weight * vref_span
        decisions.append(1 if vpn > 0 else -1)
    return decisions


def output_code(decisions):
    if len(decisions) != 10:
        raise ValueError(f"expected 10 decisions, got {len(decisions)}")
    return int(sum((b + 1) // 2 * 2 ** (9 - i) for i, b in enumerate(decisions)))


def sar_code(vin, vref_span, weights_msb_first=None):
    return output_code(sar_decisions(vin, vref_span, weights_msb_first))


# eqs. (3) to (5), network solved from charge conservation

def _solve_symbolic(cu, cparasitic, cbridge, chigh):
    vlow, vhigh = sp.symbols("v_L v_H")
    steps = sp.symbols(f"d0:{len(BRANCHES)}")

    # incremental charge on each floating top plate stays zero
    low_charge = cparasitic * vlow + cbridge * (vlow - vhigh)
    high_charge = chigh * vhigh + cbridge * (vhigh - vlow)
    for name, units, step in zip(BRANCHES, UNITS, steps):
        if name.endswith("L"):
            low_charge += units * cu * (vlow - step)
        else:
            high_charge += units * cu * (vhigh - step)
    solution = sp.solve([low_charge, high_charge], [vlow, vhigh], dict=True)[0]

    return {
        name: (sp.simplify(sp.diff(solution[vlow], step)), sp.simplify(sp.diff(solution[vhigh], step)))
        for name, step in zip(BRANCHES, steps)
    }


def _symbols_or_given(cu, cparasitic, cbridge):
    if cu is None:
        cu = sp.Symbol("C_u", positive=True)
    if cparasitic is None:
        cparasitic = sp.Symbol("C_parasitic", nonnegative=True)
    if cbridge is None:
        cbridge = sp.Symbol("C_bridge", positive=True)
    return cu, cparasitic, cbridge


def symbolic_branch_weights(cu=None, cparasitic=None, cbridge=None, chigh=0):
    cu, cparasitic, cbridge = _symbols_or_given(cu, cparasitic, cbridge)
    solved = _solve_symbolic(cu, cparasitic, cbridge, chigh)
    return {name: steps[1] for name, steps in solved.items()}


def symbolic_low_top_steps(cu=None, cparasitic=None, cbridge=None, chigh=0):
    cu, cparasitic, cbridge = _symbols_or_given(cu, cparasitic, cbridge)
    solved = _solve_symbolic(cu, cparasitic, cbridge, chigh)
    return {name: steps[0] for name, steps in solved.items()}


def branch_weights(cu, cparasitic=0.0, cbridge=None, chigh=0.0):
    cbridge = cu if cbridge is None else cbridge
    _positive(cu=cu, cbridge=cbridge)
    return network_weights([units * cu for units in UNITS], cbridge, cparasitic, chigh)


def network_weights(capacitances_msb_first, cbridge, cparasitic=0.0, chigh=0.0, split=SPLIT):
    """Weights of the network with each branch's own capacitance to its top plate, the top branch first."""
    capacitances = _branch_weights(capacitances_msb_first, split.branches)
    if not np.all(capacitances > 0):
        raise ValueError(f"branch capacitances must be positive, got {capacitances!r}")
    _positive(cbridge=cbridge)
    _non_negative(cparasitic=cparasitic, chigh=chigh)
    low = np.array([split.is_low(branch) for branch in reversed(range(split.branches))])

    # nodal matrix of top plates L and H, one right-hand column per branch step
    nodal = np.array([
        [capacitances[low].sum() + cparasitic + cbridge, -cbridge],
        [-cbridge, capacitances[~low].sum() + chigh + cbridge],
    ])
    drive = np.zeros((2, split.branches))
    drive[0, low] = capacitances[low]
    drive[1, ~low] = capacitances[~low]
    return np.linalg.solve(nodal, drive)[1]


# eqs. (6) and (9), sub-array gain ratio

def subarray_gain_ratio(cu, cparasitic, cbridge=None):
    cbridge = cu if cbridge is None else cbridge
    _positive(cu=cu, cbridge=cbridge)
    _non_negative(cparasitic=cparasitic)
    return 16 * cbridge / (LOW_UNITS * cu + cparasitic + cbridge)


def binary_bridge(cu, cparasitic, split=SPLIT):
    _positive(cu=cu)
    _non_negative(cparasitic=cparasitic)
    return cu + cparasitic / split.low_units


# eqs. (7), (8), DNL at the xxxxx1111 codes in LSB

def split_dnl(cu, cparasitic):
    _positive(cu=cu)
    _non_negative(cparasitic=cparasitic)
    return 480 * cparasitic / (511 * cu + 31 * cparasitic)


def carry_dnl(weights_msb_first, split=SPLIT):
    """DNL of the codes where the low array rolls over into the high array's lowest branch."""
    weights = _branch_weights(weights_msb_first, split.branches)
    lsb = weights.sum() / split.steps
    lowest_high = split.high_bits - 1
    carry_step = weights[lowest_high] - weights[lowest_high + 1:].sum()
    return (carry_step - lsb) / lsb


# eqs. (10) to (12), settling

def tau_sample(rsample, ctotal, ru, cu):
    _positive(rsample=rsample, ctotal=ctotal, ru=ru, cu=cu)
    return rsample * ctotal + ru * cu


def tau_conversion(ru, cu):
    _positive(ru=ru, cu=cu)
    return ru * cu


def phase_time(tau, vtransfer, error):
    _positive(tau=tau, error=error)
    vtransfer = abs(vtransfer)
    if vtransfer <= error:
        return 0.0
    return tau * math.log(vtransfer / error)


def sample_phase_time(tau, vtransfer, vref_span, lsbs=1.0):
    _positive(vref_span=vref_span, lsbs=lsbs)
    return phase_time(tau, vtransfer, lsbs * vref_span / DAC_STEPS)


def branch_phase_time(tau, weight, vref_span, lsbs=1.0):
    _positive(vref_span=vref_span, lsbs=lsbs)
    return phase_time(tau, weight * vref_span, lsbs * vref_span / DAC_STEPS)


# eqs. (13) to (15), latch regeneration

def vini_min(vlogic_trig, gain, tcompare_max, tau):
    _positive(vlogic_trig=vlogic_trig, tcompare_max=tcompare_max, tau=tau)
    if not gain > 1:
        raise ValueError(f"latch gain must exceed 1, got {gain!r}")
    return vlogic_trig * math.exp(-(gain - 1) * tcompare_max / tau)


def regeneration_time(v0, vlogic_trig, gain, tau):
    _positive(vlogic_trig=vlogic_trig, tau=tau)
    if not gain > 1:
        raise ValueError(f"latch gain must exceed 1, got {gain!r}")

    # a balanced latch never resolves, so report an infinite time rather than fail
    v0 = abs(v0)
    if v0 == 0:
        return math.inf
    return max(0.0, tau / (gain - 1) * math.log(vlogic_trig / v0))


# array capacitance at the comparator and full scale

def top_plate_capacitance_paper(cu):
    _positive(cu=cu)
    return 32 * cu


def top_plate_capacitance(cu, cbridge=None, cparasitic=0.0):
    cbridge = cu if cbridge is None else cbridge
    _positive(cu=cu, cbridge=cbridge)
    _non_negative(cparasitic=cparasitic)
    low = LOW_UNITS * cu + cparasitic
    return HIGH_UNITS * cu + low * cbridge / (low + cbridge)


def attenuation(ctotal, cparasitic_top):
    _positive(ctotal=ctotal)
    _non_negative(cparasitic_top=cparasitic_top)
    return ctotal / (ctotal + cparasitic_top)


def full_scale_pp(avdd, avss, g=1.0):
    _positive(span=avdd - avss, g=g)
    return 2 * g * (avdd - avss)
