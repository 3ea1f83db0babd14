import klayout.db as db

from .. import array, kit
from . import layers as L

# gaps between Metal5 plates, and the grounded Metal5 strip in each
GAP_X = 1.2
GAP_Y = 4.0
STRIP_X = 0.5
STRIP_Y = 2.0

# top-plate wiring on TopMetal1
JOINT = 2.0
EXIT = 1.8
TM1_SPACE = 1.64

# bottom-plate taps and buses
LINE = 0.3
VIA4 = 0.19
VIA3 = 0.19
TRACK = 0.4
TRACK_PITCH = 1.0
BUS_MARGIN = 1.5

# TopVia1 rules, and the centre gap between the two halves
TV1 = 0.42
TV1_M5 = 0.1
TV1_TM1 = 0.42
TV2 = 0.9
CENTRE_GAP = 10.0

# holes in the TopMetal2 shield, kept clear of the top-plate wiring
HOLE_HEIGHT = 2.8
HOLE_LENGTH = 20.0
HOLE_BRIDGE = 2.0
HOLE_CLEAR = 3.0


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


class Cmim:
    """A static copy of the kit's cmim PCell, with the extents of its layers."""

    def __init__(self, layout, side_um, name):
        proxy = layout.create_cell("cmim", "SG13_dev", {"w": f"{side_um:.3f}u", "l": f"{side_um:.3f}u"})
        if proxy is None:
            raise kit.KitError("the SG13_dev cmim PCell could not be placed")
        self.cell = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
        self.cell.name = name
        layout.delete_cell(proxy.cell_index())
        self.side = side_um

        def extent(spec):
            found = self.cell.bbox_per_layer(layout.layer(*spec))
            if found.empty():
                raise kit.KitError(f"cmim PCell drew nothing on {spec}")
            return found.width() / 1000.0

        self.plate = extent(L.METAL5)
        self.top = extent(L.TOPMETAL1)
        self.mim = extent(L.MIM)
        if abs(self.mim - side_um) > 1e-6:
            raise kit.KitError(f"cmim PCell drew {self.mim} um for a side of {side_um} um")

    def place(self, parent, x_centre, y_centre):
        offset = self.cell.bbox().center()
        parent.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(um(x_centre) - offset.x, um(y_centre) - offset.y)))


class Half:
    """One side of the converter, drawn with its inner edge on the right."""

    def __init__(self, layout, spec, unit, bridge):
        self.layout = layout
        self.spec = spec
        self.unit = unit
        self.bridge = bridge
        self.cell = layout.create_cell("cdac_half")
        self.columns = spec.row_units
        self.pitch_x = unit.plate + GAP_X
        self.pitch_y = unit.plate + GAP_Y
        self.width = self.columns * self.pitch_x + GAP_X
        self.height = len(array.ROWS) * self.pitch_y + GAP_Y
        self.lines = {}
        self.exit_y = None
        self.low_tracks = {}
        self.high_tracks = {}

    def shape(self, spec, rect):
        self.cell.shapes(self.layout.layer(*spec)).insert(rect)

    def centre(self, row, column):
        x = GAP_X + column * self.pitch_x + self.unit.plate / 2
        y = GAP_Y + (len(array.ROWS) - 1 - row) * self.pitch_y + self.unit.plate / 2
        return x, y

    def draw(self):
        slots = array.slots(self.spec)
        self.bridge_slot = next(slot for slot in slots if slot.role == "bridge")
        for slot in slots:
            x, y = self.centre(slot.row, slot.column)
            (self.bridge if slot.role == "bridge" else self.unit).place(self.cell, x, y)
        self.ground_mesh()
        for slot in slots:
            if slot.role == "dummy":
                self.dummy(slot)
            elif slot.role == "unit":
                self.tap(slot)
        self.top_plates(slots)
        self.buses()
        self.shield(slots)
        return self

    def ground_mesh(self):
        bridge = self.bridge_slot
        bx, by = self.centre(bridge.row, bridge.column)
        below_bridge = by - self.bridge.plate / 2 - GAP_Y / 2
        for j in range(self.columns + 1):
            x = j * self.pitch_x + GAP_X / 2
            self.shape(L.METAL5, box(x - STRIP_X / 2, GAP_Y / 2 - STRIP_Y / 2, x + STRIP_X / 2, self.height - GAP_Y / 2 + STRIP_Y / 2))
        for i in range(len(array.ROWS) + 1):
            y = i * self.pitch_y + GAP_Y / 2
            left = GAP_X / 2 - STRIP_X / 2
            right = self.width - GAP_X / 2 + STRIP_X / 2
            if abs(y - below_bridge) < 1e-6:
                # the bridge's bottom plate drops through this strip to the top plate below
                cut = 0.5 + 0.6
                self.shape(L.METAL5, box(left, y - STRIP_Y / 2, bx - cut, y + STRIP_Y / 2))
                self.shape(L.METAL5, box(bx + cut, y - STRIP_Y / 2, right, y + STRIP_Y / 2))
            else:
                self.shape(L.METAL5, box(left, y - STRIP_Y / 2, right, y + STRIP_Y / 2))

    def dummy(self, slot):
        x, y = self.centre(slot.row, slot.column)
        half = self.unit.plate / 2
        inset = (self.unit.plate - self.unit.top) / 2
        # the bottom dummy row ties down, every other row ties up
        sign = -1 if slot.row == len(array.ROWS) - 1 else 1
        edge = y + sign * half
        strip = edge + sign * (GAP_Y - STRIP_Y) / 2
        self.shape(L.METAL5, box(x - 0.5, edge, x + 0.5, strip + sign * 0.1))
        via = edge + sign * (0.14 + TV1 / 2)
        self.shape(L.TOPVIA1, box(x - TV1 / 2, via - TV1 / 2, x + TV1 / 2, via + TV1 / 2))
        self.shape(L.TOPMETAL1, box(x - 0.82, edge - sign * (inset + 0.5), x + 0.82, via + sign * (TV1 / 2 + TV1_TM1)))

    def tap(self, slot):
        x, y = self.centre(slot.row, slot.column)
        half = self.unit.plate / 2
        border = (self.unit.plate - self.unit.mim) / 2
        low = slot.branch < self.spec.low_bits
        sign = 1 if low else -1
        via = y + sign * (half - border / 2)
        self.shape(L.VIA4, box(x - VIA4 / 2, via - VIA4 / 2, x + VIA4 / 2, via + VIA4 / 2))
        self.lines[(slot.row, slot.column)] = (x, via - sign * (VIA4 / 2 + 0.05), slot.branch)

    def top_plates(self, slots):
        used = {(slot.row, slot.column): slot for slot in slots if slot.role == "unit"}
        plate_top = self.unit.top / 2
        for (row, column) in used:
            if (row, column + 1) in used:
                x1, y = self.centre(row, column)
                x2, _ = self.centre(row, column + 1)
                self.shape(L.TOPMETAL1, box(x1 + plate_top - 0.5, y - JOINT / 2, x2 - plate_top + 0.5, y + JOINT / 2))

        bridge = self.bridge_slot
        bx, by = self.centre(bridge.row, bridge.column)
        _, low_y = self.centre(bridge.row - 1, bridge.column)
        _, high_y = self.centre(bridge.row + 1, bridge.column)
        bridge_top = self.bridge.top / 2

        # bridge top plate up to the low row
        self.shape(L.TOPMETAL1, box(bx - JOINT / 2, by + bridge_top - 0.5, bx + JOINT / 2, low_y - plate_top + 0.5))

        # bridge bottom plate down to the high row
        plate_bottom = by - self.bridge.plate / 2
        inset = (self.bridge.plate - self.bridge.top) / 2
        via = plate_bottom + inset - TM1_SPACE - 0.1 - TV1 / 2 - TV1_TM1
        self.shape(L.METAL5, box(bx - 0.5, plate_bottom + 0.1, bx + 0.5, via - TV1 / 2 - TV1_M5))
        self.shape(L.TOPVIA1, box(bx - TV1 / 2, via - TV1 / 2, bx + TV1 / 2, via + TV1 / 2))
        self.shape(L.TOPMETAL1, box(bx - JOINT / 2, via + TV1 / 2 + TV1_TM1, bx + JOINT / 2, high_y + plate_top - 0.5))

        # high-side top plate out along the gap below the high row
        self.exit_y = high_y - self.unit.plate / 2 - GAP_Y / 2
        self.shape(L.TOPMETAL1, box(bx - JOINT / 2, high_y - plate_top + 0.5, bx + JOINT / 2, self.exit_y - EXIT / 2))
        self.shape(L.TOPMETAL1, box(bx - JOINT / 2, self.exit_y - EXIT / 2, self.width, self.exit_y + EXIT / 2))

    def buses(self):
        low_branches = list(range(self.spec.low_bits))
        high_branches = list(range(self.spec.low_bits, self.spec.low_bits + self.spec.high_bits))
        for index, branch in enumerate(low_branches):
            self.low_tracks[branch] = self.height + BUS_MARGIN + index * TRACK_PITCH
        for index, branch in enumerate(high_branches):
            self.high_tracks[branch] = -BUS_MARGIN - index * TRACK_PITCH

        reach = {}
        for x, start, branch in self.lines.values():
            track = self.low_tracks.get(branch, self.high_tracks.get(branch))
            sign = 1 if track > start else -1
            self.shape(L.METAL4, box(x - LINE / 2, start, x + LINE / 2, track + sign * (VIA3 / 2 + 0.05)))
            self.shape(L.VIA3, box(x - VIA3 / 2, track - VIA3 / 2, x + VIA3 / 2, track + VIA3 / 2))
            reach[branch] = min(reach.get(branch, x), x)
        for branch, x in reach.items():
            y = self.low_tracks.get(branch, self.high_tracks.get(branch))
            self.shape(L.METAL3, box(x - LINE, y - TRACK / 2, self.width, y + TRACK / 2))

    def shield(self, slots):
        # the shield is held under the 30 um slit limit by rows of holes in the gaps
        bx, _ = self.centre(self.bridge_slot.row, self.bridge_slot.column)
        rows = len(array.ROWS)
        wired = {
            1: (bx - 1.0 - HOLE_CLEAR, self.width),
            rows - 2: (bx - 1.0 - HOLE_CLEAR, bx + 1.0 + HOLE_CLEAR),
            rows - 3: (bx - 1.0 - HOLE_CLEAR, bx + 1.0 + HOLE_CLEAR),
        }
        shield = db.Region(box(0, 0, self.width, self.height))
        holes = db.Region()
        edge = 2.5
        for gap in range(1, rows):
            y = gap * self.pitch_y + GAP_Y / 2
            spans = [(edge, self.width - edge)]
            if gap in wired:
                left, right = wired[gap]
                spans = [(edge, left), (right, self.width - edge)]
            for start, end in spans:
                while end - start >= HOLE_HEIGHT:
                    stop = min(start + HOLE_LENGTH, end)
                    holes.insert(box(start, y - HOLE_HEIGHT / 2, stop, y + HOLE_HEIGHT / 2))
                    start = stop + HOLE_BRIDGE
        self.cell.shapes(self.layout.layer(*L.TOPMETAL2)).insert(shield - holes)
        for slot in slots:
            if slot.role == "dummy" and slot.row in (0, len(array.ROWS) - 1) and slot.column % 4 == 1:
                x, y = self.centre(slot.row, slot.column)
                self.shape(L.TOPVIA2, box(x - TV2 / 2, y - TV2 / 2, x + TV2 / 2, y + TV2 / 2))


def label(cell, layout, spec, name, x, y, size=0.4):
    cell.shapes(layout.layer(*L.pin(spec))).insert(box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    cell.shapes(layout.layer(*L.text(spec))).insert(db.Text(name, db.Trans(um(x), um(y))))


def build(spec):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    kit.load_pcells(spec.kit)
    sizes = array.sizes(spec)
    unit = Cmim(layout, sizes["unit_um"], "cdac_unit")
    bridge = Cmim(layout, sizes["bridge_um"], "cdac_bridge")
    half = Half(layout, spec, unit, bridge).draw()

    top = layout.create_cell("cdac")
    top.insert(db.CellInstArray(half.cell.cell_index(), db.Trans()))
    right = 2 * half.width + CENTRE_GAP
    top.insert(db.CellInstArray(half.cell.cell_index(), db.Trans(db.Trans.M90, um(right), 0)))

    # grounds of the two halves joined across the centre gap
    for y in (GAP_Y / 2, half.height - GAP_Y / 2):
        top.shapes(layout.layer(*L.METAL5)).insert(box(half.width - 1.0, y - STRIP_Y / 2, half.width + CENTRE_GAP + 1.0, y + STRIP_Y / 2))

    # pins at the inner edges
    for side, mirror in (("p", False), ("n", True)):
        def x_of(x):
            return right - x if mirror else x

        label(top, layout, L.TOPMETAL1, f"top_{side}", x_of(half.width - 1.0), half.exit_y)
        for branch, y in {**half.low_tracks, **half.high_tracks}.items():
            label(top, layout, L.METAL3, f"bot_{side}{branch}", x_of(half.width - 0.3), y, size=0.3)
    label(top, layout, L.METAL5, "avss", half.width + CENTRE_GAP / 2, half.height - GAP_Y / 2)
    return layout, top


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    layout.write(str(path), options)
