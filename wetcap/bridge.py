import dataclasses
import math
import re
import subprocess
from pathlib import Path

from . import array, build, decks, dnl, kit, nodal, paper, spice, top

EXTRACTIONS = 3
CONFIG = "signoff/sar10.toml"
CORNER = "tt"
FREQUENCY_HZ = 1e6
COUPLING_MAX_F = 1e-18
LOW_PLATES = tuple(f"lowtop_{side}" for side in nodal.SIDES)
PLATES = (*LOW_PLATES, *(f"top_{side}" for side in nodal.SIDES))


class BridgeError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Step:
    parasitic_ff: float
    drawn_ff: float
    exact_ff: float
    sampler_ff: float


@dataclasses.dataclass(frozen=True)
class Extraction:
    exact_ff: float
    sampler_ff: float = 0.0


def with_parasitic(spec, parasitic_ff):
    return dataclasses.replace(spec, bridge_parasitic_ff=round(parasitic_ff, 2))


def grid_step_ff(spec):
    """Capacitance of one grid step of the bridge's width, the side that the bridge grows in."""
    sizes = array.sizes(spec)
    width, length = sizes["bridge_w_um"], sizes["bridge_l_um"]
    return kit.mim_cap_ff(width + spec.grid_um, length, spec.kit) - kit.mim_cap_ff(width, length, spec.kit)


def correct(spec, extract, extractions=EXTRACTIONS):
    """Low-side parasitic for Eq. (9), from at most `extractions` extractions at tt.

    Each extraction gives the exact bridge of the drawn array with the sampler's load on its low-side top plates,
    and the parasitic is taken in the sense of Eq. (9), (2^low_bits - 1) (Cbridge - Cu), which is 15 (Cbridge - Cu)
    at 4 + 5, so it holds the array's wiring and the sampler's reset switch with its wiring alike. The loop
    stops once the drawn bridge moves by less than one grid step, and never looks at the residual
    gain error of the other corners, which the wiring leaves whatever the bridge. Without that, the value after the last extraction is
    returned, unextracted, with settled False.
    """
    steps = []
    current = spec
    for _ in range(extractions):
        found = extract(current)
        steps.append(Step(current.bridge_parasitic_ff, array.sizes(current)["bridge_ff"], found.exact_ff, found.sampler_ff))
        following = with_parasitic(spec, spec.low_units * (found.exact_ff - spec.unit_cap_ff))
        if abs(array.sizes(following)["bridge_ff"] - array.sizes(current)["bridge_ff"]) < grid_step_ff(current):
            return current, steps, True
        current = following
    return current, steps, False


def sampler_load(netlist, folder, corner=CORNER):
    """Capacitance in farads that the sampler, holding with trk low, puts on each low-side top plate, from an AC
    analysis of its netlist with every other port at an AC ground.

    The bridge is solved with this load to ground alone, so a coupling from a low-side top plate to another top plate
    past a thousandth of a femtofarad fails."""
    try:
        ports = top.ports_of(netlist, "sampler")
    except top.TopError as error:
        raise BridgeError(str(error)) from None
    try:
        entry = decks.corner(corner)
        header = decks.header(entry)
    except decks.DeckError as error:
        raise BridgeError(str(error)) from None

    levels = {**dnl.HELD, "avdd": entry["vdd"]}
    loose = [port for port in ports if port not in (*levels, *PLATES)]
    if loose or any(plate not in ports for plate in PLATES):
        raise BridgeError(f"{netlist}: the sampler's ports {' '.join(ports)} are not those that the bridge reads")

    # each low-side top plate stepped alone, every other plate held at AC ground
    lines = [f"* sampler's load on the top plates, held, at {corner}", header,
             f".include {Path(netlist).resolve()}", f"xsampler {' '.join(ports)} sampler"]
    lines += [f"v{port} {port} 0 dc {levels[port]!r}" for port in ports if port in levels]
    lines += [f"v{plate} {plate} 0 dc {dnl.VCM_V!r} ac 0" for plate in PLATES]
    lines += [".control", "set noaskquit", "set numdgt=12"]
    for plate in LOW_PLATES:
        lines += [f"alter @v{plate}[acmag] = 1", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"]
        lines += [line for other in PLATES for line in (
            f"let load_{plate}_{other} = -imag(i(v{other})) / (2 * pi * {FREQUENCY_HZ:g})",
            f"print load_{plate}_{other}")]
        lines += [f"alter @v{plate}[acmag] = 0"]
    lines += ["quit", ".endc", ".end", ""]

    names = [f"load_{plate}_{other}" for plate in LOW_PLATES for other in PLATES]
    try:
        values = spice.figures(spice.run("\n".join(lines), folder, "sampler_load"), names, "sampler load")
    except spice.SpiceError as error:
        raise BridgeError(str(error)) from None

    loads = {side: values[f"load_lowtop_{side}_lowtop_{side}"] for side in nodal.SIDES}
    if not all(math.isfinite(load) and load > 0 for load in loads.values()):
        raise BridgeError(f"{netlist}: the sampler puts no capacitance on the low-side top plates ({loads})")
    coupling = max(abs(values[f"load_{plate}_{other}"]) for plate in LOW_PLATES for other in PLATES if other != plate)
    if coupling > COUPLING_MAX_F:
        raise BridgeError(f"{netlist}: the sampler couples {coupling * 1e15:.4f} fF from a low-side top plate to another "
                          "top plate")
    return loads


# the steps that the array, the sampler and what the sampler is sized from need not wait for
AFTER_SAMPLER = ("layout dacsw", "selfclk", "layout selfclk", "extract selfclk", "selfclk wiring", "sarlogic", "sar10")


def extract_exact(spec, out="build", config=CONFIG):
    """Builds the array and the sampler into `out` with every step that they are sized from, extracts them with
    signoff and returns the exact bridge of the array, with the held sampler on its low-side top plates, and the
    sampler's load, both in fF."""
    needed = [name for name, _ in build.steps(spec, out) if name not in AFTER_SAMPLER]
    build.run(spec, out, echo=lambda line: None, only=needed)
    run = subprocess.run(["signoff", "extract", config, "cdac", "sampler"], capture_output=True, text=True)
    if run.returncode != 0:
        raise BridgeError(f"signoff extract failed: {(run.stdout + run.stderr).strip().splitlines()[-1:]}")
    loads = sampler_load(Path(out) / "extracted" / "sampler.spice", Path(out) / "bridge")
    halves = nodal.sides(Path(out) / "extracted" / "cdac.spice", split=paper.Split.of(spec), low_loads=loads)
    return Extraction(nodal.exact_bridge(halves) * 1e15, sum(loads.values()) / len(loads) * 1e15)


def write(path, parasitic_ff):
    text = Path(path).read_text()
    line = re.compile(r"^bridge_parasitic_ff = .*$", re.M)
    if len(line.findall(text)) != 1:
        raise BridgeError(f"{path}: expected one line bridge_parasitic_ff = ...")
    Path(path).write_text(line.sub(f"bridge_parasitic_ff = {parasitic_ff:.2f}", text))
