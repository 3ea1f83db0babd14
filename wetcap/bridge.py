import dataclasses
import re
import subprocess
from pathlib import Path

from . import array, build, kit, nodal, paper

EXTRACTIONS = 3
CONFIG = "signoff/sar10.toml"


class BridgeError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Step:
    parasitic_ff: float
    drawn_ff: float
    exact_ff: float


def with_parasitic(spec, parasitic_ff):
    return dataclasses.replace(spec, bridge_parasitic_ff=round(parasitic_ff, 2))


def grid_step_ff(spec):
    """Capacitance of one grid step of the bridge's width, the side that the bridge grows in."""
    sizes = array.sizes(spec)
    width, length = sizes["bridge_w_um"], sizes["bridge_l_um"]
    return kit.mim_cap_ff(width + spec.grid_um, length, spec.kit) - kit.mim_cap_ff(width, length, spec.kit)


def correct(spec, extract, extractions=EXTRACTIONS):
    """Low-side parasitic for Eq. (9), from at most `extractions` extractions at tt.

    Each extraction gives the exact bridge of the drawn array, and the parasitic is taken in the
    sense of Eq. (9), (2^low_bits - 1) (Cbridge - Cu), which is 15 (Cbridge - Cu) at 4 + 5. The loop
    stops once the drawn bridge moves by less than one grid step, and never looks at the residual
    gain error of the other corners, which the wiring leaves whatever the bridge. Without that, the value after the last extraction is
    returned, unextracted, with settled False.
    """
    steps = []
    current = spec
    for _ in range(extractions):
        exact_ff = extract(current)
        steps.append(Step(current.bridge_parasitic_ff, array.sizes(current)["bridge_ff"], exact_ff))
        following = with_parasitic(spec, spec.low_units * (exact_ff - spec.unit_cap_ff))
        if abs(array.sizes(following)["bridge_ff"] - array.sizes(current)["bridge_ff"]) < grid_step_ff(current):
            return current, steps, True
        current = following
    return current, steps, False


def extract_exact(spec, out="build", config=CONFIG):
    """Builds the array into `out`, extracts it with signoff and returns its exact bridge in fF."""
    build.run(spec, out, echo=lambda line: None)
    run = subprocess.run(["signoff", "extract", config, "cdac"], capture_output=True, text=True)
    if run.returncode != 0:
        raise BridgeError(f"signoff extract failed: {(run.stdout + run.stderr).strip().splitlines()[-1:]}")
    return nodal.exact_bridge(nodal.sides(Path(out) / "extracted" / "cdac.spice", split=paper.Split.of(spec))) * 1e15


def write(path, parasitic_ff):
    text = Path(path).read_text()
    line = re.compile(r"^bridge_parasitic_ff = .*$", re.M)
    if len(line.findall(text)) != 1:
        raise BridgeError(f"{path}: expected one line bridge_parasitic_ff = ...")
    Path(path).write_text(line.sub(f"bridge_parasitic_ff = {parasitic_ff:.2f}", text))
