import math
import re
from typing import NamedTuple

import numpy as np

from . import nodal, paper
from .kit import KitError, mim_cap_ff, mim_side_um, mim_width_um, model_dir

MODEL = "capacitors_mod_mismatch.lib"
SEEDS = range(1, 41)
GRID_FF = range(20, 101)
TABLE_FF = (20, 30, 40, 50, 60, 70, 80)
TARGET_LSB = 0.35
LOW_PARASITIC_FF = 39.9
HIGH_PARASITIC_FF = 79.8
BOLTZMANN = 1.380649e-23

# the study is drawn for the product's split with the wiring of its extraction
SPLIT = paper.SPLIT

# units of each side, branch 0 first, then the bridge as the last draw
UNIT_BRANCH = np.repeat(np.arange(SPLIT.branches), [SPLIT.units(branch) for branch in range(SPLIT.branches)])
DRAWS = len(UNIT_BRANCH) + 1

NUMBER = r"([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)"
SUBCIRCUIT = re.compile(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends\s+cap_cmim\b", re.S | re.M | re.I)
SPREAD = re.compile(rf"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*{NUMBER}\s*,\s*\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*{NUMBER}\s*\)\s*\)'")
SWITCH = re.compile(r"^\.param\s+mm_ok\s*=\s*1\s*$", re.M | re.I)
SCALE = re.compile(r"\bscale\s*=\s*'[^']*'")
AREA_LAW = re.compile(rf"scale\s*=\s*'\(\s*1\s*\+\s*\(\s*cap_carea_mm\s*-\s*1\s*\)\s*/\s*sqrt\(\s*l\s*\*\s*w\s*\*\s*{NUMBER}\s*\)\s*\)'")


class MismatchError(ValueError):
    pass


class Law(NamedTuple):
    spread: float
    area_scale: float

    def sigma(self, width_um, length_um):
        # the kit's expression takes l and w in metres
        return self.spread / math.sqrt(width_um * 1e-6 * length_um * 1e-6 * self.area_scale)


class Drawn(NamedTuple):
    target_ff: float
    side_um: float
    unit_ff: float
    sigma: float
    bridge_ff: float
    bridge_width_um: float
    bridge_sigma: float


class Sample(NamedTuple):
    seed: int
    dnl_code: int
    dnl: float
    inl_code: int
    inl: float


class MonteCarlo(NamedTuple):
    drawn: Drawn
    samples: list
    dnl: np.ndarray

    @property
    def largest_dnl(self):
        return np.array([abs(sample.dnl) for sample in self.samples])

    @property
    def largest_inl(self):
        return np.array([abs(sample.inl) for sample in self.samples])

    @property
    def worst_dnl(self):
        return float(self.largest_dnl.max())

    @property
    def worst_inl(self):
        return float(self.largest_inl.max())


class Choice(NamedTuple):
    unit_ff: float
    worst_lsb: float
    below_ff: float
    below_lsb: float


def law(kit="ihp-sg13g2"):
    """Relative sigma of cap_cmim at 1 um2 and the area law, as the kit's mismatch model writes them."""
    path = model_dir(kit) / MODEL
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read the cap_cmim mismatch model {path}: {error.strerror}") from None

    block = SUBCIRCUIT.search(text)
    if not block:
        raise KitError(f"{path}: no cap_cmim subcircuit")
    spread = SPREAD.search(block.group(1))
    laws = [AREA_LAW.fullmatch(scale) for scale in SCALE.findall(block.group(1))]
    if not spread or not laws or not all(laws):
        raise KitError(f"{path}: cap_cmim mismatch not in the form agauss(1, spread, ...) with scale 1 + (cap_carea_mm - 1) / sqrt(l*w*k)")
    scales = {float(match.group(1)) for match in laws}
    if len(scales) != 1:
        raise KitError(f"{path}: cap_cmim scales its mismatch by different area laws")

    # agauss(nominal, variation, sigmas) has a standard deviation of variation / sigmas
    variation, sigmas = float(spread.group(1)), float(spread.group(2))
    if not sigmas > 0 or not SWITCH.search(block.group(1)):
        raise KitError(f"{path}: cap_cmim mismatch is switched off (mm_ok not 1 or agauss at {sigmas} sigma)")
    return Law(variation / sigmas, scales.pop())


def relative_sigma(width_um, length_um, kit="ihp-sg13g2"):
    if not (width_um > 0 and length_um > 0):
        raise MismatchError(f"cap_cmim width and length must be positive, got {width_um!r} and {length_um!r}")
    return law(kit).sigma(width_um, length_um)


def drawn(target_ff, grid_um, low_parasitic_ff=LOW_PARASITIC_FF, kit="ihp-sg13g2"):
    side = mim_side_um(target_ff, grid_um, kit)
    unit = mim_cap_ff(side, side, kit)
    bridge = paper.binary_bridge(unit, low_parasitic_ff, SPLIT)

    # the bridge keeps the unit's length and is as wide as the grid allows
    width = mim_width_um(bridge, side, grid_um, kit)
    return Drawn(target_ff, side, unit, relative_sigma(side, side, kit), bridge, width, relative_sigma(width, side, kit))


def draws(seeds=SEEDS):
    """Standard-normal draws of every unit and the bridge of both sides, one row of samples a seed."""
    return np.array([np.random.default_rng(seed).standard_normal((len(nodal.SIDES), DRAWS)) for seed in seeds])


def sample_linearity(unit_ff, bridge_ff, errors, low_parasitic_ff, high_parasitic_ff):
    """DNL and INL of the differential weights with the relative errors of every unit and bridge (sides by DRAWS)."""
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (len(nodal.SIDES), DRAWS):
        raise MismatchError(f"expected errors of shape {(len(nodal.SIDES), DRAWS)}, got {errors.shape}")

    weights = []
    for side in errors:
        branches = np.bincount(UNIT_BRANCH, weights=unit_ff * (1 + side[:-1]), minlength=SPLIT.branches)
        weights.append(paper.network_weights(branches[::-1], bridge_ff * (1 + side[-1]), low_parasitic_ff, high_parasitic_ff,
                                             SPLIT))
    return nodal.linearity(np.mean(weights, axis=0), SPLIT.branches)


def monte_carlo(target_ff, grid_um, seeds=SEEDS, low_parasitic_ff=LOW_PARASITIC_FF, high_parasitic_ff=HIGH_PARASITIC_FF,
                kit="ihp-sg13g2"):
    """Largest DNL and INL of the split array over fixed seeds, for the square unit drawn nearest target_ff.

    Every unit of both sides and the bridge is drawn on its own from the kit's mismatch law, and the
    same standard-normal draws serve every unit size. The bridge is the exact one of the nominal
    array. The top-plate wiring to ground is fixed at the given values of the current extraction
    and does not scale with the unit, and no other wiring is modelled.
    """
    seeds = list(seeds)
    if not seeds:
        raise MismatchError("no seeds given")
    unit = drawn(target_ff, grid_um, low_parasitic_ff, kit)
    scale = np.array([unit.sigma] * (DRAWS - 1) + [unit.bridge_sigma])

    samples, dnl = [], []
    for seed, normals in zip(seeds, draws(seeds)):
        result = sample_linearity(unit.unit_ff, unit.bridge_ff, scale * normals, low_parasitic_ff, high_parasitic_ff)
        samples.append(Sample(seed, *result.worst_dnl, *result.worst_inl))
        dnl.append(result.dnl)
    return MonteCarlo(unit, samples, np.array(dnl))


def choose(worst_of, grid=GRID_FF, target=TARGET_LSB):
    """Smallest grid unit whose worst sample stays at or under target, tried from the bottom up."""
    below = (None, None)
    for unit in grid:
        worst = worst_of(unit)
        if worst <= target:
            return Choice(unit, worst, *below)
        below = (unit, worst)
    if below[0] is None:
        raise MismatchError("empty grid of unit capacitors")
    raise MismatchError(f"no unit up to {below[0]} fF keeps the worst |DNL| at or under {target} LSB ({below[1]:.3f} LSB there)")


def sampling_noise_v(unit_ff, celsius=125.0):
    """Differential kT/C noise of the two sampling capacitances of 32 units each."""
    capacitance = paper.top_plate_capacitance_paper(unit_ff * 1e-15)
    return math.sqrt(2 * BOLTZMANN * (celsius + 273.15) / capacitance)
