from dataclasses import dataclass, field

import klayout.db as db

from .. import kit
from . import layers as L
from .cdac import Cmim, box, um

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
NWELL = (31, 0)
SUBSTRATE = (40, 0)

# spacings between devices of a row and around the guard ring
GAP = 0.6
RING = 0.5
RING_CLEAR = 1.0
CONTACT_PITCH = 0.6

# gate contacts above the active area
PAD_FROM_ACTIV = 0.25
POLY_PAD = 0.3
CONT_SIZE = 0.16
M1_WIDTH = 0.16

# channel tracks below each row (sources and drains) and above it (gates)
TRACK = 0.3
TRACK_PITCH = 0.7
# Metal3 to Metal5 pieces of at least 0.144 um2
STACK_PAD = 0.4
SPINE_MIN = 0.6
CHANNEL_EDGE = 0.5
VIA = 0.19
VIA_PAD_LONG = 0.29
VIA_PAD_SHORT = 0.21
SPINE_PITCH = 0.8
SPINE_CLEAR = 1.5

# taps
TAP = 0.8
TAP_PSD = 0.03
WELL_OVER_PMOS = 0.31
PSD_OVER_PMOS_X = 0.18
PSD_OVER_PMOS_Y = 0.30

# capacitors: TopMetal1 lead from the top plate to a TopVia1 beside the plate
TM1_LEAD = 1.64
TV1 = 0.42
TV1_M5 = 0.1
TV1_TM1 = 0.42
TV1_CLEAR = 1.0

# tracks closer than this at the same height are refused
TRACK_SPACE = 0.3


class LayoutError(Exception):
    pass


def on_grid(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


@dataclass
class Terminal:
    net: str
    x: float
    y: float
    side: str          # "low" reaches the channel below the row, "high" the one above
    layer: str = "metal1"


@dataclass
class Placed:
    name: str
    terminals: list = field(default_factory=list)
    left: float = 0.0
    right: float = 0.0
    kind: str = ""


class Builder:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.pcells = {}
        self.instances = {}

    def shape(self, spec, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*spec)).insert(box(*(on_grid(value) for value in (x1, y1, x2, y2))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            proxy = self.layout.create_cell(name, "SG13_dev", params)
            if proxy is None:
                raise kit.KitError(f"the SG13_dev {name} PCell could not be placed")
            static = self.layout.cell(self.layout.convert_cell_to_static(proxy.cell_index()))
            static.name = f"{name}_{len(self.pcells)}"
            self.layout.delete_cell(proxy.cell_index())
            self.pcells[key] = static
        return self.pcells[key]

    def boxes(self, cell, spec):
        found = []
        iterator = cell.begin_shapes_rec(self.layout.layer(*spec))
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon():
                found.append(shape.bbox().transformed(iterator.trans()))
            iterator.next()
        return sorted({(b.left, b.bottom, b.right, b.top) for b in found})

    def insert(self, cell, x, y, name=None):
        instance = self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
        if name is not None:
            self.instances.setdefault(name, []).append(instance)
        return instance


def mos(builder, device, x, y, flipped=False):
    """One kit transistor with its activ's lower left corner at (x, y), with a contact on every gate; a flipped one
    has its drain on the left, the mirror image of an unflipped one."""
    kind = "nmos" if device.model.endswith("nmos") else "pmos"
    name = kind + ("HV" if "_hv_" in device.model else "")
    cell = builder.pcell(name, {"w": f"{device.w_um:.3f}u", "l": f"{device.l_um:.3f}u", "ng": str(device.ng)})
    activ = builder.boxes(cell, ACTIV)
    outline = (min(b[0] for b in activ), min(b[1] for b in activ), max(b[2] for b in activ), max(b[3] for b in activ))
    height = (outline[3] - outline[1]) / 1000
    # a device narrower than a contact has its contacts on wider pads at its ends, and its Metal1 short of the pads
    contacts = builder.boxes(cell, CONT)
    stripes = sorted({(b[0], b[1]) for b in builder.boxes(cell, METAL1)
                      if any(b[0] <= c[0] and c[2] <= b[2] and b[1] <= c[1] and c[3] <= b[3] for c in contacts)})
    gates = sorted({(b[0], b[2]) for b in builder.boxes(cell, GATPOLY)})
    if len(stripes) != device.ng + 1 or len(gates) != device.ng:
        raise LayoutError(f"{device.name}: the {name} PCell drew {len(stripes)} contact stripes and {len(gates)} gates "
                          f"for {device.ng} fingers")
    origin_x, origin_y = x - outline[0] / 1000, y - outline[1] / 1000
    builder.insert(cell, origin_x, origin_y, device.name)

    drain, gate, source, _ = device.nets
    placed = Placed(device.name, kind=kind, left=x, right=x + (outline[2] - outline[0]) / 1000)
    for index, (left, bottom) in enumerate(stripes):
        centre = origin_x + left / 1000 + M1_WIDTH / 2
        placed.terminals.append(Terminal(source if (index % 2 == 0) != flipped else drain, centre,
                                         origin_y + bottom / 1000, "low"))

    top = y + height
    for first, last in gates:
        x1, x2 = origin_x + first / 1000, origin_x + last / 1000
        centre = (x1 + x2) / 2
        pad = top + PAD_FROM_ACTIV
        builder.shape(GATPOLY, x1, top, x2, pad)
        builder.shape(GATPOLY, centre - POLY_PAD / 2, pad, centre + POLY_PAD / 2, pad + POLY_PAD)
        middle = pad + POLY_PAD / 2
        builder.shape(CONT, centre - CONT_SIZE / 2, middle - CONT_SIZE / 2, centre + CONT_SIZE / 2, middle + CONT_SIZE / 2)
        builder.shape(METAL1, centre - M1_WIDTH / 2, middle - CONT_SIZE / 2 - 0.05, centre + M1_WIDTH / 2,
                      middle + CONT_SIZE / 2 + 0.05)
        placed.terminals.append(Terminal(gate, centre, middle + CONT_SIZE / 2 + 0.05, "high"))
    return placed, height


def tap(builder, net, x, y, well):
    """A substrate tie (p+ in the substrate) or a well tie (n+ in the NWell) of four contacts."""
    builder.shape(ACTIV, x, y, x + TAP, y + TAP)
    builder.shape(METAL1, x, y, x + TAP, y + TAP)
    for column in (0.14, 0.5):
        for row in (0.14, 0.5):
            builder.shape(CONT, x + column, y + row, x + column + CONT_SIZE, y + row + CONT_SIZE)
    if not well:
        builder.shape(PSD, x - TAP_PSD, y - TAP_PSD, x + TAP + TAP_PSD, y + TAP + TAP_PSD)
        builder.shape(SUBSTRATE, x, y, x + TAP, y + TAP)
    placed = Placed(f"tap {net}", kind="tap", left=x, right=x + TAP)
    placed.terminals.append(Terminal(net, x + TAP / 2, y, "low"))
    return placed, TAP


def resistor(builder, device, x, y, flipped=False):
    """An rppd standing upright, its avdd end at the top; a flipped one is turned upside down."""
    cell = builder.pcell("rppd", {"w": f"{device.w_um:.3f}u", "l": f"{device.l_um:.3f}u"})
    pins = builder.boxes(cell, METAL1)
    if len(pins) != 2:
        raise LayoutError(f"{device.name}: the rppd PCell drew {len(pins)} Metal1 pins")
    low, high = pins
    outline = cell.bbox()
    top, bottom, _ = device.nets
    placed = Placed(device.name, kind="rppd", left=x, right=x + outline.width() / 1000)
    origin_x = x - outline.left / 1000
    if flipped:
        origin_y = y + outline.top / 1000
        builder.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, um(origin_x), um(origin_y))))
        placed.terminals.append(Terminal(top, origin_x + (high[0] + high[2]) / 2000, origin_y - high[3] / 1000, "low"))
        placed.terminals.append(Terminal(bottom, origin_x + (low[0] + low[2]) / 2000, origin_y - low[1] / 1000,
                                         "high"))
        return placed, outline.height() / 1000
    origin_y = y - outline.bottom / 1000
    builder.insert(cell, origin_x, origin_y)
    placed.terminals.append(Terminal(bottom, origin_x + (low[0] + low[2]) / 2000, origin_y + low[1] / 1000, "low"))
    placed.terminals.append(Terminal(top, origin_x + (high[0] + high[2]) / 2000, origin_y + high[3] / 1000, "high"))
    return placed, outline.height() / 1000


def capacitor(builder, device, x, y):
    """A cap_cmim with its bottom plate led down on Metal5 and its top plate up through TopMetal1 and a TopVia1."""
    mim = Cmim(builder.layout, device.w_um, device.l_um, f"cmim_{device.name}")
    bottom_edge = y + 1.0
    instance = builder.cell.insert(db.CellInstArray(mim.cell.cell_index(),
                                                    db.Trans(um(x) - mim.origin.x, um(bottom_edge) - mim.origin.y)))
    builder.instances.setdefault(device.name, []).append(instance)
    top, bottom = device.nets
    centre = on_grid(x + mim.width / 2)
    plate_top = bottom_edge + mim.height

    # top plate: TopMetal1 lead to a TopVia1 and Metal5 landing clear of the bottom plate
    via_y = on_grid(plate_top + TV1_CLEAR + TV1 / 2)
    builder.shape(L.TOPMETAL1, centre - TM1_LEAD / 2, plate_top - mim.border - 0.5, centre + TM1_LEAD / 2,
                  via_y + TV1 / 2 + TV1_TM1)
    builder.shape(L.TOPVIA1, centre - TV1 / 2, via_y - TV1 / 2, centre + TV1 / 2, via_y + TV1 / 2)
    half = TV1 / 2 + TV1_M5
    builder.shape(L.METAL5, centre - half, via_y - half, centre + half, via_y + half)

    placed = Placed(device.name, kind="cmim", left=x, right=x + mim.width)
    placed.terminals.append(Terminal(bottom, centre, bottom_edge, "low", layer="metal5"))
    placed.terminals.append(Terminal(top, centre, via_y + half, "high", layer="metal5"))
    return placed, via_y + half - y


@dataclass
class Row:
    """Parts from the left: ("tap", net), ("device", Device), ("flipped", Device), ("dummy", Device), or
    ("spine", None), which leaves room for a spine drawn in the middle of the cell."""
    parts: list
    well: bool = False
    ring: bool = False


def stack(builder, x, y):
    """Via4, Via3 and Via2 from Metal5 down to a Metal2 track at (x, y)."""
    pad = STACK_PAD / 2
    for spec in (L.VIA4, L.VIA3, VIA2):
        builder.shape(spec, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for spec in (L.METAL4, L.METAL3):
        builder.shape(spec, x - pad, y - pad, x + pad, y + pad)
    builder.shape(L.METAL5, x - pad, y - pad, x + pad, y + pad)


def draw_row(builder, row, y, x=0.0, spine=0.0):
    """Places one row from x with its devices' lower edges at y; returns the placed parts and the row height."""
    placed, heights = [], []
    step = 0.0
    for kind, item in row.parts:
        # the room for the spine has the same space on both sides, so a mirrored row stays mirrored
        if kind == "spine":
            part = Placed("spine", kind="spine", left=x, right=x + spine)
            placed.append(part)
            # a group of parts given with the spine is centred in its room
            if item:
                width = probe(Row(item))[-1].right
                if spine and spine < width + 2 * GAP:
                    raise LayoutError(f"{width:.2f} um of parts do not fit the {spine:.2f} um of the spine")
                group, height = draw_row(builder, Row(item, well=row.well), y, on_grid(x + (spine - width) / 2))
                placed += group
                heights.append(height)
            x = part.right + step
            continue
        if kind == "tap":
            part, height = tap(builder, item, x, y, well=row.well)
        elif item.model == "rppd":
            part, height = resistor(builder, item, x, y, flipped=kind == "flipped")
        elif item.model == "cap_cmim":
            part, height = capacitor(builder, item, x, y)
        else:
            part, height = mos(builder, item, x, y, flipped=kind == "flipped")
        placed.append(part)
        heights.append(height)
        step = GAP if kind == "tap" or item.model.startswith("sg13") else 2.0
        x = part.right + step
    return placed, max(heights, default=0.0)


def draw_well(builder, row, placed, y, height):
    """NWell over each part of the row between spine gaps, and pSD over each run of pmos between well ties."""
    wells = [[]]
    for part in placed:
        if part.kind == "spine":
            wells.append([])
        else:
            wells[-1].append(part)
    for well in wells:
        if well:
            builder.shape(NWELL, well[0].left - WELL_OVER_PMOS, y - WELL_OVER_PMOS - 0.2,
                          well[-1].right + WELL_OVER_PMOS, y + height + WELL_OVER_PMOS)
    run = []
    for part in placed + [None]:
        if part is not None and part.kind == "pmos":
            run.append(part)
            continue
        if run:
            builder.shape(PSD, run[0].left - PSD_OVER_PMOS_X, y - PSD_OVER_PMOS_Y, run[-1].right + PSD_OVER_PMOS_X,
                          y + height + PSD_OVER_PMOS_Y)
            run = []


def draw_ring(builder, left, bottom, right, top):
    """A closed p+ substrate ring in the substrate, with contacts all round and Metal1 over it."""
    sides = [(left, bottom, right, bottom + RING), (left, top - RING, right, top),
             (left, bottom, left + RING, top), (right - RING, bottom, right, top)]
    for x1, y1, x2, y2 in sides:
        builder.shape(ACTIV, x1, y1, x2, y2)
        builder.shape(METAL1, x1, y1, x2, y2)
        builder.shape(PSD, x1 - TAP_PSD, y1 - TAP_PSD, x2 + TAP_PSD, y2 + TAP_PSD)
        builder.shape(SUBSTRATE, x1, y1, x2, y2)
        # the vertical sides leave the corners to the horizontal ones, so no two contacts meet there
        horizontal = x2 - x1 > y2 - y1
        start = 0.2 if horizontal else RING + 0.3
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = int((length - 2 * start) // CONTACT_PITCH) + 1
        for index in range(count):
            along = start + index * CONTACT_PITCH
            if horizontal:
                cx, cy = x1 + along, (y1 + y2) / 2
            else:
                cx, cy = (x1 + x2) / 2, y1 + along
            builder.shape(CONT, cx - CONT_SIZE / 2, cy - CONT_SIZE / 2, cx + CONT_SIZE / 2, cy + CONT_SIZE / 2)


def via1(builder, x, y):
    builder.shape(VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    builder.shape(METAL1, x - VIA_PAD_SHORT / 2, y - VIA_PAD_LONG / 2, x + VIA_PAD_SHORT / 2, y + VIA_PAD_LONG / 2)


def unique(nets):
    order = []
    for net in nets:
        if net not in order:
            order.append(net)
    return order


def nested(terminals, matched):
    """Tracks of a channel for a spine on the right, each a tuple of nets or None for an empty one. The nets of
    matched pairs are nested about the middle of the channel, the first of each pair above it and the partners
    mirrored below, with an empty track on each side of every matched net, so that the two nets of a pair have
    mirrored neighbours."""
    order = unique(terminal.net for terminal in terminals)
    partner = {a: b for pair in matched for a, b in (pair, pair[::-1])}
    upper = [first for first, _ in matched if first in order and partner[first] in order]
    lower = [partner[net] for net in reversed(upper)]
    middle = [net for net in order if net not in upper + lower]
    slots = []
    for net in upper:
        slots += [(net,), None]
    slots += [(net,) for net in middle]
    for net in lower:
        slots += [None, (net,)]
    return slots


def shared(terminals, matched):
    """Tracks of a channel for a spine in the middle: the two nets of a matched pair share one, left and right of
    the spine, and every other net has its own."""
    order = unique(terminal.net for terminal in terminals)
    partner = {a: b for pair in matched for a, b in (pair, pair[::-1])}
    slots, taken = [], set()
    for net in order:
        if net in taken:
            continue
        slot = (net, partner[net]) if partner.get(net) in order else (net,)
        slots.append(slot)
        taken.update(slot)
    return slots


def spaced_out(slots, spaced):
    """Slots with an empty one on each side of every spaced net, two spaced nets sharing the one between them."""
    if not spaced:
        return slots
    found = []
    for slot in slots:
        alone = slot is not None and any(net in spaced for net in slot)
        if alone and found and found[-1] is not None:
            found.append(None)
        found.append(slot)
        if alone:
            found.append(None)
    while found and found[-1] is None and slots and slots[-1] is not None:
        found.pop()
    return found


def spine_order(nets, matched, middle, flank=()):
    """Lines of the spine from the left, None for an empty one. On the right of the cell the matched pairs come
    first, nested with empty lines between them; in the middle the first nets of the pairs are on the left, their
    partners mirrored on the right and the other nets between them, with the two flank nets at the ends."""
    partner = {a: b for pair in matched for a, b in (pair, pair[::-1])}
    left = [first for first, _ in matched if first in nets and partner[first] in nets]
    right = [partner[net] for net in reversed(left)]
    others = [net for net in nets if net not in left + right]
    if middle:
        ends = [net for net in flank if net in others]
        others = [net for net in others if net not in ends]
        if len(ends) == 2:
            others = [ends[0], *others, ends[1]]
        return left + others + right
    return [slot for net in left + right for slot in (net, None)] + others


def probe(row):
    scratch = db.Layout()
    scratch.dbu = 0.001
    return draw_row(Builder(scratch, scratch.create_cell("probe")), row, 0.0)[0]


def channel_base(terminals, row_y, height):
    """Bottom of the channel above a row, clear of the row and of every terminal that reaches up into it."""
    reach = max((t.y for t in terminals if t.side == "high"), default=row_y + height)
    return max(reach, row_y + height) + CHANNEL_EDGE


def drop(builder, terminal, track_y):
    """A terminal's line to its Metal2 track: Metal1 and a Via1, or Metal5 and a via stack."""
    if terminal.layer == "metal5":
        pad = STACK_PAD / 2
        builder.shape(L.METAL5, terminal.x - pad, min(terminal.y, track_y) - pad, terminal.x + pad,
                      max(terminal.y, track_y) + pad)
        stack(builder, terminal.x, track_y)
    else:
        builder.shape(METAL1, terminal.x - M1_WIDTH / 2, min(terminal.y, track_y), terminal.x + M1_WIDTH / 2,
                      max(terminal.y, track_y))
        via1(builder, terminal.x, track_y)


def assemble(name, rows, ports, matched=(), placements=None, spine="right", flank=(), spaced=()):
    """A cell of rows from the bottom up, each with a channel of Metal2 tracks below it for sources and drains and
    one above it for gates, and a Metal3 spine with one line a net, on the right of the rows or in their middle.
    The first nets of the matched pairs are one side of the cell, their partners the other. A spine in the middle
    puts the two flank nets next to the innermost pair, so its two lines have alike neighbours. The spaced nets
    get an empty track and an empty spine line on each side (right spine only). placements, a dict, receives the
    kit-cell instances of every device by name."""
    if spine not in ("right", "middle"):
        raise LayoutError(f"no spine can be drawn on the {spine}")
    middle = spine == "middle"
    if middle and spaced:
        raise LayoutError("spaced nets need the spine on the right")
    kit.load_pcells()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    builder = Builder(layout, top)
    channel_slots = shared if middle else nested

    # on the right the rows end together next to the spine, so the matched devices at their right ends have
    # short tracks; in the middle the rows are centred on it
    probes = [probe(row) for row in rows]
    lines, gap = [], 0.0
    if middle:
        lines = spine_order(unique(t.net for parts in probes for part in parts for t in part.terminals), matched, True,
                            flank)
        gap = (len(lines) - 1) * SPINE_PITCH + 2 * SPINE_CLEAR
    widths = [parts[-1].right + gap * sum(kind == "spine" for kind, _ in row.parts) for parts, row in zip(probes, rows)]
    widest = max(widths)
    centre = on_grid(widest / 2)
    y = 0.0
    segments = []      # (net, track y, x, channel) of every connection to a Metal2 track
    rights = []
    ring_bottom = ring_top = None
    for index, row in enumerate(rows):
        if row.ring and ring_bottom is None:
            ring_bottom = y
            y += RING + RING_CLEAR
        if not row.ring and ring_bottom is not None and ring_top is None:
            ring_top = y + RING_CLEAR
            y = ring_top + RING + 0.6

        # the channel below, then the row, then the channel above
        terminals = [t for part in probes[index] for t in part.terminals]
        low_slots = spaced_out(channel_slots([t for t in terminals if t.side == "low"], matched), spaced)
        high_slots = spaced_out(channel_slots([t for t in terminals if t.side == "high"], matched), spaced)
        low_tracks = {net: y + CHANNEL_EDGE + (len(low_slots) - 1 - k) * TRACK_PITCH + TRACK / 2
                      for k, slot in enumerate(low_slots) if slot is not None for net in slot}
        row_y = y + CHANNEL_EDGE * 2 + len(low_slots) * TRACK_PITCH
        start = on_grid(centre - widths[index] / 2) if middle else on_grid(widest - widths[index])
        placed, height = draw_row(builder, row, row_y, start, gap)
        rights += [part.right for part in placed if part.kind != "spine"]
        if row.well:
            draw_well(builder, row, placed, row_y, height)
        terminals = [t for part in placed for t in part.terminals]
        high_base = channel_base(terminals, row_y, height)
        high_tracks = {net: high_base + k * TRACK_PITCH + TRACK / 2
                       for k, slot in enumerate(high_slots) if slot is not None for net in slot}

        for terminal in terminals:
            track_y = (low_tracks if terminal.side == "low" else high_tracks)[terminal.net]
            drop(builder, terminal, track_y)
            segments.append((terminal.net, track_y, terminal.x, (index, terminal.side)))
        y = high_base + len(high_slots) * TRACK_PITCH + CHANNEL_EDGE
    if ring_top is None and ring_bottom is not None:
        ring_top = y + RING_CLEAR

    right = max(rights + [x for _, _, x, _ in segments]) + 1.0
    ring_right = right + RING_CLEAR
    if ring_bottom is not None:
        draw_ring(builder, -RING_CLEAR - RING, ring_bottom, ring_right + RING, ring_top + RING)
        # the ring's avss connection: a Via1 on its left side into a track of its own
        segments.append(("avss", ring_bottom + RING / 2, -RING_CLEAR - RING / 2, "ring"))

    # spine: one Metal3 line a net, and each net's tracks run to it on Metal2
    if middle:
        missing = [net for net, _, _, _ in segments if net not in lines]
        if missing:
            raise LayoutError(f"no spine line for {missing[0]}")
        spine_x = {net: on_grid(centre + (k - (len(lines) - 1) / 2) * SPINE_PITCH) for k, net in enumerate(lines)}
    else:
        # the spaced nets take the lines nearest the rows, after the matched pairs
        order = spine_order(unique(net for net, _, _, _ in segments), matched, False)
        order = ([net for net in order if net is None or any(net in pair for pair in matched)]
                 + [net for net in order if net in spaced and not any(net in pair for pair in matched)]
                 + [net for net in order if net is not None and net not in spaced
                    and not any(net in pair for pair in matched)])
        nets = spaced_out([None if net is None else (net,) for net in order], spaced)
        nets = [None if slot is None else slot[0] for slot in nets]
        spine_left = ring_right + RING + SPINE_CLEAR
        spine_x = {net: spine_left + k * SPINE_PITCH for k, net in enumerate(nets) if net is not None}
    by_track, channel_of = {}, {}
    for net, track_y, x, channel in segments:
        by_track.setdefault((net, round(track_y, 4)), []).append(x)
        channel_of[(net, round(track_y, 4))] = channel

    # on the right, tracks of matched nets in one channel start together, so both run the same length to the spine
    if not middle:
        for first, second in matched:
            for key, xs in list(by_track.items()):
                partners = [other for other in by_track if other[0] == second and channel_of[other] == channel_of[key]]
                if key[0] != first:
                    continue
                for other in partners:
                    start = min(min(xs), min(by_track[other]))
                    xs.append(start)
                    by_track[other].append(start)
    # matched nets run their spine lines equally far, and on the right their tracks past the farther of the two lines
    partner = {a: b for pair in matched for a, b in (pair, pair[::-1]) if a in spine_x and b in spine_x}
    extents = {}
    for (net, track_y), xs in by_track.items():
        line = spine_x[net]
        if middle:
            low = min(min(xs) - VIA_PAD_LONG / 2, line - TRACK / 2 - 0.05)
            high = max(max(xs) + VIA_PAD_LONG / 2, line + TRACK / 2 + 0.05)
        else:
            end = max(line, spine_x[partner[net]]) if net in partner else line
            low, high = min(xs) - VIA_PAD_LONG / 2, end + TRACK / 2 + 0.05
        extents[(net, track_y)] = (low, high)
    for (net, track_y), (low, high) in extents.items():
        for (other, other_y), (other_low, other_high) in extents.items():
            if net < other and track_y == other_y and low < other_high + TRACK_SPACE and other_low < high + TRACK_SPACE:
                raise LayoutError(f"the tracks of {net} and {other} meet at y = {track_y:.3f} um")
    for (net, track_y), (low, high) in extents.items():
        line = spine_x[net]
        builder.shape(METAL2, low, track_y - TRACK / 2, high, track_y + TRACK / 2)
        builder.shape(VIA2, line - VIA / 2, track_y - VIA / 2, line + VIA / 2, track_y + VIA / 2)
    ring_via = [(net, ty, x) for net, ty, x, channel in segments if channel == "ring"]
    for _, track_y, x in ring_via:
        builder.shape(VIA1, x - VIA / 2, track_y - VIA / 2, x + VIA / 2, track_y + VIA / 2)
    # the flank nets of a middle spine also run equally far, beside the innermost pair
    spans = dict(partner)
    if middle and len(flank) == 2 and all(net in spine_x for net in flank):
        spans.update({flank[0]: flank[1], flank[1]: flank[0]})
    for net, line in spine_x.items():
        ys = [track_y for (other, track_y) in by_track if other in (net, spans.get(net))]
        low, high = min(ys) - TRACK / 2 - 0.05, max(max(ys) + TRACK / 2 + 0.05, min(ys) - TRACK / 2 - 0.05 + SPINE_MIN)
        builder.shape(L.METAL3, line - TRACK / 2, low, line + TRACK / 2, high)
        if net in ports:
            centre_y = (min(ys) + max(ys)) / 2
            builder.shape(L.pin(L.METAL3), line - TRACK / 2, low, line + TRACK / 2, high)
            top.shapes(layout.layer(*L.text(L.METAL3))).insert(db.Text(net, db.Trans(um(line), um(centre_y))))
    if placements is not None:
        placements.update(builder.instances)
    missing = [port for port in ports if port not in spine_x]
    if missing:
        raise LayoutError(f"ports without a connection: {', '.join(missing)}")
    return layout, top


def axis_of(parts):
    """Where a row's halves meet: its spine, or else its middle."""
    spines = [part.left for part in parts if part.kind == "spine"]
    if spines:
        return spines[0]
    return (parts[0].left + max(part.right for part in parts)) / 2


def side_of(x, axis):
    return -1 if x < axis - 1e-6 else 1 if x > axis + 1e-6 else 0


def mirrored_slots(terminals, matched, axis):
    """Tracks of a channel for a spine in the middle, each a tuple of (net, side), side -1 or 1 for the
    connections left or right of the axis and None for all of them. The two nets of a matched pair share a track when
    each lies wholly on the side of its own line, the first net's line being on the left. A pair that crosses the axis
    is twisted over two tracks: the first holds each net's connections on the side of its own line, the second those
    on the other side, which reach their lines over the spine by a jumper, so each track is its own mirror image.
    Every other net has a track of its own."""
    order = unique(terminal.net for terminal in terminals)
    sides = {}
    for terminal in terminals:
        sides.setdefault(terminal.net, set()).add(side_of(terminal.x, axis))
    first = {a: b for a, b in matched}
    second = {b: a for a, b in matched}
    shared_slots, middle, twisted, taken, turned = [], [], [], set(), True
    for net in order:
        if net in taken:
            continue
        partner = first.get(net) or second.get(net)
        if partner in order:
            left, right = (net, partner) if net in first else (partner, net)
            if 0 in sides[left] | sides[right]:
                raise LayoutError(f"{left} or {right} has a connection on the axis of its row")
            if sides[left] == {-1} and sides[right] == {1}:
                shared_slots.append(((left, None), (right, None)))
            else:
                near = tuple(item for item in ((left, -1), (right, 1)) if item[1] in sides[item[0]])
                far = tuple(item for item in ((right, -1), (left, 1)) if item[1] in sides[item[0]])
                # two empty tracks between twisted pairs, and every other pair turned over, keep the jumpers of
                # different pairs apart
                group = [slot for slot in (near, far) if slot]
                twisted += [(), ()] * bool(twisted) + (group[::-1] if turned else group)
                turned = not turned
            taken.update((left, right))
        else:
            middle.append(((net, None),))
            taken.add(net)
    # the twisted tracks lie nearest the row, away from the next channel's
    return twisted + shared_slots + middle


def track_of(tracks, net, side):
    return tracks[(net, side)] if (net, side) in tracks else tracks[(net, None)]


def pack(spans, clearance=1.0):
    """Columns for lines given as {net: (low, high)}, the longest first, so that lines of one column keep clearance
    apart; returns {net: column}."""
    columns, placed = [], {}
    for net in sorted(spans, key=lambda name: (spans[name][0] - spans[name][1], name)):
        low, high = spans[net]
        for index, taken in enumerate(columns):
            if all(high + clearance <= other_low or other_high + clearance <= low for other_low, other_high in taken):
                taken.append((low, high))
                placed[net] = index
                break
        else:
            columns.append([(low, high)])
            placed[net] = len(columns) - 1
    return placed


# room between the outermost lines of a centre spine and the parts beside it
CENTRE_CLEAR = 1.0

# a jumper lifts a twisted track's far connection to Metal5, which crosses the spine above its Metal3 lines, this
# far above or below the track
JUMP = 0.35


def assemble_centre(name, rows, ports, matched=(), placements=None):
    """A cell of two mirror halves about a Metal3 spine in its middle, for rows like those of assemble. The lines of
    the matched pairs stand next to the centre, the first nets left and their partners mirrored right, and beyond
    them a column on each side holds the jumpers of twisted tracks. Every other net has two lines, mirrored, packed
    outside those, and a net met in one channel only needs none. A part ("spine", [parts]) centres a group in a row's
    spine room. The guard ring is drawn symmetric about the spine, tied at both lower corners."""
    kit.load_pcells()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    probes = [probe(row) for row in rows]
    first_nets = {a for a, _ in matched}
    matched_nets = {net for pair in matched for net in pair}
    slots = []
    for parts in probes:
        axis = axis_of(parts)
        terminals = [t for part in parts for t in part.terminals]
        slots.append((mirrored_slots([t for t in terminals if t.side == "low"], matched, axis),
                      mirrored_slots([t for t in terminals if t.side == "high"], matched, axis)))

    # a row's width leaves out the group in its spine room, which the room holds
    bare = [probe(Row([(kind, None if kind == "spine" else item) for kind, item in row.parts]))[-1].right
            for row in rows]

    def lay(builder, gap):
        widths = [width + gap * sum(kind == "spine" for kind, _ in row.parts) for width, row in zip(bare, rows)]
        centre = on_grid(max(widths) / 2)
        y = 0.0
        segments, jumpers, extent = [], {}, 0.0
        ring = [None, None]
        for index, row in enumerate(rows):
            if row.ring and ring[0] is None:
                ring[0] = y
                y += RING + RING_CLEAR
            if not row.ring and ring[0] is not None and ring[1] is None:
                ring[1] = y + RING_CLEAR
                y = ring[1] + RING + 0.6
            low_slots, high_slots = slots[index]
            low_tracks = {item: y + CHANNEL_EDGE + (len(low_slots) - 1 - k) * TRACK_PITCH + TRACK / 2
                          for k, slot in enumerate(low_slots) for item in slot}
            row_y = y + CHANNEL_EDGE * 2 + len(low_slots) * TRACK_PITCH
            placed, height = draw_row(builder, row, row_y, on_grid(centre - widths[index] / 2), gap)
            extent = max([extent] + [max(abs(part.left - centre), abs(part.right - centre))
                                     for part in placed if part.kind != "spine"])
            if row.well:
                draw_well(builder, row, placed, row_y, height)
            terminals = [t for part in placed for t in part.terminals]
            high_base = channel_base(terminals, row_y, height)
            high_tracks = {item: high_base + k * TRACK_PITCH + TRACK / 2
                           for k, slot in enumerate(high_slots) for item in slot}
            for terminal in terminals:
                side = side_of(terminal.x, centre)
                track_y = track_of(low_tracks if terminal.side == "low" else high_tracks, terminal.net, side)
                drop(builder, terminal, track_y)
                segments.append((terminal.net, round(track_y, 4), terminal.x))
                # a connection on the far side of its own line goes over the spine by a jumper, below its track for
                # the first net of a pair in even rows and above it in odd ones, so a pair's jumpers take turns
                if side == (1 if terminal.net in first_nets else -1) and terminal.net in matched_nets:
                    jumpers[(terminal.net, round(track_y, 4))] = (side, (terminal.net in first_nets) != index % 2)
            y = high_base + len(high_slots) * TRACK_PITCH + CHANNEL_EDGE
        if ring[0] is not None and ring[1] is None:
            ring[1] = y + RING_CLEAR
        return segments, jumpers, centre, extent, ring

    # a first pass in a scratch cell finds the heights of every track, which the spine's width does not change
    scratch = db.Layout()
    scratch.dbu = 0.001
    segments, jumpers, centre, _, _ = lay(Builder(scratch, scratch.create_cell("scratch")), 0.0)
    lines, offsets, jump, twins = centre_spine(segments, matched, ports, centre, jumpers)
    outermost = max((abs(offset) for offset in [*offsets.values(), *twins.values()]), default=0.5)
    if jumpers:
        outermost = max(outermost, jump)
    groups = [probe(Row(item))[-1].right for row in rows for kind, item in row.parts if kind == "spine" and item]
    gap = on_grid(max([2 * outermost * SPINE_PITCH + 2 * CENTRE_CLEAR] + [width + 2 * GAP for width in groups]))

    builder = Builder(layout, top)
    segments, jumpers, centre, extent, ring = lay(builder, gap)
    if ring[0] is not None:
        inner = on_grid(extent + 1.0 + RING_CLEAR)
        draw_ring(builder, centre - inner - RING, ring[0], centre + inner + RING, ring[1] + RING)
        # the ring's avss: a Via1 at each lower corner and a track between them along its lower side
        for side in (-1, 1):
            x = centre + side * (inner + RING / 2)
            builder.shape(VIA1, x - VIA / 2, ring[0] + RING / 2 - VIA / 2, x + VIA / 2, ring[0] + RING / 2 + VIA / 2)
            segments.append(("avss", round(ring[0] + RING / 2, 4), x))
    spine_x = {net: on_grid(centre + offset * SPINE_PITCH) for net, offset in offsets.items()}
    twin_x = {net: on_grid(centre + offset * SPINE_PITCH) for net, offset in twins.items()}

    def reached(net, xs):
        """The lines that a track of a net joins: both of a net with two, so every track crosses the spine whole."""
        if net not in twin_x:
            return [spine_x[net]] if net in spine_x else []
        return [spine_x[net], twin_x[net]]

    by_track = {}
    for net, track_y, x in segments:
        by_track.setdefault((net, track_y), []).append(x)
    extents = {}
    for (net, track_y), xs in by_track.items():
        low, high = min(xs) - VIA_PAD_LONG / 2, max(xs) + VIA_PAD_LONG / 2
        if (net, track_y) in jumpers:
            ends = [on_grid(centre + jumpers[(net, track_y)][0] * jump * SPINE_PITCH)]
        else:
            ends = reached(net, xs)
        for end in ends:
            low, high = min(low, end - TRACK / 2 - 0.05), max(high, end + TRACK / 2 + 0.05)
        # Metal2 pieces of at least 0.144 um2 (M2.d)
        extents[(net, track_y)] = (low, max(high, low + 0.5))
    for (net, track_y), (low, high) in extents.items():
        for (other, other_y), (other_low, other_high) in extents.items():
            if (net, track_y) < (other, other_y) and track_y == other_y and low < other_high + TRACK_SPACE \
                    and other_low < high + TRACK_SPACE:
                raise LayoutError(f"the tracks of {net} and {other} meet at y = {track_y:.3f} um")
    for (net, track_y), (low, high) in extents.items():
        builder.shape(METAL2, low, track_y - TRACK / 2, high, track_y + TRACK / 2)
        if (net, track_y) in jumpers:
            side, below = jumpers[(net, track_y)]
            jumper(builder, below, on_grid(centre + side * jump * SPINE_PITCH), spine_x[net], track_y)
        else:
            for line in reached(net, by_track[(net, track_y)]):
                builder.shape(VIA2, line - VIA / 2, track_y - VIA / 2, line + VIA / 2, track_y + VIA / 2)
    for net, (low, high) in lines.items():
        line = spine_x[net]
        for at in [line] + ([twin_x[net]] if net in twin_x else []):
            builder.shape(L.METAL3, at - TRACK / 2, low, at + TRACK / 2, high)
        if net in ports:
            builder.shape(L.pin(L.METAL3), line - TRACK / 2, low, line + TRACK / 2, high)
            top.shapes(layout.layer(*L.text(L.METAL3))).insert(db.Text(net, db.Trans(um(line), um((low + high) / 2))))
    if placements is not None:
        placements.update(builder.instances)
    missing = [port for port in ports if port not in spine_x]
    if missing:
        raise LayoutError(f"ports without a connection: {', '.join(missing)}")
    return layout, top


def jumper(builder, below, x, line, track_y):
    """From a Metal2 track at x up to Metal5, across the spine to a net's Metal3 line, and down onto it. Metal5 lies
    far above the tracks, so a jumper's place above or below its track hardly shows."""
    strap_y = track_y - JUMP if below else track_y + JUMP
    pad = STACK_PAD / 2
    builder.shape(VIA2, x - VIA / 2, track_y - VIA / 2, x + VIA / 2, track_y + VIA / 2)
    builder.shape(L.METAL3, x - pad, min(track_y, strap_y) - pad, x + pad, max(track_y, strap_y) + pad)
    for at in (x, line):
        for spec in (L.VIA3, L.VIA4):
            builder.shape(spec, at - VIA / 2, strap_y - VIA / 2, at + VIA / 2, strap_y + VIA / 2)
        builder.shape(L.METAL4, at - pad, strap_y - pad, at + pad, strap_y + pad)
    builder.shape(L.METAL5, min(x, line) - pad, strap_y - TRACK / 2, max(x, line) + pad, strap_y + TRACK / 2)


def centre_spine(segments, matched, ports, centre, jumpers=()):
    """Heights of the spine's lines in pitches from the centre. The
    matched pairs with twisted tracks come first, the first pair innermost, then a column for their jumpers and the
    other matched pairs, and both lines of a pair run over the span of either; the other nets with tracks in two
    channels or more, and the ports, are packed outside them with a line on each side, the first on the side of most
    of their connections. Returns the lines, their places, the jumpers' place and the places of the second lines."""
    tracks, xs = {}, {}
    for net, track_y, x in segments:
        tracks.setdefault(net, set()).add(track_y)
        xs.setdefault(net, []).append(x)
    # a jumper lands on its line beside the track
    reach = {}
    for (net, track_y), (_, below) in dict(jumpers).items():
        reach.setdefault(net, set()).add(track_y - JUMP if below else track_y + JUMP)

    def span(*nets):
        ys = [y for net in nets for y in tracks[net] | reach.get(net, set())]
        low = min(ys) - TRACK / 2 - 0.05
        return low, max(max(ys) + TRACK / 2 + 0.05, low + SPINE_MIN)

    lines, offsets = {}, {}
    jumping = {net for net, _ in dict(jumpers)}
    pairs = [(a, b) for a, b in matched if a in tracks and b in tracks]
    twisted = [pair for pair in pairs if set(pair) & jumping]
    plain = [pair for pair in pairs if pair not in twisted]
    jump = len(twisted) + 0.5
    column = 0
    for group in (twisted, plain):
        for first, second in group:
            lines[first] = lines[second] = span(first, second)
            offsets[first], offsets[second] = -(column + 0.5), column + 0.5
            column += 1
        if group is twisted and jumping:
            column += 1
    others = [net for net in tracks if net not in lines and (len(tracks[net]) > 1 or net in ports)]

    # every other net has a line on each side, mirrored, and each of its tracks runs across the spine between
    # them, so the lines of a matched pair are crossed alike
    twins = {}
    spans = {net: span(net) for net in others}
    for net, place in pack(spans).items():
        side = -1 if sum(xs[net]) / len(xs[net]) < centre else 1
        lines[net] = spans[net]
        offsets[net] = side * (column + place + 0.5)
        twins[net] = -offsets[net]
    return lines, offsets, jump, twins
