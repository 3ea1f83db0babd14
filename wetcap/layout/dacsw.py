import klayout.db as db

from .. import dacsw as design, files
from . import layers as L
from .cdac import box, label, um, write
from .rows import VIA2, LayoutError, Row, assemble, on_grid

SIDES = design.SIDES
NMOS, PMOS = design.NMOS, design.PMOS

# nets that every branch cell carries, joined in the top cell
SHARED = ("conv", "vcm", "avdd", "avss")
FLANK = ("avdd", "avss")
TRUNKS = ("vcm", "avdd", "avss")

# a tap after this many devices of a row, so every n+ area stays well inside LU.b's 20 um
TAP_EVERY = 5

BRANCH_GAP = 2.0
TRUNK_WIDTH = 3.0
TRUNK_SPACE = 1.0
BUS_WIDTH = 0.3
BUS_PITCH = 3.0
BUS_CLEAR = 1.0
PAD = 0.4
VIA = 0.19
TOP_MARGIN = 2.0


def pairs(k, branch):
    """Devices of the p plate with their mirror images on the n plate."""
    return list(zip(design.plate(k, "p", branch), design.plate(k, "n", branch)))


def matched(k, branch):
    """Plate nets with their partners on the other side, the bottom plates first so that their spine lines are the
    outermost and their tracks the shortest. Nets of the shared decode stay off the list, because a gate there
    takes one of a pair and drives the other."""
    decoded = {net for device in design.decode(k) for net in device.nets}
    found = [(f"bot_p{k}", f"bot_n{k}")]
    for p, n in pairs(k, branch):
        for first, second in zip(p.nets, n.nets):
            if first != second and first not in decoded and (first, second) not in found:
                found.append((first, second))
    return tuple(found)


def with_taps(devices, net):
    """Devices of one side from its outer end, a tap at each end and after every few devices."""
    parts = [("tap", net)]
    for index, device in enumerate(devices):
        if index and index % TAP_EVERY == 0:
            parts.append(("tap", net))
        parts.append(("device", device))
    return parts + [("tap", net)]


def plan(k, branch):
    """Rows of one branch from the bottom up: the plate nmos and the plate pmos of both sides, mirrored about the
    spine, then the shared decode's pmos and nmos across the middle."""
    couples = pairs(k, branch)
    partner = {p.name: n for p, n in couples}

    def plate_row(model, tap_net, well):
        # the switches outermost, so that their nets take the tracks next to the row and the risers of their many
        # fingers stay short; the drivers and their logic follow towards the spine
        devices = [p for p, _ in reversed(couples) if p.model == model]
        left = with_taps(devices, tap_net)
        # a device of an even number of fingers has sources at both ends, so it is its own mirror image
        right = [part if part[0] == "tap" else ("flipped" if part[1].ng % 2 else "device", partner[part[1].name])
                 for part in reversed(left)]
        return Row([*left, ("spine", None), *right], well=well)

    def decode_row(model, tap_net, well):
        devices = [device for device in design.decode(k) if device.model == model]
        return Row(with_taps(devices, tap_net), well=well)

    return [
        plate_row(NMOS, "avss", False),
        plate_row(PMOS, "avdd", True),
        decode_row(PMOS, "avdd", True),
        decode_row(NMOS, "avss", False),
    ]


def ports(k):
    return ("conv", f"hi{k}", f"lo{k}", "vcm", f"bot_p{k}", f"bot_n{k}", "avdd", "avss")


def lines(layout, cell):
    """Metal3 spine line of every labelled port of a branch cell, as a box in um."""
    boxes = [shape.bbox().to_dtype(layout.dbu) for shape in cell.shapes(layout.layer(*L.pin(L.METAL3))).each()]
    found = {}
    for shape in cell.shapes(layout.layer(*L.text(L.METAL3))).each():
        point = shape.text.trans.disp.to_dtype(layout.dbu)
        inside = [b for b in boxes if b.contains(point)]
        if len(inside) != 1:
            raise LayoutError(f"the label {shape.text.string} of {cell.name} lies on {len(inside)} pin boxes")
        found[shape.text.string] = inside[0]
    return found


def vias(layout, cell, x):
    """Heights of the Via2 cuts on the spine line at x, in um."""
    found = set()
    for shape in cell.shapes(layout.layer(*VIA2)).each():
        centre = shape.bbox().center().to_dtype(layout.dbu)
        if abs(centre.x - x) < 1e-3:
            found.add(round(centre.y, 4))
    return sorted(found)


class Branch:
    """One branch drawn on its own, with its ports' lines and the heights of their vias."""

    def __init__(self, k, branch):
        self.k = k
        self.placements = {}
        self.layout, self.cell = assemble(f"dacsw_b{k}", plan(k, branch), ports(k), matched(k, branch),
                                          self.placements, spine="middle", flank=FLANK)
        self.lines = lines(self.layout, self.cell)
        self.vias = {net: vias(self.layout, self.cell, line.center().x) for net, line in self.lines.items()}
        self.bbox = self.cell.dbbox()


def stack(cell, layout, x, y, cuts=(L.VIA3, L.VIA4)):
    """Via3 from a Metal3 line, Via4 to Metal5 or both at (x, y), with a Metal4 pad and a Metal5 one above a Via4."""
    half = PAD / 2
    pads = (L.METAL4, L.METAL5) if L.VIA4 in cuts else (L.METAL4,)
    for spec in cuts:
        cell.shapes(layout.layer(*spec)).insert(box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))
    for spec in pads:
        cell.shapes(layout.layer(*spec)).insert(box(x - half, y - half, x + half, y + half))


def build(sizes, placements=None):
    """The switch banks: one cell a branch, branch 8 at the top next to the array and branch 0 at the bottom, their
    spines on one axis; conv joined on Metal3, the supplies and vcm on Metal5 trunks and each bottom plate led to the
    top edge on a Metal5 line, branch 8 innermost. placements, a dict, receives each device's box in the top cell."""
    if len(sizes) != design.BRANCHES:
        raise LayoutError(f"{len(sizes)} branches given, the switch banks have {design.BRANCHES}")
    branches = [Branch(k, branch) for k, branch in enumerate(sizes)]

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dacsw")

    # branch cells stacked on the x of their avdd lines
    axis = 0.0
    offsets = []
    y = 0.0
    for branch in branches:
        dx = on_grid(axis - branch.lines["avdd"].center().x)
        dy = on_grid(y - branch.bbox.bottom)
        offsets.append((dx, dy))
        y = dy + branch.bbox.top + BRANCH_GAP
    for net in SHARED:
        xs = {round(branch.lines[net].center().x + dx, 4) for branch, (dx, _) in zip(branches, offsets)}
        if len(xs) != 1:
            raise LayoutError(f"the {net} lines of the branches do not line up: {sorted(xs)}")
    shared_x = {net: branches[0].lines[net].center().x + offsets[0][0] for net in SHARED}

    for branch, (dx, dy) in zip(branches, offsets):
        for cell in branch.layout.each_cell():
            if cell.cell_index() != branch.cell.cell_index():
                cell.name = f"b{branch.k}_{cell.name}"
        cell = layout.create_cell(branch.cell.name)
        cell.copy_tree(branch.cell)
        # the top cell carries every label, so the branch cells keep none
        for spec in (L.pin(L.METAL3), L.text(L.METAL3)):
            cell.shapes(layout.layer(*spec)).clear()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(dx), um(dy))))
        if placements is not None:
            shift = db.DVector(dx, dy)
            for name, instances in branch.placements.items():
                placements[name] = [instance.dbbox().moved(shift) for instance in instances]

    def moved(branch, line):
        dx, dy = offsets[branch.k]
        return line.moved(db.DVector(dx, dy))

    edge = y - BRANCH_GAP + TOP_MARGIN
    metal3 = layout.layer(*L.METAL3)

    # conv on Metal3 through every branch, in a column that only conv's lines take
    conv = [moved(branch, branch.lines["conv"]) for branch in branches]
    x = shared_x["conv"]
    column = db.DBox(x - 0.15, min(line.bottom for line in conv), x + 0.15, max(line.top for line in conv))
    drawn = db.Region(top.begin_shapes_rec(metal3)) & db.Region(column.to_itype(layout.dbu))
    others = drawn - db.Region([line.to_itype(layout.dbu) for line in conv])
    if not others.is_empty():
        raise LayoutError("another net's Metal3 lies in the conv column")
    top.shapes(metal3).insert(column)
    label(top, layout, L.METAL3, "conv", x, column.top - 0.3, size=0.3)

    # vcm and the supplies on Metal5 trunks over the middle of the spine, avdd left, vcm in the middle and avss right;
    # each line is tied at its vias through a Metal4 jog to its trunk
    axis = (shared_x[FLANK[0]] + shared_x[FLANK[1]]) / 2
    trunk_x = {net: on_grid(axis + index * (TRUNK_WIDTH + TRUNK_SPACE))
               for index, net in zip((-1, 0, 1), (FLANK[0], "vcm", FLANK[1]))}
    metal4 = layout.layer(*L.METAL4)
    bottom = -TOP_MARGIN
    for net in TRUNKS:
        x, line_x = trunk_x[net], shared_x[net]
        for branch in branches:
            for via_y in branch.vias[net]:
                y = via_y + offsets[branch.k][1]
                # Via3 only at the line, whose x may lie under another trunk, and no Via3 under the trunk, where
                # another net's line may run
                stack(top, layout, line_x, y, cuts=(L.VIA3,))
                stack(top, layout, x, y, cuts=(L.VIA4,))
                top.shapes(metal4).insert(db.DBox(min(x, line_x), y - BUS_WIDTH / 2, max(x, line_x), y + BUS_WIDTH / 2))
        top.shapes(layout.layer(*L.METAL5)).insert(
            db.DBox(x - TRUNK_WIDTH / 2, bottom, x + TRUNK_WIDTH / 2, edge))
        label(top, layout, L.METAL5, net, x, edge - 1.0, size=0.4)

    # bottom plates on Metal5 to the top edge, branch 8 next to the spine and branch 0 outermost on each side
    metal5 = layout.layer(*L.METAL5)
    inner = {net: trunk_x[net] + sign * TRUNK_WIDTH / 2 for net, sign in zip(FLANK, (-1, 1))}
    for side, sign, flank in zip(SIDES, (-1, 1), FLANK):
        ends = [moved(branch, branch.lines[f"bot_{side}{branch.k}"]) for branch in branches]
        nearest = max(sign * line.center().x for line in ends)
        for branch, line in zip(branches, ends):
            k = branch.k
            x = on_grid(sign * (nearest + BUS_CLEAR + (design.BRANCHES - 1 - k) * BUS_PITCH))
            line_x = line.center().x
            if -sign * (inner[flank] - line_x) < PAD / 2 + TRUNK_SPACE:
                raise LayoutError(f"the bus of bot_{side}{k} meets the {flank} trunk")
            via_y = max(branch.vias[f"bot_{side}{k}"]) + offsets[k][1]
            top.shapes(metal5).insert(db.DBox(x - BUS_WIDTH / 2, via_y - BUS_WIDTH / 2, x + BUS_WIDTH / 2, edge))
            top.shapes(metal5).insert(db.DBox(min(x, line_x) - BUS_WIDTH / 2, via_y - BUS_WIDTH / 2,
                                              max(x, line_x) + BUS_WIDTH / 2, via_y + BUS_WIDTH / 2))
            stack(top, layout, line_x, via_y)
            label(top, layout, L.METAL5, f"bot_{side}{k}", x, edge - 0.3, size=0.3)

    # the register's inputs where each branch's line is
    for branch in branches:
        for net in (f"hi{branch.k}", f"lo{branch.k}"):
            line = moved(branch, branch.lines[net])
            top.shapes(metal3).insert(line)
            label(top, layout, L.METAL3, net, line.center().x, line.center().y, size=0.3)

    labelled = sorted(shape.text.string for spec in (L.METAL3, L.METAL5)
                      for shape in top.shapes(layout.layer(*L.text(spec))).each())
    if labelled != sorted(design.PORTS):
        missing = sorted(set(design.PORTS) - set(labelled))
        raise LayoutError(f"ports without a label: {', '.join(missing)}")
    return layout, top


def build_file(sizes, path):
    layout, _ = build(sizes)
    files.replace(path, lambda temporary: write(layout, temporary))
    return layout


# checks of the drawn cell

def unmirrored(placements, sizes, tolerance=0.001):
    """Pairs of plate devices whose boxes are not mirror images about the cell's axis, the median of the pairs'
    middles, as (p, n) names; a pair with a device missing or placed twice is counted too."""
    found, faults = [], []
    for k, branch in enumerate(sizes):
        for p, n in pairs(k, branch):
            if len(placements.get(p.name, ())) != 1 or len(placements.get(n.name, ())) != 1:
                faults.append((p.name, n.name))
            else:
                found.append(((p.name, n.name), placements[p.name][0], placements[n.name][0]))
    if not found:
        return faults
    middles = sorted((left.center().x + right.center().x) / 2 for _, left, right in found)
    axis = middles[len(middles) // 2]
    for names, left, right in found:
        if (abs((left.center().x + right.center().x) / 2 - axis) > tolerance
                or abs(left.center().y - right.center().y) > tolerance or abs(left.width() - right.width()) > tolerance
                or abs(left.height() - right.height()) > tolerance or left.center().x >= axis):
            faults.append(names)
    return faults


def bus_pins(layout, top):
    """Labels of the bottom plates on the top edge from the left, with their x in um."""
    found = [(shape.text.trans.disp.x * layout.dbu, shape.text.string)
             for shape in top.shapes(layout.layer(*L.text(L.METAL5))).each() if shape.text.string.startswith("bot_")]
    return [name for _, name in sorted(found)]


def bus_order_faults(names):
    """Where the bottom plates on the top edge stray from bot_p0 to bot_p8 and then bot_n8 to bot_n0."""
    expected = [f"bot_p{k}" for k in range(design.BRANCHES)] + [f"bot_n{k}" for k in reversed(range(design.BRANCHES))]
    if len(names) != len(expected):
        return [("count", len(names), len(expected))]
    return [(index, got, want) for index, (got, want) in enumerate(zip(names, expected)) if got != want]
