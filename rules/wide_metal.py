import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

import gdsfile

# back-end layers of SG13G2 (sg13g2.lyp)
LAYERS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
IND = (27, 0)

# space in um beside a line wider than width over a parallel run longer than run, outside the excluded layer
Rule = namedtuple("Rule", "name layer space width run excluded", defaults=(None,))
RULES = (
    Rule("M1.e", "Metal1", 0.22, 0.3, 1.0),
    Rule("M1.f", "Metal1", 0.60, 10.0, 10.0),
    *(rule for n in range(2, 6) for rule in (
        Rule(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0),
        Rule(f"M{n}.f", f"Metal{n}", 0.60, 10.0, 10.0))),
    Rule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, IND),
)

# a passing rule also reports its nearest qualifying neighbour out to this many times its space
SEARCH = 2.0

# violations printed for each rule
SHOWN = 10

Result = namedtuple("Result", "rule state pairs")


class WideMetalError(Exception):
    pass


def to_dbu(layout, value):
    units = value / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise WideMetalError(f"{value} um is off the database grid of {layout.dbu} um")
    return round(units)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.begin_shapes(cell, index)).merged()


def lines(metal):
    """Return the merged metal with every polygon tagged by its own number."""
    tagged = db.Region()
    for number, polygon in enumerate(metal.each()):
        tagged.insert(db.PolygonWithProperties(polygon, {"line": number}))
    return tagged


def pairs(layout, metal, wide, rule, distance):
    # The kit's deck writes each rule as metal.sep(wide, space, projection_limits(run + 1 nm, nil)), with the
    # Euclidian metric, shielding and 90 degree angle limit used here too. In the deck the shielding also
    # hides the gap between two lines that are both wide, and every notch inside one polygon. Here each
    # line carries its own tag and only pairs of different lines are measured, so two wide lines are
    # caught and a notch is left to M1.b or Mn.b as in the deck.
    return metal.separation_check(
        wide, to_dbu(layout, distance), False, db.Metrics.Euclidian, None,
        to_dbu(layout, rule.run) + 1, None, True, db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
        db.PropertyConstraint.DifferentPropertiesConstraint)


def places(layout, metal, wide, rule, distance):
    # a gap between two wide lines is found from both sides
    found = {(pair.distance(), str(pair.bbox())): pair for pair in pairs(layout, metal, wide, rule, distance).each()}
    return [found[key] for key in sorted(found)]


def measure(layout, cell):
    """Return, for every rule, whether it was measured and the gaps narrower than its space, or else the
    nearest gap within the search range."""
    metals = {name: lines(region(layout, cell, layer)) for name, layer in LAYERS.items()}
    excluded = {layer: region(layout, cell, layer) for layer in {rule.excluded for rule in RULES} if layer}
    results = []
    for rule in RULES:
        metal = metals[rule.layer]
        if metal.is_empty():
            results.append(Result(rule, "no metal", []))
            continue

        # wide part, what survives an opening by half the width, so a line of exactly the width is not wide
        half = to_dbu(layout, rule.width / 2)
        base = metal.not_(excluded[rule.excluded], db.PropertyConstraint.NoPropertyConstraint) if rule.excluded else metal
        wide = base.sized(-half).sized(half)
        if wide.is_empty():
            results.append(Result(rule, "no wide line", []))
            continue

        violations = places(layout, metal, wide, rule, rule.space)
        if violations:
            results.append(Result(rule, "violated", violations))
        else:
            results.append(Result(rule, "passed", places(layout, metal, wide, rule, SEARCH * rule.space)[:1]))
    return results


def describe(layout, pair):
    box = pair.bbox().to_dtype(layout.dbu)
    return f"{pair.distance() * layout.dbu:.3f} um at ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"


def main(argv):
    found = gdsfile.measured(argv, "wide_metal", WideMetalError, measure)
    if found is None:
        return 2
    layout, cell, results = found

    failed = 0
    worst = None
    for rule, state, found in results:
        label = f"{rule.name} ({rule.space:.2f} um beside {rule.layer} wider than {rule.width:g} um over a run above {rule.run:g} um)"
        if state == "no metal":
            print(f"wide_metal: {rule.name} not measured, no {rule.layer} in {cell.name}")
        elif state == "no wide line":
            print(f"wide_metal: {rule.name} not measured, no {rule.layer} wider than {rule.width:g} um in {cell.name}")
        elif state == "violated":
            failed += 1
            for pair in found[:SHOWN]:
                print(f"wide_metal: {rule.name} space {describe(layout, pair)}")
            print(f"wide_metal: {label} fails at {len(found)} place{'' if len(found) == 1 else 's'}, "
                  f"worst margin {found[0].distance() * layout.dbu - rule.space:.3f} um")
        elif found:
            margin = found[0].distance() * layout.dbu - rule.space
            print(f"wide_metal: {label} passes, nearest {describe(layout, found[0])}, margin {margin:.3f} um")
            if worst is None or margin < worst[0]:
                worst = (margin, rule.name)
        else:
            print(f"wide_metal: {label} passes, none within {SEARCH * rule.space:.2f} um")

    if failed:
        print(f"wide_metal: {failed} of {len(RULES)} rules fail in {cell.name}")
        return 1
    if all(state.startswith("no ") for _, state, _ in results):
        print(f"wide_metal: nothing measured in {cell.name}, it holds no wide metal")
    elif worst is None:
        print(f"wide_metal: no rule fails in {cell.name}, no qualifying neighbour within the search range")
    else:
        print(f"wide_metal: no rule fails in {cell.name}, worst margin {worst[0]:.3f} um ({worst[1]})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
