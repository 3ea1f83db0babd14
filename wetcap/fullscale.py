import math
import tomllib
from pathlib import Path

import numpy as np

from . import comparator, nodal, paper

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sar10.limits.toml"
COMPARATOR = ROOT / "build" / "comparator" / "design.json"


def corner(name, limits=LIMITS):
    """Supply and capacitance corner of one corner of the specification table."""
    try:
        corners = tomllib.loads(Path(limits).read_text())["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise ValueError(f"{limits}: no corner table ({error})") from None
    for entry in corners:
        if entry.get("name") == name:
            return {"vdd": float(entry["vdd"]), "cap": entry.get("cap", "typ")}
    raise ValueError(f"{limits}: no corner named {name!r}")


def gain(path, cap="typ", *, load):
    """g of the extracted array at a capacitance corner with load farads on each high-side top plate (the
    comparator's input), the sum of its differential weights.

    This is Ctotal / (Ctotal + Cparasitic,top + Cin) with the charge of the low-side wiring left out
    of Ctotal, because no bottom plate drives it.
    """
    return float(nodal.differential_weights(nodal.sides(path, corner=cap), load=load).sum())


def full_scale_pp(path, name, limits=LIMITS, design=COMPARATOR):
    """Differential full scale 2 g (avdd - avss) at a corner, with avss at 0 V and the comparator's input
    capacitance at the full-scale input at that corner from its record."""
    conditions = corner(name, limits)
    try:
        load = comparator.full_scale_f(design, name)
    except comparator.ComparatorError as error:
        raise ValueError(str(error)) from None
    return paper.full_scale_pp(conditions["vdd"], 0.0, gain(path, conditions["cap"], load=load))


def peak(full_scale, backoff_db):
    return full_scale / 2 * 10 ** (-backoff_db / 20)


def clips(amplitude, vref_span, weights_msb_first):
    """True where a sine of this peak leaves the converter's range.

    The range ends at the outer edge of code 1023, where the last residue of the loop of
    Eq. (2) reaches one LSB, and likewise below code 0.
    """
    weights = np.asarray(weights_msb_first, dtype=float)
    if not math.isfinite(amplitude) or amplitude < 0:
        raise ValueError(f"amplitude must be a finite positive number, got {amplitude!r}")
    residue = amplitude
    decision = 1
    for weight in weights:
        residue -= decision * weight * vref_span
        decision = 1 if residue > 0 else -1
    return residue > weights[-1] * vref_span
