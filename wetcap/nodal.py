import re
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq

from . import extracted, paper

SIDES = ("p", "n")
PRODUCT = paper.SPLIT
BRANCH_COUNT = PRODUCT.branches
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


def units(branch, split=PRODUCT):
    return split.units(branch)


def _between(capacitors, first, second):
    return sum(value for a, b, value in capacitors if {a, b} == {first, second})


def _touching(capacitors, net):
    return sum(value for a, b, value in capacitors if net in (a, b) and a != b)


def _bottom_ports(parsed, path, side):
    pattern = re.compile(rf"bot_{side}(0|[1-9][0-9]*)")
    found = sorted({int(match.group(1)) for match in map(pattern.fullmatch, parsed.ports) if match})
    if not found:
        raise extracted.NetlistError(f"{path}: no bottom-plate port bot_{side}0 in the subcircuit")
    if found != list(range(len(found))):
        missing = sorted(set(range(found[-1] + 1)) - set(found))
        raise extracted.NetlistError(
            f"{path}: bottom-plate ports bot_{side}0 to bot_{side}{found[-1]} lack bot_{side}{missing[0]}")
    return len(found)


def _reach(joins, side, count, top):
    return [branch for branch in range(count) if (f"bot_{side}{branch}", top) in joins]


def read_split(parsed, path, names=SIDES):
    """Split of the array in a netlist: as many branches as bot_SIDEk ports, the low ones those that reach lowtop_SIDE.

    A branch reaches a top plate through a cap_cmim device; a network of plain capacitors, with no device at
    all, reaches it through its capacitors. Every side must fit one and the same split, whose low branches
    are the lowest ones, and a branch that reaches no top plate may only be left out where the other sides
    fix the boundary.
    """
    joined = parsed.devices if parsed.devices else parsed.wiring
    joins = {(a, b) for a, b, _ in joined} | {(b, a) for a, b, _ in joined}

    counts = {side: _bottom_ports(parsed, path, side) for side in names}
    if len(set(counts.values())) != 1:
        raise extracted.NetlistError(
            f"{path}: the sides have different numbers of bottom-plate ports ("
            + ", ".join(f"{count} on {side}" for side, count in counts.items()) + ")")
    count = counts[names[0]]
    if count < 2:
        raise extracted.NetlistError(f"{path}: {count} bottom-plate port a side, a split array needs at least 2")

    # low bits that each side allows, from the highest branch on lowtop to the lowest on top
    fitting = set(range(1, count))
    reaching = []
    for side in names:
        low = _reach(joins, side, count, f"lowtop_{side}")
        high = _reach(joins, side, count, f"top_{side}")
        fitting &= set(range(max(low, default=-1) + 1, min(high, default=count) + 1))
        reaching.append(f"bot_{side}{_listed(low)} reach lowtop_{side} and bot_{side}{_listed(high)} top_{side}")

    if not fitting:
        raise extracted.NetlistError(f"{path}: the array fits no split of {count} branches ({'; '.join(reaching)})")
    if len(fitting) > 1:
        raise extracted.NetlistError(
            f"{path}: the split of {count} branches cannot be told, {min(fitting)} to {max(fitting)} low bits fit "
            f"({'; '.join(reaching)})")
    low_bits = fitting.pop()
    return paper.Split(low_bits, count - low_bits)


def _listed(branches):
    return "{" + ",".join(str(branch) for branch in branches) + "}"


class Side:
    """One half of the split array as read from an extracted netlist, split as sides() found it or as read from this side.

    low_load is capacitance in farads that other cells put from the low-side top plate to AC ground, the sampler's
    reset switch in the converter."""

    def __init__(self, path, side, parsed=None, one_bridge=True, split=None, low_load=0.0):
        if side not in SIDES:
            raise ValueError(f"side must be p or n, got {side!r}")
        parsed = extracted.netlist(path) if parsed is None else parsed
        self.split = read_split(parsed, path, [side]) if split is None else split
        self.side = side
        self.low = f"lowtop_{side}"
        self.high = f"top_{side}"
        self.bottoms = [f"bot_{side}{branch}" for branch in range(self.split.branches)]
        self.wiring = parsed.wiring
        self.devices = parsed.devices
        self.capacitors = parsed.wiring + parsed.devices
        if not (np.isfinite(low_load) and low_load >= 0):
            raise NodalError(f"load on the low-side top plate must be a finite capacitance, got {low_load!r}")
        self.low_load = low_load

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
        return self.low if self.split.is_low(branch) else self.high

    def other_top(self, branch):
        return self.high if self.split.is_low(branch) else self.low

    def per_unit(self):
        return [
            Branch(branch, self.split.units(branch), self.top(branch),
                   _between(self.capacitors, bottom, self.top(branch)) / self.split.units(branch),
                   _between(self.capacitors, bottom, self.other_top(branch)))
            for branch, bottom in enumerate(self.bottoms)
        ]

    def weights(self, bridge=None, load=0.0):
        """Step of the high top plate for a unit step of each bottom plate, the top branch first, with load farads to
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
            [_touching(self.capacitors, self.low) - _between(self.capacitors, self.low, self.high) + joined + self.low_load,
             -joined],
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
        for first in range(self.split.branches):
            for second in range(first + 1, self.split.branches):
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


def sides(path, names=SIDES, corner="typ", one_bridge=True, split=None, low_loads=None):
    """Both halves of the array in a netlist, with the split read from it and checked against `split` if given, and
    each low-side top plate loaded by low_loads[side] farads where given."""
    parsed = extracted.netlist(path, corner)
    found = read_split(parsed, path, names)
    if split is not None and split != found:
        raise extracted.NetlistError(f"{path}: the array is split {found}, the specification {split}")
    low_loads = low_loads or {}
    return [Side(path, name, parsed, one_bridge, found, low_loads.get(name, 0.0)) for name in names]


def split_of(halves):
    splits = {half.split for half in halves}
    if len(splits) != 1:
        raise NodalError(f"the halves are split differently: {', '.join(sorted(map(str, splits)))}")
    return splits.pop()


def differential_weights(halves, bridge=None, load=0.0):
    return np.mean([half.weights(bridge, load) for half in halves], axis=0)


def exact_bridge(halves):
    """Bridge capacitance, the same on every half, at which the carry into the high array is one LSB."""
    drawn = np.mean([half.bridge for half in halves])
    split = split_of(halves)

    # solved in fF because brentq's absolute tolerance is far above a farad-scale root
    def carry(bridge_ff):
        return paper.carry_dnl(differential_weights(halves, bridge_ff * 1e-15), split)

    low, high = 0.5 * drawn * 1e15, 2.0 * drawn * 1e15
    at_low, at_high = carry(low), carry(high)
    if not np.sign(at_low) * np.sign(at_high) < 0:
        raise NodalError(
            f"no bridge between {low:.2f} and {high:.2f} fF makes the carry binary "
            f"(carry DNL {at_low:+.3f} and {at_high:+.3f} LSB at the ends)")
    return brentq(carry, low, high, xtol=1e-12) * 1e-15


def _weights(weights_msb_first, branches):
    weights = np.asarray(weights_msb_first, dtype=float)
    if weights.shape != (branches,) or not np.all(np.isfinite(weights)):
        raise NodalError(f"expected {branches} finite branch weights, got {weights_msb_first!r}")
    return weights


def transitions(weights_msb_first, branches=BRANCH_COUNT):
    """Input, in units of the weights, at which the code changes from c - 1 to c, for every code c above 0."""
    weights = _weights(weights_msb_first, branches)

    codes = np.arange(1, 2 ** (branches + 1))
    signs = 2 * ((codes[:, None] >> np.arange(branches, -1, -1)) & 1) - 1

    # decision j compares the input with the steps that decisions 0 to j - 1 applied
    thresholds = np.zeros((len(codes), branches + 1))
    thresholds[:, 1:] = np.cumsum(signs[:, :-1] * weights, axis=1)
    parting = branches - np.floor(np.log2(codes ^ (codes - 1))).astype(int)
    return thresholds[np.arange(len(codes)), parting]


def codes(inputs, weights_msb_first):
    """Output codes of the loop of Eq. (2) for the given inputs, with a decision of 1 where the input reaches the threshold."""
    weights = np.asarray(weights_msb_first, dtype=float)
    inputs = np.asarray(inputs, dtype=float)

    # thresholds summed in the order that transitions() sums them, so that an input equal to one is decided alike
    threshold = np.zeros(inputs.shape)
    code = np.zeros(inputs.shape, dtype=int)
    for depth in range(len(weights) + 1):
        decision = inputs >= threshold
        code = 2 * code + decision
        if depth < len(weights):
            threshold = threshold + np.where(decision, weights[depth], -weights[depth])
    return code


def edges(weights_msb_first, branches=BRANCH_COUNT):
    """Lowest input of each code above 0, found among the decision thresholds.

    Where a lower branch outweighs a higher one, codes go missing and the thresholds no longer
    rise with the code, so each edge is the first threshold at which the loop reaches that code.
    """
    levels = transitions(weights_msb_first, branches)
    ordered = np.unique(levels)
    reached = codes(ordered, weights_msb_first)
    if np.any(np.diff(reached) < 0):
        raise NodalError("the codes of the loop fall as the input rises")
    top = 2 ** (branches + 1) - 1
    found = np.searchsorted(reached, np.arange(1, top + 1), side="left")
    if found[-1] >= len(ordered):
        raise NodalError(f"the loop never reaches code {top}")
    return ordered[found]


def linearity(weights_msb_first, branches=BRANCH_COUNT):
    levels = edges(weights_msb_first, branches)
    count = 2 ** (branches + 1)

    # endpoint line taken about its midpoint so that mirrored codes get INL of exactly opposite sign
    lsb = (levels[-1] - levels[0]) / (count - 2)
    middle = (levels[-1] + levels[0]) / 2
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - middle) / lsb - (np.arange(1, count) - count / 2)

    return Linearity(levels, dnl, inl, _worst(dnl), _worst(inl))


def _worst(values):
    # codes of equal width in exact arithmetic differ by rounding, so the lowest code within TIE of the largest wins
    size = np.abs(values)
    index = int(np.flatnonzero(size >= size.max() - TIE)[0])
    return index + 1, float(values[index])
