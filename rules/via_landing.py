import sys
from collections import namedtuple

import klayout.db as db

import gdsfile

# layers of SG13G2 (sg13g2.lyp) that a contact or via joins
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# each cut with the layers it joins, below and above; a cut below lands on any one of its layers
Cut = namedtuple("Cut", "name below above")
CUTS = (
    Cut("Cont", ("Activ", "GatPoly"), ("Metal1",)),
    Cut("Via1", ("Metal1",), ("Metal2",)),
    Cut("Via2", ("Metal2",), ("Metal3",)),
    Cut("Via3", ("Metal3",), ("Metal4",)),
    Cut("Via4", ("Metal4",), ("Metal5",)),
    Cut("TopVia1", ("Metal5",), ("TopMetal1",)),
    Cut("Vmim", ("MIM",), ("TopMetal1",)),
    Cut("TopVia2", ("TopMetal1",), ("TopMetal2",)),
)

# places printed for each cut and side
SHOWN = 10

Result = namedtuple("Result", "cut count off")


class ViaLandingError(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.begin_shapes(cell, index))


def measure(layout, cell):
    """Return, for every cut, how many it has and, for each side, the cuts not wholly on that side's layers.

    The kit's deck measures each enclosure rule (TV1.c and the like) as an enclosed check, which only measures the
    cut's edges that lie inside the metal: a cut partly or wholly off its metal is not flagged there. Here a cut
    is off its side when any part of it lies outside the union of that side's layers."""
    results = []
    for cut in CUTS:
        cuts = region(layout, cell, LAYERS[cut.name]).merged()
        off = {}
        for side in (cut.below, cut.above):
            landing = db.Region()
            for name in side:
                landing += region(layout, cell, LAYERS[name])
            outside = cuts - landing
            off[side] = sorted(cuts.interacting(outside).each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        results.append(Result(cut, cuts.count(), off))
    return results


def describe(layout, polygon):
    centre = polygon.bbox().center().to_dtype(layout.dbu)
    return f"({centre.x:.3f}, {centre.y:.3f}) um"


def main(argv):
    found = gdsfile.measured(argv, "via_landing", ViaLandingError, measure)
    if found is None:
        return 2
    layout, cell, results = found

    failed = 0
    for cut, count, off in results:
        if count == 0:
            print(f"via_landing: {cut.name} not measured, none in {cell.name}")
            continue
        missed = False
        for side, places in off.items():
            if not places:
                continue
            missed = True
            failed += len(places)
            layers = " or ".join(side)
            for polygon in places[:SHOWN]:
                print(f"via_landing: {cut.name} at {describe(layout, polygon)} not wholly on {layers}")
            print(f"via_landing: {len(places)} of {count} {cut.name} not wholly on {layers}")
        if not missed:
            print(f"via_landing: {count} {cut.name}, every one wholly on {' or '.join(cut.below)} and {' or '.join(cut.above)}")

    if failed:
        print(f"via_landing: {failed} place{'' if failed == 1 else 's'} in {cell.name} where a cut is not wholly on its layers")
        return 1
    if all(count == 0 for _, count, _ in results):
        print(f"via_landing: nothing measured in {cell.name}, it holds no contact or via")
    else:
        print(f"via_landing: every contact and via in {cell.name} lies wholly on both its layers")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
