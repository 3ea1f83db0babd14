import pytest

from wetcap.layout import rows
from wetcap.layout.rows import Terminal

PAIR = (("a", "b"),)


def channel(*connections):
    return [Terminal(net, x, 0.0, "low") for net, x in connections]


def test_pair_on_the_sides_of_its_lines_shares_a_track():
    slots = rows.mirrored_slots(channel(("a", -2.0), ("c", 1.0), ("b", 2.0)), PAIR, 0.0)
    assert slots == [(("a", None), ("b", None)), (("c", None),)]


def test_pair_across_the_axis_is_twisted():
    slots = rows.mirrored_slots(channel(("a", -2.0), ("b", -1.0), ("b", 1.0), ("a", 2.0)), PAIR, 0.0)
    assert slots == [(("b", -1), ("a", 1)), (("a", -1), ("b", 1))]


def test_crossed_pair_takes_the_far_track_alone():
    assert rows.mirrored_slots(channel(("b", -1.0), ("a", 1.0)), PAIR, 0.0) == [(("b", -1), ("a", 1))]


# the first pair is turned over, so the far tracks of the two pairs are five tracks apart
def test_twisted_pairs_keep_their_far_tracks_apart():
    pairs = (("a", "b"), ("c", "d"))
    slots = rows.mirrored_slots(channel(("a", -2.0), ("b", -1.0), ("b", 1.0), ("a", 2.0), ("c", -3.0), ("d", -4.0),
                                        ("d", 4.0), ("c", 3.0)), pairs, 0.0)
    assert slots == [(("b", -1), ("a", 1)), (("a", -1), ("b", 1)), (), (), (("c", -1), ("d", 1)),
                     (("d", -1), ("c", 1))]


def test_matched_connection_on_the_axis_fails():
    with pytest.raises(rows.LayoutError, match="on the axis"):
        rows.mirrored_slots(channel(("a", 0.0), ("b", 2.0)), PAIR, 0.0)


# lines 1 um apart share a column, one grid step closer they do not
@pytest.mark.parametrize("gap, columns", [(1.0, 1), (0.995, 2)])
def test_packed_lines_keep_their_clearance(gap, columns):
    placed = rows.pack({"p": (0.0, 5.0), "q": (5.0 + gap, 8.0)})
    assert len(set(placed.values())) == columns


@pytest.mark.parametrize("order", [("p", "q", "r"), ("r", "q", "p")])
def test_packing_takes_the_longest_line_first_in_either_order(order):
    spans = {"p": (0.0, 10.0), "q": (2.0, 4.0), "r": (11.0, 12.0)}
    assert rows.pack({name: spans[name] for name in order}) == {"p": 0, "q": 1, "r": 0}


def test_spine_puts_twisted_pairs_inside_their_jumpers():
    segments = [("a", 1.0, -3.0), ("a", 2.0, 3.0), ("b", 1.0, 3.0), ("b", 2.0, -3.0), ("c", 1.0, -4.0),
                ("c", 3.0, -4.0), ("d", 1.0, 4.0), ("d", 3.0, 4.0), ("n", 1.0, -5.0), ("n", 5.0, -5.0),
                ("z", 1.0, 5.0), ("lone", 1.0, -6.0)]
    jumpers = {("a", 2.0): (1, True), ("b", 2.0): (-1, False)}
    lines, offsets, jump, twins = rows.centre_spine(segments, (("a", "b"), ("c", "d")), ("z",), 0.0, jumpers)
    assert offsets == {"a": -0.5, "b": 0.5, "c": -2.5, "d": 2.5, "n": -3.5, "z": 4.5}
    assert (jump, twins) == (1.5, {"n": 3.5, "z": -4.5})
    # both lines of the pair reach the jumpers, 0.35 um below and above the far track
    assert lines["a"] == lines["b"] == pytest.approx((0.8, 2.55))


def test_spine_without_jumpers_leaves_no_column_for_them():
    segments = [("a", 1.0, -3.0), ("a", 2.0, -3.0), ("b", 1.0, 3.0), ("b", 2.0, 3.0), ("n", 1.0, 5.0),
                ("n", 2.0, 5.0)]
    _, offsets, _, twins = rows.centre_spine(segments, PAIR, (), 0.0)
    assert (offsets, twins) == ({"a": -0.5, "b": 0.5, "n": 1.5}, {"n": -1.5})


# every other net has a second line mirrored on the other side, the first on the side of most of its connections
def test_other_nets_have_mirrored_lines():
    segments = [("a", 1.0, -3.0), ("b", 1.0, 3.0), ("a", 2.0, -3.0), ("b", 2.0, 3.0), ("s", 1.0, -4.0),
                ("s", 1.0, 2.0), ("s", 3.0, -4.0), ("t", 1.0, -5.0), ("t", 3.0, -5.0)]
    _, offsets, _, twins = rows.centre_spine(segments, PAIR, (), 0.0)
    assert offsets == {"a": -0.5, "b": 0.5, "s": -1.5, "t": -2.5}
    assert twins == {"s": 1.5, "t": 2.5}



def test_spaced_nets_get_an_empty_slot_on_each_side():
    slots = [("a",), ("b",), ("c",), ("d",)]
    assert rows.spaced_out(slots, ("b", "c")) == [("a",), None, ("b",), None, ("c",), None, ("d",)]
    assert rows.spaced_out(slots, ("a",)) == [("a",), None, ("b",), ("c",), ("d",)]
    assert rows.spaced_out(slots, ("d",)) == [("a",), ("b",), ("c",), None, ("d",)]
    assert rows.spaced_out(slots, ()) == slots


def test_spaced_nets_need_the_spine_on_the_right():
    with pytest.raises(rows.LayoutError, match="right"):
        rows.assemble("nothing", [], ("a",), spine="middle", spaced=("a",))
