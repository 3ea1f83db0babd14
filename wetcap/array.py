from dataclasses import dataclass

from . import kit, paper

SIDES = ("p", "n")
ROWS = ("dummy", "low", "dummy", "high", "dummy")


@dataclass(frozen=True)
class Slot:
    row: int
    column: int
    role: str  # "unit", "flank", "bridge" or "dummy"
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
    """Every site of one half, with the inner edge on the right.

    The high row holds its units between two flanks, shorted sites with both plates on
    top_SIDE, so the two end units see the same neighbours as every other high unit. The
    bridge stands beyond the inner flank, one column outside the array. The low units sit
    towards the inner end, one dummy short of it, which keeps the route from their top
    plates to the bridge short.
    """
    columns = spec.row_units
    high = array_row("high")
    placed = []
    for row, kind in enumerate(ROWS):
        used = {}
        if kind in ("low", "high"):
            if kind == "low":
                branches = nested(spec.low_units, 0)
                centre = columns - 2 - spec.low_units // 2
            else:
                branches = nested(spec.high_units, spec.low_bits)
                centre = columns // 2
            offsets = [0]
            for step in range(1, columns):
                offsets += [step, -step]
            for offset, branch in zip(offsets, branches):
                used[centre + offset] = branch
        first, last = min(used, default=0), max(used, default=0)
        for column in range(columns):
            if column in used:
                placed.append(Slot(row, column, "unit", used[column]))
            elif row == high and column in (first - 1, last + 1):
                placed.append(Slot(row, column, "flank"))
            else:
                placed.append(Slot(row, column, "dummy"))
    placed.append(Slot(high, columns, "bridge"))
    return placed


def array_row(kind):
    return ROWS.index(kind)


def bridge_ff(spec):
    return paper.binary_bridge(spec.unit_cap_ff, spec.bridge_parasitic_ff, paper.Split.of(spec))


def sizes(spec):
    """Drawn sides of the unit and the bridge in um, and their capacitance in fF.

    The bridge keeps the unit's height and grows in width only, away from the array.
    """
    unit = kit.mim_side_um(spec.unit_cap_ff, spec.grid_um, spec.kit)
    width = kit.mim_width_um(bridge_ff(spec), unit, spec.grid_um, spec.kit)
    return {
        "unit_um": unit,
        "bridge_w_um": width,
        "bridge_l_um": unit,
        "unit_ff": kit.mim_cap_ff(unit, unit, spec.kit),
        "bridge_ff": kit.mim_cap_ff(width, unit, spec.kit),
    }


def mim_area_um2(spec):
    """MIM area of both halves, every site of the rows and the two bridges."""
    drawn = sizes(spec)
    sites = len(SIDES) * len(ROWS) * spec.row_units
    return sites * drawn["unit_um"] ** 2 + len(SIDES) * drawn["bridge_w_um"] * drawn["bridge_l_um"]


def ports(spec):
    names = ["top_p", "top_n"]
    count = spec.low_bits + spec.high_bits
    for side in SIDES:
        names += [f"bot_{side}{k}" for k in range(count)]
    return names + [f"lowtop_{side}" for side in SIDES] + ["avss"]
