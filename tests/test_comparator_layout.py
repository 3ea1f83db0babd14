import dataclasses
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from wetcap import comparator
from wetcap.layout import comparator as drawn
from wetcap.layout import layers, rows
from planting import patched_copy

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005
SIZES = comparator.Sizes(1, 9, 9.13, 2, 25.98, 4.265, 3.525, 0.0, 21.14)
PAIRS = {"preamplifier input pair": (("XM1A", "XM1B"), ("XM2A", "XM2B")),
         "latch input pair": (("XL1A", "XL1B"), ("XL2A", "XL2B"))}
MATCHED = [name for first, second in PAIRS.values() for name in first + second]

# traced from the gates up; Activ is left out, because it would join every source to its drain
WIRING = (rows.GATPOLY, rows.CONT, rows.METAL1, rows.VIA1, rows.METAL2, rows.VIA2, layers.METAL3, layers.VIA3,
          layers.METAL4, layers.VIA4, layers.METAL5)


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    placements = {}
    layout, top = drawn.build(SIZES, placements)
    return layout, top, placements


def gate_centroid(layout, instances, shift=db.Trans()):
    """Area-weighted centroid, in um, of the channel areas (GatPoly over Activ) of a group of kit-cell instances."""
    area = sx = sy = 0.0
    for instance in instances:
        cell = layout.cell(instance.cell_index)
        gates = (db.Region(cell.begin_shapes_rec(layout.layer(*drawn.GATPOLY)))
                 & db.Region(cell.begin_shapes_rec(layout.layer(*drawn.ACTIV))))
        trans = shift * instance.trans if instance is instances[0] else instance.trans
        for polygon in gates.transformed(trans).each():
            size = polygon.area()
            centre = polygon.bbox().center()
            area += size
            sx += centre.x * size
            sy += centre.y * size
    assert area > 0
    return sx / area * layout.dbu, sy / area * layout.dbu


@pytest.mark.parametrize("pair", sorted(PAIRS))
def test_halves_of_each_matched_pair_share_a_centroid(placed, pair):
    layout, _, placements = placed
    first, second = PAIRS[pair]
    one = gate_centroid(layout, [instance for name in first for instance in placements[name]])
    other = gate_centroid(layout, [instance for name in second for instance in placements[name]])
    assert abs(one[0] - other[0]) <= GRID and abs(one[1] - other[1]) <= GRID, f"{pair}: {one} against {other}"


# one of two equal fingers moved by two grid steps moves the centroid by one, which passes; three steps fail
@pytest.mark.parametrize("steps, caught", [(2, False), (3, True)])
def test_centroid_of_a_shifted_finger(placed, steps, caught):
    layout, _, placements = placed
    shift = db.Trans(int(round(steps * GRID / layout.dbu)), 0)
    one = gate_centroid(layout, placements["XM1A"] + placements["XM1B"], shift)
    other = gate_centroid(layout, placements["XM2A"] + placements["XM2B"])
    assert (abs(one[0] - other[0]) > GRID + 1e-9) == caught


def test_matched_pairs_have_dummies_at_both_ends(placed):
    layout, top, placements = placed
    for first, second in PAIRS.values():
        row = sorted(instance.bbox().left for name in first + second for instance in placements[name])
        dummies = [instance.bbox().left for name in placements if name.startswith(f"dummy {first[0]}")
                   for instance in placements[name]]
        assert len(dummies) == 2
        assert min(dummies) < row[0] and max(dummies) > row[-1]


RING_LAYERS = (rows.ACTIV, rows.PSD, rows.METAL1, rows.NWELL)
RING_MESSAGE = "no closed p+ ring holds every device of the matched pairs"
MIRROR_MESSAGE = "has no mirrored partner"


def drawn_region(layout, top, spec):
    return db.Region(top.begin_shapes_rec(layout.layer(*spec)))


def ring_holes(activ, psd, metal1, nwell):
    """The hole of every closed loop of p+ substrate tap (Activ under pSD, outside NWell) that Metal1 covers."""
    tap = ((activ & psd & metal1) - nwell).merged()
    return [db.Region(db.Polygon(list(polygon.each_point_hole(hole)))) for polygon in tap.each()
            for hole in range(polygon.holes())]


def matched_devices(placements):
    devices = {}
    for name in MATCHED:
        devices[name] = db.Region()
        for instance in placements[name]:
            devices[name].insert(instance.bbox())
    return devices


def strays(holes, devices):
    """For each ring, the devices that do not lie wholly in its hole."""
    return [sorted(name for name, area in devices.items() if not (area - hole).is_empty()) for hole in holes]


def check_ring(layout, top, placements):
    holes = ring_holes(*(drawn_region(layout, top, spec) for spec in RING_LAYERS))
    outside = strays(holes, matched_devices(placements))
    assert [] in outside, f"{RING_MESSAGE}: {len(holes)} closed rings, outside each of them {outside}"


@dataclasses.dataclass(frozen=True)
class Finger:
    """One channel of a device with the diffusion contacts either side, each as (box in dbu, net) from the left."""
    device: str
    parts: tuple

    def moved(self, dx, dy):
        return Finger(self.device, tuple((box.moved(dx, dy), net) for box, net in self.parts))

    def unflipped(self):
        (left, left_net), gate, (right, right_net) = self.parts
        return Finger(self.device, ((left, right_net), gate, (right, left_net)))


class Wiring:
    """Nets of the drawn layout, traced on the wiring layers."""

    def __init__(self, layout, top):
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {spec: self.extractor.make_layer(layout.layer(*spec), f"layer{spec[0]}") for spec in WIRING}
        chain = [self.layers[spec] for spec in WIRING]
        for lower, upper in zip(chain, chain[1:]):
            self.extractor.connect(lower)
            self.extractor.connect(lower, upper)
        self.extractor.connect(chain[-1])
        self.extractor.extract_netlist()

    def net(self, spec, box):
        net = self.extractor.probe_net(self.layers[spec], box.center())
        assert net is not None, f"nothing drawn on {spec} at {box}"
        return net.circuit().name, net.cluster_id


def fingers(layout, placements, names, wiring):
    found = []
    for name in names:
        for instance in placements[name]:
            cell = layout.cell(instance.cell_index)

            def shapes(spec):
                return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).transformed(instance.cplx_trans)

            activ = shapes(rows.ACTIV)
            contacts = [polygon.bbox() for polygon in shapes(rows.METAL1).interacting(activ).each()]
            for channel in (shapes(rows.GATPOLY) & activ).each():
                box = channel.bbox()
                level = [contact for contact in contacts if contact.bottom < box.top and contact.top > box.bottom]
                before = [contact for contact in level if contact.right <= box.left]
                after = [contact for contact in level if contact.left >= box.right]
                assert before and after, f"{name}: the channel at {box} lacks a diffusion contact on one side"
                left, right = max(before, key=lambda c: c.right), min(after, key=lambda c: c.left)
                found.append(Finger(name, ((left, wiring.net(rows.METAL1, left)), (box, wiring.net(rows.GATPOLY, box)),
                                           (right, wiring.net(rows.METAL1, right)))))
    return found


def distance(one, other):
    return max(abs(a - b) for (box, _), (partner, _) in zip(one, other)
               for a, b in zip((box.left, box.bottom, box.right, box.top),
                               (partner.left, partner.bottom, partner.right, partner.top)))


def mirror_misfit(fingers):
    """The worst finger of a pair and its distance in dbu from its partner, the nearest finger whose contacts and
    channel lie at the mirrored places about the pair's axis with the same nets; infinite when none has the nets."""
    twice_axis = min(f.parts[1][0].left for f in fingers) + max(f.parts[1][0].right for f in fingers)
    worst, device = 0, None
    for finger in fingers:
        image = tuple((db.Box(twice_axis - box.right, box.bottom, twice_axis - box.left, box.top), net)
                      for box, net in reversed(finger.parts))
        nets = [net for _, net in image]
        fits = [distance(image, other.parts) for other in fingers if [net for _, net in other.parts] == nets]
        misfit = min(fits, default=math.inf)
        if misfit > worst:
            worst, device = misfit, finger.device
    return worst, device


def check_mirror(layout, top, placements, pair, wiring=None):
    first, second = PAIRS[pair]
    worst, device = mirror_misfit(fingers(layout, placements, first + second, wiring or Wiring(layout, top)))
    step = round(GRID / layout.dbu)
    assert worst != math.inf, f"{pair}: {device} {MIRROR_MESSAGE} with its nets in mirrored order"
    assert worst <= step, (f"{pair}: {device} {MIRROR_MESSAGE} within one grid step, "
                           f"the nearest is {worst * layout.dbu:.3f} um off")


@pytest.fixture(scope="module")
def wiring(placed):
    layout, top, _ = placed
    return Wiring(layout, top)


@pytest.fixture(scope="module")
def preamplifier(placed, wiring):
    layout, _, placements = placed
    first, second = PAIRS["preamplifier input pair"]
    return fingers(layout, placements, first + second, wiring), round(GRID / layout.dbu)


@pytest.fixture(scope="module")
def ring_layers(placed):
    layout, top, placements = placed
    drawing = {spec: drawn_region(layout, top, spec) for spec in RING_LAYERS}
    holes = ring_holes(*drawing.values())
    holding = [hole for hole, outside in zip(holes, strays(holes, matched_devices(placements))) if not outside]
    assert holding, RING_MESSAGE
    return drawing, holding[0].bbox(), round(GRID / layout.dbu)


def test_matched_pairs_lie_inside_one_closed_ring(placed):
    check_ring(*placed)


@pytest.mark.parametrize("pair", sorted(PAIRS))
def test_matched_pairs_are_mirror_images(placed, wiring, pair):
    check_mirror(*placed, pair, wiring)


# a cut of one grid step across one side opens the ring; the same cut stopped one step short leaves it closed
@pytest.mark.parametrize("spec", [rows.ACTIV, rows.PSD, rows.METAL1], ids=["Activ", "pSD", "Metal1"])
@pytest.mark.parametrize("through, caught", [(False, False), (True, True)])
def test_ring_with_a_gap(placed, ring_layers, spec, through, caught):
    _, _, placements = placed
    drawing, hole, step = ring_layers
    y = hole.center().y
    cut = db.Box(hole.left - 5000, y, hole.left - (0 if through else step), y + step)
    opened = [region - db.Region(cut) if layer == spec else region for layer, region in drawing.items()]
    outside = strays(ring_holes(*opened), matched_devices(placements))
    assert ([] not in outside) == caught


# a device touching the inner edge of the ring is inside it, one grid step further it is not
@pytest.mark.parametrize("name, side", [("XM1A", "left"), ("XM1A", "bottom"), ("XL1B", "right"), ("XL1B", "top")])
@pytest.mark.parametrize("steps, caught", [(0, False), (1, True)])
def test_device_at_the_edge_of_the_ring(placed, ring_layers, name, side, steps, caught):
    _, _, placements = placed
    drawing, hole, step = ring_layers
    devices = matched_devices(placements)
    area = devices[name].bbox()
    shift = {"left": (hole.left - area.left - steps * step, 0), "right": (hole.right - area.right + steps * step, 0),
             "bottom": (0, hole.bottom - area.bottom - steps * step), "top": (0, hole.top - area.top + steps * step)}
    devices[name] = devices[name].moved(*shift[side])
    outside = strays(ring_holes(*drawing.values()), devices)
    assert ([] not in outside) == caught


def replaced(fingers, device, change):
    return [change(finger) if finger.device == device else finger for finger in fingers]


# the inner fingers set no end of the pair, so moving one leaves the axis in place
@pytest.mark.parametrize("dx, dy, caught", [(1, 0, False), (2, 0, True), (-2, 0, True), (0, 1, False), (0, 2, True)])
def test_mirror_of_a_moved_finger(preamplifier, dx, dy, caught):
    found, step = preamplifier
    worst, device = mirror_misfit(replaced(found, "XM2A", lambda finger: finger.moved(dx * step, dy * step)))
    assert worst == max(abs(dx), abs(dy)) * step
    assert (worst > step) == caught


@pytest.mark.parametrize("first, second, caught", [(2, 1, True), (1, 2, True), (1, 1, False)])
def test_worst_mirror_misfit_in_both_orders(preamplifier, first, second, caught):
    found, step = preamplifier
    found = replaced(found, "XM1A", lambda finger: finger.moved(0, first * step))
    found = replaced(found, "XM2A", lambda finger: finger.moved(0, second * step))
    worst, device = mirror_misfit(found)
    assert worst == max(first, second) * step
    assert device == ("XM1A" if first > second else "XM2A" if second > first else device)
    assert (worst > step) == caught


# a second, mirrored couple three steps higher is farther from the first, whichever comes first
@pytest.mark.parametrize("ahead", [True, False])
def test_partner_is_the_nearest_with_the_mirrored_nets(preamplifier, ahead):
    found, step = preamplifier
    extra = [finger.moved(0, 3 * step) for finger in found if finger.device in ("XM1A", "XM1B")]
    assert mirror_misfit(extra + found if ahead else found + extra) == (0, None)


# the first of the unflipped finger and its partner is named
@pytest.mark.parametrize("device, named", [("XM1A", "XM1A"), ("XM1B", "XM1A"), ("XM2B", "XM2A")])
def test_unflipped_finger(preamplifier, device, named):
    found, _ = preamplifier
    assert mirror_misfit(replaced(found, device, Finger.unflipped)) == (math.inf, named)


FAULTS = {"comparator_ring_dropped": "ring", "comparator_pair_unflipped": "mirror"}

BUILD = """
import json
import sys

import wetcap
from wetcap import comparator
from wetcap.layout import comparator as drawn

sizes, gds, report = sys.argv[1:]
placements = {}
layout, top = drawn.build(comparator.Sizes(*json.loads(sizes)), placements)
layout.write(gds)
with open(report, "w") as handle:
    json.dump({"package": wetcap.__file__,
               "placements": {name: [[layout.cell(instance.cell_index).name, str(instance.trans)]
                                     for instance in instances] for name, instances in placements.items()}}, handle)
"""


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """The comparator built in a subprocess from a copy of the package, clean and with each fault patched in."""
    runs = {}
    for fault in (None, *FAULTS):
        root = tmp_path_factory.mktemp(fault or "clean")
        patched_copy(root, fault)
        command = [sys.executable, "-c", BUILD, json.dumps(dataclasses.astuple(SIZES)), str(root / "comparator.gds"),
                   str(root / "placements.json")]
        runs[fault] = root, subprocess.Popen(command, cwd=root, env=dict(os.environ, PYTHONPATH=str(root)),
                                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    built = {}
    for fault, (root, run) in runs.items():
        output, _ = run.communicate(timeout=120)
        assert run.returncode == 0, output
        report = json.loads((root / "placements.json").read_text())
        assert Path(report["package"]).is_relative_to(root)
        layout = db.Layout()
        layout.read(str(root / "comparator.gds"))
        top = layout.cell("comparator")
        instances = {(layout.cell(instance.cell_index).name, str(instance.trans)): instance
                     for instance in top.each_inst()}
        placements = {name: [instances[tuple(key)] for key in keys] for name, keys in report["placements"].items()}
        built[fault] = layout, top, placements
    return built


@pytest.mark.parametrize("fault", [None, *FAULTS])
def test_planted_fault_fails_its_layout_test(planted, fault):
    layout, top, placements = planted[fault]
    checks = {"ring": (RING_MESSAGE, lambda: check_ring(layout, top, placements)),
              "mirror": (MIRROR_MESSAGE, lambda: [check_mirror(layout, top, placements, pair) for pair in PAIRS])}
    for name, (message, check) in checks.items():
        if FAULTS.get(fault) == name:
            with pytest.raises(AssertionError, match=message.replace("+", r"\+")):
                check()
        else:
            check()
