from dataclasses import dataclass

from . import kit

SIDES = ("p", "n")
ROWS = ("dummy", "low", "bridge", "high", "dummy")


@dataclass(frozen=True)
class Slot:
    row: int
    column: int
    role: str  # "unit", "bridge" or "dummy"
    branch: int | None = None


def nested(count, first_branch):
    """Branch of each used slot of a row, listed from the centre outwards and symmetric about it.

    The smallest branch takes the centre, the next the two slots beside it, and so on, so
    every branch has its centroid on the row's centre.
    """
    order = [first_branch]
    branch = first_branch + 1
    size = 2
    while len(order) < count:
        order += [branch] * size
        branch += 1
        size *= 2
    return order[:count]


def slots(spec):
    columns = spec.row_units
    centre = columns // 2
    placed = []
    for row, kind in enumerate(ROWS):
        used = {}
        if kind == "low":
            branches = nested(spec.low_units, 0)
        elif kind == "high":
            branches = nested(spec.high_units, spec.low_bits)
        else:
            branches = []
        # centre first, then right and left alternately
        offsets = [0]
        for step in range(1, columns):
            offsets += [step, -step]
        if branches:
            used[centre] = branches[0]
            for index, branch in enumerate(branches[1:]):
                used[centre + offsets[index + 1]] = branch
        for column in range(columns):
            if kind == "bridge" and column == centre:
                placed.append(Slot(row, column, "bridge"))
            elif column in used:
                placed.append(Slot(row, column, "unit", used[column]))
            else:
                placed.append(Slot(row, column, "dummy"))
    return placed


def sizes(spec):
    """Drawn sides of the unit and the bridge in um, and their capacitance in fF."""
    unit = kit.mim_side_um(spec.unit_cap_ff, spec.grid_um, spec.kit)
    bridge = kit.mim_side_um(spec.bridge_cap_ff, spec.grid_um, spec.kit)
    return {
        "unit_um": unit,
        "bridge_um": bridge,
        "unit_ff": kit.mim_cap_ff(unit, unit, spec.kit),
        "bridge_ff": kit.mim_cap_ff(bridge, bridge, spec.kit),
    }


def ports(spec):
    names = ["top_p", "top_n"]
    count = spec.low_bits + spec.high_bits
    for side in SIDES:
        names += [f"bot_{side}{k}" for k in range(count)]
    return names + ["avss"]
