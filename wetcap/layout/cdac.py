import math
from dataclasses import dataclass

import klayout.db as db

from .. import array, kit, spec as specs
from . import layers as L

# gaps between Metal5 plates, each carrying a grounded Metal5 strip
GAP_X = 1.2
STRIP = 0.5
# below row 0 the low-side route runs on TopMetal1, below the low row the shield has its slits
ROW_GAPS = (4.0, 2.5, 1.2, 1.2)
SLIT_GAP = 1
MARGIN_Y = 1.2
LEFT = 3.2

# Mn.f: a plate wider than 10 um keeps 0.6 um from the strips beside it over its whole side
WIDE_PLATE = 10.0
WIDE_SPACE = 0.6

# row gaps widened into slit lanes once a unit is too large for the slits below the low row alone; a lane
# between a row and a dummy row is centred in its gap, and below row 0 it runs above the low-side route
LANE_GAP = 3.8
ROUTE_LANE_GAP = 7.2
ROUTE_LANE_CLEAR = 1.0

# top-plate wiring on TopMetal1
JOINT = 2.0
TM1_WIDTH = 1.64
TM1_SPACE = 1.64
TM1_OVER_MIM = 0.015

# TopVia1, TopVia2 and their enclosures
TV1 = 0.42
TV1_M5 = 0.1
TV1_TM1 = 0.42
TV2 = 0.9
TV2_ENCLOSURE = 0.5

# bottom-plate taps, buses and their grounded screens
LINE = 0.3
VIA4 = 0.19
VIA3 = 0.19
VIA_END = 0.05
TRACK = 0.4
SCREEN = 0.3
TRACK_PITCH = 1.3
BUS_MARGIN = 1.0

# slits in the TopMetal2 shield, and the centre gap between the two halves
HOLE_HEIGHT = 2.8
HOLE_LENGTH = 20.0
HOLE_BRIDGE = 2.0
HOLE_EDGE = 2.5
HOLE_CLEAR = 2.0
VIA_CLEAR = 1.0
CENTRE_GAP = 10.0

# Slt.c: TopMetal2 wider than this needs a slit
SLIT_FREE_WIDTH = 30.0

# Magic's side halo in the kit's extraction rules; top-plate metal that differs between the
# high units stays further than this from every one of them
HALO = 8.0

# largest bridge the generator must draw, Cu + 100 fF / 15
BRIDGE_PARASITIC_MAX_FF = specs.SCHEMA["array"]["bridge_parasitic_ff"][2]


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


class Cmim:
    """A static copy of the kit's cmim PCell, with the extents of its layers."""

    def __init__(self, layout, width_um, length_um, name):
        proxy = layout.create_cell("cmim", "SG13_dev", {"w": f"{width_um:.3f}u", "l": f"{length_um:.3f}u"})
        if proxy is None:
            raise kit.KitError("the SG13_dev cmim PCell could not be placed")
        self.cell = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
        self.cell.name = name
        layout.delete_cell(proxy.cell_index())

        def extent(spec):
            found = self.cell.bbox_per_layer(layout.layer(*spec))
            if found.empty():
                raise kit.KitError(f"cmim PCell drew nothing on {spec}")
            return found

        # the PCell's TopMetal1 covers only its via array, so the whole MIM is covered as at 6.27 um
        plate = extent(L.METAL5)
        mim = extent(L.MIM)
        self.cell.shapes(layout.layer(*L.TOPMETAL1)).insert(mim.enlarged(um(TM1_OVER_MIM), um(TM1_OVER_MIM)))
        self.width = plate.width() / 1000.0
        self.height = plate.height() / 1000.0
        self.border = (mim.left - plate.left) / 1000.0
        self.top_inset = (extent(L.TOPMETAL1).left - plate.left) / 1000.0
        self.reach = (extent(L.TOPMETAL1).right - mim.right) / 1000.0
        if abs(mim.width() / 1000.0 - width_um) > 1e-6 or abs(mim.height() / 1000.0 - length_um) > 1e-6:
            raise kit.KitError(f"cmim PCell drew {mim} for {width_um} um by {length_um} um")
        self.origin = plate.p1

    def place(self, parent, left, bottom):
        parent.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(um(left) - self.origin.x, um(bottom) - self.origin.y)))


def column_gap(plate, inset, grid):
    """Gap between the columns of a plate, widened so that a unit's halo ends short of the top-plate metal two
    columns away, which the outer end of the high row, with a single flank, could not match."""
    # two grid steps, so that the strip down the middle of the gap stays on the grid
    step = 2 * grid
    gap = max(GAP_X, math.ceil((HALO - inset - plate) / 2 / step - 1e-6) * step)
    return max(gap, STRIP + 2 * WIDE_SPACE) if plate >= WIDE_PLATE else gap


@dataclass(frozen=True)
class Rows:
    margin: float
    gaps: tuple
    bottoms: tuple
    height: float
    route_y: float
    slits: dict


def rows(plate, lanes):
    """Heights of one half with slit lanes in the given row gaps, gap k lying below row k."""
    least = STRIP + 2 * WIDE_SPACE if plate >= WIDE_PLATE else 0.0
    margin = max(MARGIN_Y, least)
    gaps = [max(gap, least) for gap in ROW_GAPS]
    for gap in lanes:
        if gap != SLIT_GAP:
            gaps[gap] = ROUTE_LANE_GAP if gap == 0 else LANE_GAP
    count = len(array.ROWS)
    bottoms = [0.0] * count
    y = margin
    for row in reversed(range(count)):
        bottoms[row] = y
        y += plate + (gaps[row - 1] if row > 0 else margin)

    # the low-side route keeps its place above the low row whatever the gap
    route_y = bottoms[array.array_row("low")] + plate + ROW_GAPS[0] / 2
    slits = {}
    for gap in sorted(lanes):
        if gap == 0:
            bottom = route_y + TM1_WIDTH / 2 + ROUTE_LANE_CLEAR
        else:
            bottom = bottoms[gap] - gaps[gap] / 2 - HOLE_HEIGHT / 2
        slits[gap] = (bottom, bottom + HOLE_HEIGHT)
    return Rows(margin, tuple(gaps), tuple(bottoms), y, route_y, slits)


def widest_band(layout):
    """Tallest stretch of shield between its edges and the slit lanes."""
    edges = [0.0] + [y for gap in sorted(layout.slits, key=layout.slits.get) for y in layout.slits[gap]] + [layout.height]
    return max(top - bottom for bottom, top in zip(edges[::2], edges[1::2]))


def lanes(plate):
    """Row gaps that carry slit lanes: the gap below the low row, and more, one at a time, while the shield
    between two lanes is wider than Slt.c allows."""
    chosen = frozenset({SLIT_GAP})
    while widest_band(rows(plate, chosen)) > SLIT_FREE_WIDTH:
        spare = [gap for gap in range(len(ROW_GAPS)) if gap not in chosen]
        if not spare:
            raise kit.KitError(f"a {plate:.2f} um plate leaves shield wider than {SLIT_FREE_WIDTH} um with a slit lane in every row gap")
        chosen = min((chosen | {gap} for gap in spare), key=lambda option: (widest_band(rows(plate, option)), sorted(option)))
    return chosen


def open_spans(start, end, blocked):
    """Parts of [start, end] outside every blocked interval."""
    spans = []
    for left, right in sorted(blocked):
        if left > start:
            spans.append((start, min(left, end)))
        start = max(start, right)
    if end > start:
        spans.append((start, end))
    return [(left, right) for left, right in spans if right > left]


class Half:
    """One side of the converter, drawn with its inner edge on the right."""

    def __init__(self, layout, spec, unit, bridge, widest):
        self.layout = layout
        self.spec = spec
        self.unit = unit
        self.bridge = bridge
        self.cell = layout.create_cell(f"{spec.cell}_half")
        self.columns = spec.row_units
        self.plate = unit.width
        self.gap_x = column_gap(self.plate, unit.top_inset, spec.grid_um)
        # a plate of an odd number of grid steps has its centre half a step off the grid, so vias sit that much low
        self.middle = math.floor(self.plate / 2 / spec.grid_um + 1e-6) * spec.grid_um
        self.pitch_x = self.plate + self.gap_x
        self.rows = len(array.ROWS)
        self.lanes = lanes(self.plate)
        heights = rows(self.plate, self.lanes)
        self.margin = heights.margin
        self.gaps = heights.gaps
        self.bottoms = list(heights.bottoms)
        self.height = heights.height
        self.route_y = heights.route_y
        self.slits = heights.slits

        # the bridge stands one column outside the array, and the lowtop_SIDE route clears the widest bridge,
        # whose TopMetal1 can reach further past its MIM than the unit's
        self.inner = self.left(self.columns - 1) + self.plate
        grown = widest.width - unit.width
        reach = max(unit.border - unit.top_inset, widest.reach)
        self.route_x = self.left(self.columns) + self.plate + grown - unit.border + reach + TM1_SPACE
        self.width = self.route_x + TM1_WIDTH + 0.6
        self.low_tracks = {}
        self.high_tracks = {}
        self.lines = []
        self.exit_y = None

    def shape(self, spec, rect):
        self.cell.shapes(self.layout.layer(*spec)).insert(rect)

    def left(self, column):
        return LEFT + column * self.pitch_x

    def centre(self, row, column):
        return self.left(column) + self.middle, self.bottoms[row] + self.middle

    def gap_centre(self, row):
        return self.bottoms[row] - self.gaps[row] / 2

    def draw(self):
        slots = array.slots(self.spec)
        self.sites = {(slot.row, slot.column): slot for slot in slots}
        for slot in slots:
            left, bottom = self.left(slot.column), self.bottoms[slot.row]
            (self.bridge if slot.role == "bridge" else self.unit).place(self.cell, left, bottom)
        self.ground_mesh()
        for slot in slots:
            if slot.role == "dummy":
                self.dummy(slot)
            elif slot.role == "unit":
                self.tap(slot)
        self.joints()
        self.flank_tie()
        self.shield_ties()
        self.bridge_wiring()
        self.low_route()
        self.buses()
        self.shield()
        return self

    def ground_mesh(self):
        bottom = self.margin / 2 - STRIP / 2
        top = self.height - self.margin / 2 + STRIP / 2
        ring_left, ring_right = self.left(0) - 2.3, self.left(0) - 1.4
        self.shape(L.METAL5, box(ring_left, bottom, ring_right, top))
        for column in range(self.columns - 1):
            x = self.left(column) + self.plate + self.gap_x / 2
            self.shape(L.METAL5, box(x - STRIP / 2, bottom, x + STRIP / 2, top))

        # margins reach the inner edge, where the top cell joins the two halves
        for y in (self.margin / 2, self.height - self.margin / 2):
            self.shape(L.METAL5, box(ring_left, y - STRIP / 2, self.width, y + STRIP / 2))

        # no strip under the low-side route, to keep its capacitance down
        stub_right = self.stub_x() + TM1_WIDTH + 0.3
        for row in range(self.rows - 1):
            y = self.route_y if row == 0 else self.gap_centre(row)
            right = stub_right if row == 0 else self.inner + self.gap_x / 2 + STRIP / 2
            self.shape(L.METAL5, box(ring_right - 0.1, y - STRIP / 2, right, y + STRIP / 2))

    def dummy(self, slot):
        x, y = self.centre(slot.row, slot.column)
        left = self.left(slot.column)
        reach = left - (1.4 if slot.column == 0 else self.gap_x / 2)
        self.shape(L.METAL5, box(reach, y - 0.5, left + 0.1, y + 0.5))
        self.shape(L.TOPVIA2, box(x - TV2 / 2, y - TV2 / 2, x + TV2 / 2, y + TV2 / 2))

    def tap(self, slot):
        x, y = self.centre(slot.row, slot.column)
        low = slot.branch < self.spec.low_bits
        sign = 1 if low else -1
        via = self.bottoms[slot.row] + (self.plate - self.unit.border / 2 if low else self.unit.border / 2)
        self.shape(L.VIA4, box(x - VIA4 / 2, via - VIA4 / 2, x + VIA4 / 2, via + VIA4 / 2))
        self.lines.append((x, via - sign * (VIA4 / 2 + VIA_END), slot.branch))

    def top_net(self, slot):
        if slot is None or slot.role == "dummy":
            return None
        if slot.role == "unit" and slot.branch < self.spec.low_bits:
            return "low"
        return "high"

    def joints(self):
        for (row, column), slot in self.sites.items():
            right = self.sites.get((row, column + 1))
            net = self.top_net(slot)
            if net is None or net != self.top_net(right):
                continue
            _, y = self.centre(row, column)
            start = self.left(column) + self.plate - self.unit.top_inset - 0.5
            end = self.left(column + 1) + self.unit.top_inset + 0.5
            self.shape(L.TOPMETAL1, box(start, y - JOINT / 2, end, y + JOINT / 2))

    def flank_tie(self):
        # each flank has both plates on top_SIDE, joined by one TopVia1 outside the first unit's reach
        flanks = sorted((slot for slot in self.sites.values() if slot.role == "flank"), key=lambda slot: slot.column)
        outer, inner = flanks
        left = self.left(outer.column)
        _, y = self.centre(outer.row, outer.column)
        via = left - 0.7
        self.shape(L.METAL5, box(via - TV1 / 2 - TV1_M5, y - TV1 / 2 - TV1_M5, left + 0.1, y + TV1 / 2 + TV1_M5))
        self.shape(L.TOPVIA1, box(via - TV1 / 2, y - TV1 / 2, via + TV1 / 2, y + TV1 / 2))

        # shaped as a joint, out past the first unit's halo, so that the first unit sees what the others see
        reach = min(via - TV1 / 2 - TV1_TM1, self.left(outer.column + 1) - HALO - 0.1)
        self.shape(L.TOPMETAL1, box(reach, y - JOINT / 2, left + self.unit.top_inset + 0.5, y + JOINT / 2))

        # the inner flank's via sits under its joint to the bridge, which covers it
        right = self.left(inner.column) + self.plate
        via = right + TV1_M5 + TV1 / 2
        self.shape(L.METAL5, box(right - 0.1, y - TV1 / 2 - TV1_M5, via + TV1 / 2 + TV1_M5, y + TV1 / 2 + TV1_M5))
        self.shape(L.TOPVIA1, box(via - TV1 / 2, y - TV1 / 2, via + TV1 / 2, y + TV1 / 2))

    def shield_ties(self):
        # the shield and the dummy top plates reach avss through pads on the ring
        # the PCell's TopMetal1 reaches further past the MIM at some sizes, so the pads keep their space from it
        edge = self.left(0) + self.unit.top_inset - TM1_SPACE
        for row in (0, self.rows - 1):
            _, y = self.centre(row, 0)
            x = edge - TV2 / 2 - TV2_ENCLOSURE
            ring = self.left(0) - 1.85
            self.shape(L.TOPMETAL1, box(x - TV2 / 2 - TV2_ENCLOSURE, y - TV2 / 2 - TV2_ENCLOSURE, edge, y + TV2 / 2 + TV2_ENCLOSURE))
            self.shape(L.TOPVIA1, box(ring - TV1 / 2, y - TV1 / 2, ring + TV1 / 2, y + TV1 / 2))
            self.shape(L.TOPVIA2, box(x - TV2 / 2, y - TV2 / 2, x + TV2 / 2, y + TV2 / 2))

    def bridge_wiring(self):
        slot = next(slot for slot in self.sites.values() if slot.role == "bridge")
        left, bottom = self.left(slot.column), self.bottoms[slot.row]
        right = left + self.bridge.width
        _, middle = self.centre(slot.row, slot.column)

        # top_SIDE leaves at the height of a joint, so the last unit sees a joint beyond the bridge
        self.exit_y = middle
        self.shape(L.TOPMETAL1, box(right - self.unit.top_inset - 0.5, middle - JOINT / 2, self.width, middle + JOINT / 2))

        # lowtop_SIDE from the bridge's Metal5, above the exit, to the foot of the route
        top = bottom + self.plate
        via_y = middle + JOINT / 2 + TM1_SPACE + TV1_TM1 + TV1 / 2
        via_x = self.route_x + TV1_TM1 + TV1 / 2
        leg = TV1 + 2 * TV1_M5
        self.shape(L.METAL5, box(right - 0.1, top - leg, via_x + leg / 2, top))
        # the leg runs from the lead to the via, which stands above the plate's top edge for small units and beside
        # the plate, below that edge, for large ones
        self.shape(L.METAL5, box(via_x - leg / 2, min(top - leg, via_y - leg / 2), via_x + leg / 2,
                                 max(top, via_y + leg / 2)))
        self.shape(L.TOPVIA1, box(via_x - TV1 / 2, via_y - TV1 / 2, via_x + TV1 / 2, via_y + TV1 / 2))
        self.route_bottom = via_y - TV1 / 2 - TV1_TM1

    def stub_x(self):
        # flush with the right edge of the last low unit's top plate, clear of its Metal4 line
        low = array.array_row("low")
        last = max(slot.column for slot in self.sites.values() if slot.row == low and slot.role == "unit")
        return self.left(last) + self.plate - self.unit.top_inset - TM1_WIDTH

    def low_route(self):
        low = array.array_row("low")
        y = self.route_y
        stub = self.stub_x()
        plate_top = self.bottoms[low] + self.plate - self.unit.top_inset
        self.shape(L.TOPMETAL1, box(stub, plate_top - 0.5, stub + TM1_WIDTH, y + TM1_WIDTH / 2))
        # lowtop_SIDE runs on to the inner edge as a port for its reset switch
        self.shape(L.TOPMETAL1, box(stub, y - TM1_WIDTH / 2, self.width, y + TM1_WIDTH / 2))
        self.lowtop_y = y
        self.shape(L.TOPMETAL1, box(self.route_x, self.route_bottom, self.route_x + TM1_WIDTH, y + TM1_WIDTH / 2))

    def buses(self):
        low_branches = list(range(self.spec.low_bits - 1, -1, -1))
        high_branches = list(range(self.spec.low_bits + self.spec.high_bits - 1, self.spec.low_bits - 1, -1))
        for index, branch in enumerate(low_branches):
            self.low_tracks[branch] = self.height + BUS_MARGIN + index * TRACK_PITCH
        for index, branch in enumerate(high_branches):
            self.high_tracks[branch] = -BUS_MARGIN - index * TRACK_PITCH

        reach = {}
        for x, start, branch in self.lines:
            track = self.low_tracks.get(branch, self.high_tracks.get(branch))
            sign = 1 if track > start else -1
            self.shape(L.METAL4, box(x - LINE / 2, start, x + LINE / 2, track + sign * (VIA3 / 2 + VIA_END)))
            self.shape(L.VIA3, box(x - VIA3 / 2, track - VIA3 / 2, x + VIA3 / 2, track + VIA3 / 2))
            reach[branch] = min(reach.get(branch, x), x)
        for branch, x in reach.items():
            y = self.low_tracks.get(branch, self.high_tracks.get(branch))
            self.shape(L.METAL3, box(x - LINE, y - TRACK / 2, self.width, y + TRACK / 2))

        # grounded Metal3 screens between neighbouring buses, tied to the ring
        spine_left, spine_right = self.left(0) - 2.3, self.left(0) - 1.4
        for tracks, sign in ((self.low_tracks, 1), (self.high_tracks, -1)):
            ordered = sorted(tracks.values(), key=abs)
            screens = [(a + b) / 2 for a, b in zip(ordered, ordered[1:])]
            for y in screens:
                self.shape(L.METAL3, box(spine_left, y - SCREEN / 2, self.width, y + SCREEN / 2))
            edge = self.height - self.margin / 2 if sign > 0 else self.margin / 2
            far = screens[-1] + sign * SCREEN / 2
            self.shape(L.METAL3, box(spine_left, edge - sign * 0.3, spine_right, far))
            self.shape(L.METAL4, box(spine_left, edge - 0.3, spine_right, edge + 0.3))
            x = (spine_left + spine_right) / 2
            for spec, size in ((L.VIA3, VIA3), (L.VIA4, VIA4)):
                self.shape(spec, box(x - size / 2, edge - size / 2, x + size / 2, edge + size / 2))

    def keepout(self):
        """Boxes in um that no slit may come near: the top-plate metal and the shield's TopVia2 ties."""
        boxes = []
        for spec, margin in ((L.TOPMETAL1, 0.0), (L.MIM, 0.0), (L.TOPVIA2, VIA_CLEAR)):
            shapes = self.cell.begin_shapes_rec(self.layout.layer(*spec))
            while not shapes.at_end():
                found = shapes.shape().bbox().transformed(shapes.trans()).to_dtype(self.layout.dbu)
                boxes.append(found.enlarged(margin, margin))
                shapes.next()
        return boxes

    def shield(self):
        shield = db.Region(box(0, 0, self.width, self.height))
        holes = db.Region()
        keepout = self.keepout()
        for bottom, top in self.slits.values():
            # a lane stops short of any top-plate wiring that crosses it
            blocked = [(shape.left - HOLE_CLEAR, shape.right + HOLE_CLEAR) for shape in keepout
                       if shape.bottom < top and shape.top > bottom]
            for start, end in open_spans(HOLE_EDGE, self.width - HOLE_EDGE, blocked):
                while end - start >= HOLE_HEIGHT:
                    stop = min(start + HOLE_LENGTH, end)
                    holes.insert(box(start, bottom, stop, top))
                    start = stop + HOLE_BRIDGE
        self.cell.shapes(self.layout.layer(*L.TOPMETAL2)).insert(shield - holes)


def label(cell, layout, spec, name, x, y, size=0.4):
    cell.shapes(layout.layer(*L.pin(spec))).insert(box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    cell.shapes(layout.layer(*L.text(spec))).insert(db.Text(name, db.Trans(um(x), um(y))))


def build(spec):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    kit.load_pcells(spec.kit)
    sizes = array.sizes(spec)
    unit = Cmim(layout, sizes["unit_um"], sizes["unit_um"], f"{spec.cell}_unit")
    bridge = Cmim(layout, sizes["bridge_w_um"], sizes["bridge_l_um"], f"{spec.cell}_bridge")
    # the widest bridge is drawn aside only to learn its extents
    aside = db.Layout()
    aside.dbu = layout.dbu
    widest_um = kit.mim_width_um(spec.unit_cap_ff + BRIDGE_PARASITIC_MAX_FF / spec.low_units, sizes["unit_um"], spec.grid_um, spec.kit)
    widest = Cmim(aside, widest_um, sizes["bridge_l_um"], "widest")
    half = Half(layout, spec, unit, bridge, widest).draw()

    top = layout.create_cell(spec.cell)
    top.insert(db.CellInstArray(half.cell.cell_index(), db.Trans()))
    right = 2 * half.width + CENTRE_GAP
    top.insert(db.CellInstArray(half.cell.cell_index(), db.Trans(db.Trans.M90, um(right), 0)))

    # grounds of the two halves joined across the centre gap
    for y in (half.margin / 2, half.height - half.margin / 2):
        top.shapes(layout.layer(*L.METAL5)).insert(box(half.width - 1.0, y - STRIP / 2, half.width + CENTRE_GAP + 1.0, y + STRIP / 2))

    # pins at the inner edges
    for side, mirror in (("p", False), ("n", True)):
        def x_of(x):
            return right - x if mirror else x

        label(top, layout, L.TOPMETAL1, f"top_{side}", x_of(half.width - 1.0), half.exit_y)
        label(top, layout, L.TOPMETAL1, f"lowtop_{side}", x_of(half.width - 1.0), half.lowtop_y)
        for branch, y in {**half.low_tracks, **half.high_tracks}.items():
            label(top, layout, L.METAL3, f"bot_{side}{branch}", x_of(half.width - 0.3), y, size=0.3)
    label(top, layout, L.METAL5, "avss", half.width + CENTRE_GAP / 2, half.height - half.margin / 2)
    return layout, top


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    layout.write(str(path), options)
