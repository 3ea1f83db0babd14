from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq

from . import extracted, paper

SIDES = ("p", "n")
BRANCH_COUNT = len(paper.UNITS)
LOW_BRANCHES = 4
CODES = 1024
TIE = 1e-9


class NodalError(ValueError):
    pass


class Branch(NamedTuple):
    branch: int
    units: int
    top: str
    per_unit: float
    other_top: float


class Coupling(NamedTuple):
    first: str
    second: str
    farads: float
    ratio: float


class BottomPlate(NamedTuple):
    branch: int
    device: float
    ground: float
    bottoms: float
    tops: float
    other: float

    @property
    def total(self):
        return self.device + self.ground + self.bottoms + self.tops + self.other


@dataclass
class Linearity:
    """Transitions, DNL and INL in LSB, each array indexed by code - 1."""

    transitions: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    worst_dnl: tuple
    worst_inl: tuple


def units(branch):
    return paper.UNITS[BRANCH_COUNT - 1 - branch]


def _between(capacitors, first, second):
    return sum(value for a, b, value in capacitors if {a, b} == {first, second})


def _touching(capacitors, net):
    return sum(value for a, b, value in capacitors if net in (a, b) and a != b)


class Side:
    """One half of the split array as read from an extracted netlist."""

    def __init__(self, path, side, parsed=None, one_bridge=True):
        if side not in SIDES:
            raise ValueError(f"side must be p or n, got {side!r}")
        parsed = extracted.netlist(path) if parsed is None else parsed
        self.side = side
        self.low = f"lowtop_{side}"
        self.high = f"top_{side}"
        self.bottoms = [f"bot_{side}{branch}" for branch in range(BRANCH_COUNT)]
        self.wiring = parsed.wiring
        self.devices = parsed.devices
        self.capacitors = parsed.wiring + parsed.devices

        # the weights need the one bridge that the layout draws; the switch banks only its capacitance
        bridges = [value for a, b, value in self.devices if {a, b} == {self.low, self.high}]
        if len(bridges) != 1 and (one_bridge or not bridges):
            raise extracted.NetlistError(
                f"{path}: {len(bridges)} {extracted.DEVICE} devices join {self.low} and {self.high}, the bridge must be exactly one")
        self.bridge = sum(bridges)

        for branch, bottom in enumerate(self.bottoms):
            if not _between(self.devices, bottom, self.top(branch)):
                raise extracted.NetlistError(f"{path}: branch {branch} has no {extracted.DEVICE} between {bottom} and {self.top(branch)}")

    def top(self, branch):
        return self.low if branch < LOW_BRANCHES else self.high

    def other_top(self, branch):
        return self.high if branch < LOW_BRANCHES else self.low

    def per_unit(self):
        return [
            Branch(branch, units(branch), self.top(branch),
                   _between(self.capacitors, bottom, self.top(branch)) / units(branch),
                   _between(self.capacitors, bottom, self.other_top(branch)))
            for branch, bottom in enumerate(self.bottoms)
        ]

    def weights(self, bridge=None, load=0.0):
        """Step of the high top plate for a unit step of each bottom plate, branch 8 first, with load farads to
        ground on the high top plate besides the array (the comparator's input)."""
        joined = _between(self.capacitors, self.low, self.high)
        if bridge is not None:
            if not bridge > 0:
                raise NodalError(f"bridge must be positive, got {bridge!r}")
            joined += bridge - self.bridge
        if not (np.isfinite(load) and load >= 0):
            raise NodalError(f"load on the high top plate must be a finite capacitance, got {load!r}")

        # both top plates float, every other net is an AC ground
        matrix = np.array([
            [_touching(self.capacitors, self.low) - _between(self.capacitors, self.low, self.high) + joined, -joined],
            [-joined, _touching(self.capacitors, self.high) - _between(self.capacitors, self.low, self.high) + joined + load],
        ])
        drive = np.array([
            [_between(self.capacitors, bottom, top) for bottom in reversed(self.bottoms)]
            for top in (self.low, self.high)
        ])
        return np.linalg.solve(matrix, drive)[1]

    def _device(self, branch):
        return _touching(self.devices, self.bottoms[branch])

    def bus_coupling(self):
        couplings = []
        for first in range(BRANCH_COUNT):
            for second in range(first + 1, BRANCH_COUNT):
                farads = _between(self.capacitors, self.bottoms[first], self.bottoms[second])
                smaller = min(self._device(first), self._device(second))
                couplings.append(Coupling(self.bottoms[first], self.bottoms[second], farads, farads / smaller))
        return couplings

    def bottom_plates(self):
        plates = []
        for branch, bottom in enumerate(self.bottoms):
            split = {"ground": 0.0, "bottoms": 0.0, "tops": 0.0, "other": 0.0}
            for a, b, value in self.wiring:
                if bottom not in (a, b) or a == b:
                    continue
                far = b if a == bottom else a
                if far in extracted.GROUNDS:
                    split["ground"] += value
                elif far in self.bottoms:
                    split["bottoms"] += value
                elif far in (self.low, self.high):
                    split["tops"] += value
                else:
                    split["other"] += value
            plates.append(BottomPlate(branch, self._device(branch), **split))
        return plates


def sides(path, names=SIDES, corner="typ", one_bridge=True):
    parsed = extracted.netlist(path, corner)
    return [Side(path, name, parsed, one_bridge) for name in names]


def differential_weights(halves, bridge=None, load=0.0):
    return np.mean([half.weights(bridge, load) for half in halves], axis=0)


def exact_bridge(halves):
    """Bridge capacitance, the same on every half, at which the carry into the high array is one LSB."""
    drawn = np.mean([half.bridge for half in halves])

    # solved in fF because brentq's absolute tolerance is far above a farad-scale root
    def carry(bridge_ff):
        return paper.carry_dnl(differential_weights(halves, bridge_ff * 1e-15))

    low, high = 0.5 * drawn * 1e15, 2.0 * drawn * 1e15
    at_low, at_high = carry(low), carry(high)
    if not np.sign(at_low) * np.sign(at_high) < 0:
        raise NodalError(
            f"no bridge between {low:.2f} and {high:.2f} fF makes the carry binary "
            f"(carry DNL {at_low:+.3f} and {at_high:+.3f} LSB at the ends)")
    return brentq(carry, low, high, xtol=1e-12) * 1e-15


def transitions(weights_msb_first):
    """Input, in units of the weights, at which the code changes from c - 1 to c, for c from 1 to 1023."""
    weights = np.asarray(weights_msb_first, dtype=float)
    if weights.shape != (BRANCH_COUNT,) or not np.all(np.isfinite(weights)):
        raise NodalError(f"expected {BRANCH_COUNT} finite branch weights, got {weights_msb_first!r}")

    codes = np.arange(1, CODES)
    signs = 2 * ((codes[:, None] >> np.arange(9, -1, -1)) & 1) - 1

    # decision j compares the input with the steps that decisions 0 to j - 1 applied
    thresholds = np.zeros((len(codes), 10))
    thresholds[:, 1:] = np.cumsum(signs[:, :-1] * weights, axis=1)
    parting = 9 - np.floor(np.log2(codes ^ (codes - 1))).astype(int)
    return thresholds[np.arange(len(codes)), parting]


def codes(inputs, weights_msb_first):
    """Output codes of the loop of Eq. (2) for the given inputs, with a decision of 1 where the input reaches the threshold."""
    weights = np.asarray(weights_msb_first, dtype=float)
    inputs = np.asarray(inputs, dtype=float)

    # thresholds summed in the order that transitions() sums them, so that an input equal to one is decided alike
    threshold = np.zeros(inputs.shape)
    code = np.zeros(inputs.shape, dtype=int)
    for depth in range(BRANCH_COUNT + 1):
        decision = inputs >= threshold
        code = 2 * code + decision
        if depth < BRANCH_COUNT:
            threshold = threshold + np.where(decision, weights[depth], -weights[depth])
    return code


def edges(weights_msb_first):
    """Lowest input of each code from 1 to 1023, found among the decision thresholds.

    Where a lower branch outweighs a higher one, codes go missing and the thresholds no longer
    rise with the code, so each edge is the first threshold at which the loop reaches that code.
    """
    levels = transitions(weights_msb_first)
    ordered = np.unique(levels)
    reached = codes(ordered, weights_msb_first)
    if np.any(np.diff(reached) < 0):
        raise NodalError("the codes of the loop fall as the input rises")
    found = np.searchsorted(reached, np.arange(1, CODES), side="left")
    if found[-1] >= len(ordered):
        raise NodalError("the loop never reaches code 1023")
    return ordered[found]


def linearity(weights_msb_first):
    levels = edges(weights_msb_first)

    # endpoint line taken about its midpoint so that mirrored codes get INL of exactly opposite sign
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    middle = (levels[-1] + levels[0]) / 2
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - middle) / lsb - (np.arange(1, CODES) - CODES / 2)

    return Linearity(levels, dnl, inl, _worst(dnl), _worst(inl))


def _worst(values):
    # codes of equal width in exact arithmetic differ by rounding, so the lowest code within TIE of the largest wins
    size = np.abs(values)
    index = int(np.flatnonzero(size >= size.max() - TIE)[0])
    return index + 1, float(values[index])
