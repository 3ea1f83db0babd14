import math

import klayout.db as db
import pytest

from labels import labelled_ports

from wetcap import selfclk
from wetcap.layout import rows, selfclk as drawn

SIZES = {"design": selfclk.Sizes(21.14, 9.54), "wide": selfclk.Sizes(30.0, 14.0)}

# a quiet part keeps this far from every logic device, the reach of a substrate tie in LU.b
APART_UM = 20.0
# a tie sits at the foot of its row, below the capacitor's plate
ROW_FOOT_UM = 1.5


def quiet_groups(placements):
    return {"timing capacitor": [drawn.TIMING],
            "bias resistor": sorted(name for name in placements if name.startswith(drawn.BIAS_RESISTOR))}


def outline(placements, names):
    box = db.Box()
    for name in names:
        for instance in placements[name]:
            box += instance.bbox()
    return box


def gap_um(first, second, dbu=0.001):
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return math.hypot(dx, dy) * dbu


def separation_um(placements, group):
    """Distance from a group of parts to the nearest logic device."""
    logic = [name for name in placements if name.startswith(drawn.LOGIC)]
    if not logic:
        raise ValueError("no logic device is placed")
    area = outline(placements, group)
    return min(gap_um(area, outline(placements, [name])) for name in logic)


def tie_problems(layout, top, placements, group):
    """What keeps a group of parts from standing between substrate ties of its own in a row without logic."""
    area = outline(placements, group)
    ties = [shape.bbox() for shape in top.shapes(layout.layer(*rows.SUBSTRATE)).each()]
    ties = [tie for tie in ties if tie.bottom >= area.bottom - ROW_FOOT_UM / layout.dbu and tie.top <= area.top]
    neighbours = [(outline(placements, [name]), name) for name in placements if name not in group]
    neighbours = [(box, name) for box, name in neighbours if box.bottom < area.top and box.top > area.bottom]
    problems = [f"{name} is in the row" for _, name in neighbours if name.startswith(drawn.LOGIC)]
    members = [(tie, "tie") for tie in ties] + neighbours
    left = [entry for entry in members if entry[0].right <= area.left]
    right = [entry for entry in members if entry[0].left >= area.right]
    if not left or max(left, key=lambda entry: entry[0].right)[1] != "tie":
        problems.append("no tie on the left")
    if not right or min(right, key=lambda entry: entry[0].left)[1] != "tie":
        problems.append("no tie on the right")
    return problems


@pytest.fixture(scope="module", params=sorted(SIZES))
def placed(request):
    placements = {}
    layout, top = drawn.build(SIZES[request.param], placements)
    return layout, top, placements


def test_every_port_is_labelled_on_metal(placed):
    layout, top, _ = placed
    assert sorted(labelled_ports(layout, top)) == sorted(selfclk.PORTS)


def test_every_device_is_placed_once(placed):
    _, _, placements = placed
    names = [device.name for _, members in selfclk.devices(SIZES["design"]) for device in members]
    assert sorted(placements) == sorted(names)
    assert all(len(instances) == 1 for instances in placements.values())


def test_timing_capacitor_and_bias_resistor_stand_apart_from_the_logic(placed):
    layout, top, placements = placed
    for label, group in quiet_groups(placements).items():
        assert separation_um(placements, group) >= APART_UM, label
        assert tie_problems(layout, top, placements, group) == [], label


def test_bias_resistor_is_both_units():
    placements = {}
    drawn.build(SIZES["design"], placements)
    assert quiet_groups(placements)["bias resistor"] == ["XRBA", "XRBB"]


def moved(monkeypatch, change):
    original = drawn.plan

    def plan(sizes):
        return change(original(sizes))

    monkeypatch.setattr(drawn, "plan", plan)
    placements = {}
    layout, top = drawn.build(SIZES["design"], placements)
    return layout, top, placements


def test_timing_capacitor_among_the_logic_fails(monkeypatch):
    def change(plan):
        timing = [part for part in plan[5].parts if part[0] == "device" and part[1].name == drawn.TIMING]
        plan[5].parts = [part for part in plan[5].parts if part not in timing]
        plan[1].parts = plan[1].parts[:1] + timing + plan[1].parts[1:]
        return plan

    layout, top, placements = moved(monkeypatch, change)
    group = [drawn.TIMING]
    assert separation_um(placements, group) < APART_UM
    assert any("is in the row" in problem for problem in tie_problems(layout, top, placements, group))


def test_timing_capacitor_without_its_ties_fails(monkeypatch):
    def change(plan):
        parts = plan[5].parts
        index = next(k for k, part in enumerate(parts) if part[0] == "device" and part[1].name == drawn.TIMING)
        plan[5].parts = parts[:index - 1] + [parts[index]]
        return plan

    layout, top, placements = moved(monkeypatch, change)
    problems = tie_problems(layout, top, placements, [drawn.TIMING])
    assert "no tie on the left" in problems and "no tie on the right" in problems


def logic_at(*distances):
    """Placements of one quiet part and logic devices to its right at the given gaps in um."""
    class Placed:
        def __init__(self, box):
            self.box = box

        def bbox(self):
            return self.box

    found = {"XC": [Placed(db.Box(0, 0, 10000, 10000))]}
    for index, distance in enumerate(distances):
        left = 10000 + round(distance * 1000)
        found[f"XI{index}N"] = [Placed(db.Box(left, 0, left + 1000, 1000))]
    return found


def test_separation_just_past_the_limit():
    assert separation_um(logic_at(APART_UM), ["XC"]) >= APART_UM
    assert separation_um(logic_at(APART_UM - 0.005), ["XC"]) < APART_UM


@pytest.mark.parametrize("distances", [(30.0, 12.0), (12.0, 30.0)])
def test_separation_takes_the_nearest_logic_device(distances):
    assert separation_um(logic_at(*distances), ["XC"]) == pytest.approx(12.0)


def test_missing_parts_fail():
    with pytest.raises(ValueError):
        separation_um(logic_at(), ["XC"])
    with pytest.raises(KeyError):
        separation_um(logic_at(30.0), [drawn.TIMING, "XRBA"])


def test_rows_that_leave_a_device_out_fail(monkeypatch):
    original = selfclk.devices

    def devices(sizes):
        groups = original(sizes)
        extra = selfclk.Device("XCX", "cap_cmim", ("th", "dvss"), 5.0, 5.0)
        return groups[:-1] + [(groups[-1][0], groups[-1][1] + [extra])]

    monkeypatch.setattr(selfclk, "devices", devices)
    with pytest.raises(rows.LayoutError, match="leave out XCX"):
        drawn.plan(SIZES["design"])


def test_same_gds_on_two_builds(tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    drawn.build_file(SIZES["design"], first)
    drawn.build_file(SIZES["design"], second)
    assert first.read_bytes() == second.read_bytes()
