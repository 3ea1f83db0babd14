import shutil
from pathlib import Path

import pytest

from wetcap import post, spice, voltages

CASES = Path(__file__).resolve().parent / "cases"
GATE = CASES / "voltages_gate.spice"
BOOST = CASES / "voltages_boost.spice"
NMOS = CASES / "voltages_nmos.spice"
PMOS = CASES / "voltages_pmos.spice"
SETTLE = CASES / "voltages_settle"
TWO = """* two devices
XA a 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XB b 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
"""


def rawfile(path, **nodes):
    """ASCII rawfile in the layout ngspice writes, one point a nanosecond."""
    names = list(nodes)
    points = len(nodes[names[0]])
    lines = ["Title: * voltages test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {points}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names, 1)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{point * 1e-9:.15e}")
        lines += [f"\t{nodes[name][point]!r}" for name in names]
        lines.append("")
    path.write_text("\n".join(lines))
    return path


# limits and the worst

@pytest.mark.parametrize("gate, code", [(1.5, 0), (1.5001, 1)])
def test_limit_edge(tmp_path, capsys, gate, code):
    netlist = tmp_path / "edge.spice"
    netlist.write_text("XM1 0 g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1\n")
    raw = rawfile(tmp_path / "edge.raw", g=[0.0, gate, 0.0])
    assert voltages.main([str(netlist), str(raw)]) == code
    assert f"stress_v = {gate:.6g}" in capsys.readouterr().out


@pytest.mark.parametrize("first, second, worst", [(1.4, 1.2, "xa"), (1.2, 1.4, "xb")])
def test_worst_of_two_devices(tmp_path, first, second, worst):
    report = voltages.check(TWO, rawfile(tmp_path / "two.raw", a=[0.0, first], b=[0.0, second]))
    assert report.worst.path == worst
    assert report.worst.volts == 1.4


def test_worst_pair_in_one_device(tmp_path):
    # the gate stands 1.3 V above the bulk at 1 ns with VGS and VGD within the limit, so gate to bulk is not judged
    # there, and the worst judged pair is the gate-drain 0.6 V at 0 ns
    raw = rawfile(tmp_path / "pair.raw", d=[0.6, 0.6, 0.6], g=[0.0, 1.0, 0.2], s=[0.5, 0.5, 0.5], b=[0.0, -0.3, 0.0])
    report = voltages.check("XM1 d g s b sg13_lv_nmos w=1u l=0.13u ng=1\n", raw)
    device = report.devices[0]
    assert device.pair == ("g", "d")
    assert device.volts == pytest.approx(0.6)
    assert device.time == 0.0
    assert not [item for item in report.judged if item.pair == ("g", "b")]


# ngspice naming and the hand check

@pytest.fixture(scope="module")
def gate_raw(tmp_path_factory):
    """The waveform of voltages_gate.spice, run once by ngspice with the kit's tt models."""
    folder = tmp_path_factory.mktemp("voltages_gate")
    spice.run(GATE.read_text(), folder, "voltages_gate")
    return folder / "voltages_gate.raw"


def test_nested_names(gate_raw):
    nmos, cap = voltages.check(GATE.read_text(), gate_raw, top="xdut").devices
    assert nmos.path == "xdut.x1.xm1"
    assert nmos.nodes == {"d": "d", "g": "g", "s": "xdut.x1.mid", "b": "0"}
    assert cap.nodes == {"plus": "g", "minus": "xdut.x1.mid"}


def test_hand_check(capsys, gate_raw):
    # the source holds g at 2.0 V from 1.5 ns to 3 ns over a grounded bulk, d-g is at most 1.4 V and g-s at most 1.7 V
    assert voltages.main([str(GATE), str(gate_raw), "--top", "xdut"]) == 1
    worst = voltages.check(GATE.read_text(), gate_raw).worst
    assert (worst.path, worst.pair) == ("xdut.x1.xm1", ("g", "b"))
    assert worst.volts == pytest.approx(2.0, abs=1e-3)
    assert "stress_ratio = 1.33333" in capsys.readouterr().out


# input that must never pass

def _same(text):
    return text


def _half(text):
    lines = text.splitlines()
    return "\n".join(lines[:len(lines) // 2])


@pytest.mark.parametrize("netlist, raw, message", [
    (_same, lambda text: None, "cannot be read"),
    (_same, lambda text: text.replace("Values:\n", ""), "Values: expected"),
    (_same, _half, "cut short"),
    (_same, lambda text: text.replace("No. Points: 45", "No. Points: 46"), "cut short"),
    (_same, lambda text: text.replace("6.000000000000001e-01", "6.0O0e-01", 1), "is not a number"),
    (lambda text: text.replace("XC1 g mid", "XC1 g spare"), _same, "node xdut.x1.spare"),
    (lambda text: text.replace("cap_cmim", "nokit_cap"), _same, "nokit_cap"),
    (lambda text: text.replace("R1 mid s 1k", "XR1 mid s rppd w=0.5u l=2u"), _same, "rppd xr1 has 2 nets, not 3"),
    (lambda text: text.replace("bulk stage", "bulk stages"), _same, "stages"),
    (lambda text: text.replace("XM1 d g mid b", "XM1 d g mid spare"), _same, "node xdut.x1.spare"),
    (lambda text: text.replace("XM1 d g mid b sg13_lv_nmos", "XM1 d g mid b sg13_lv_nmos2"), _same, "sg13_lv_nmos2"),
    (lambda text: text.replace("XM1 d g mid b sg13_lv_nmos w=1u l=0.13u ng=1", "XR3 d g b rppd w=0.5u l=2u")
     .replace("XC1 g mid cap_cmim w=5u l=5u", "XR2 g mid b rppd w=0.5u l=2u"), _same,
     "no device with a stated maximum"),
    (_same, lambda text: text.replace("Values:", "Binary:"), "binary rawfile"),
    (_same, lambda text: text.replace("\ttime\ttime", "\tv(d)\tvoltage"), "not time"),
], ids=["missing", "no values", "cut short", "point count", "not a number", "missing node", "unknown device",
        "rppd nets", "undefined", "missing bulk", "misspelt device", "nothing judged", "binary", "no time"])
def test_bad_input_fails(tmp_path, capsys, gate_raw, netlist, raw, message):
    deck = tmp_path / "deck.spice"
    deck.write_text(netlist(GATE.read_text()))
    wave = tmp_path / "wave.raw"
    text = raw(gate_raw.read_text())
    if text is not None:
        wave.write_text(text)
    assert voltages.main([str(deck), str(wave)]) == 2
    assert message in capsys.readouterr().err
    with pytest.raises(voltages.VoltageError, match=message):
        voltages.check(deck.read_text(), wave)


def test_device_outside_the_checked_instance_is_left_alone(tmp_path):
    netlist = """* two instances
.subckt inner a b
XM1 a b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.ends
.subckt other a b
XR1 a b 0 rppd w=0.5u l=2u
.ends
xdut a b inner
xother a b other
"""
    raw = rawfile(tmp_path / "two.raw", a=[0.0, 1.0], b=[0.0, 0.5])
    report = voltages.check(netlist, raw, top="xdut")
    assert report.worst.path == "xdut.xm1"
    assert not report.unjudged
    # the whole netlist holds the rppd as well, which has no stated maximum
    assert [item.path for item in voltages.check(netlist, raw).unjudged] == ["xother.xr1"]


# the kit's rule: VGS, VGD and VDS held to 1.5 V, gate to bulk accepted where VGS and VGD hold, junctions to 12 V

def _one(netlist, tmp_path, **nodes):
    """The report of one MOS of the netlist over a waveform of its four terminals."""
    return voltages.check(netlist.read_text(), rawfile(tmp_path / "one.raw", **nodes))


# each case raises one stated pair to the value and leaves the others (gate to bulk too) well inside their limits
STATED = {
    ("g", "s"): lambda v: dict(d=[0.75], g=[v], s=[0.0], b=[0.2]),
    ("g", "d"): lambda v: dict(d=[0.0], g=[v], s=[0.75], b=[0.2]),
    ("d", "s"): lambda v: dict(d=[v], g=[0.75], s=[0.0], b=[0.0]),
}


@pytest.mark.parametrize("pair", list(STATED), ids=["vgs", "vgd", "vds"])
@pytest.mark.parametrize("volts, passed", [(1.5, True), (1.5001, False)])
def test_stated_pair_at_and_just_past_its_limit(tmp_path, capsys, pair, volts, passed):
    report = _one(NMOS, tmp_path, **STATED[pair](volts))
    assert (report.worst.pair, report.worst.volts, report.worst.limit) == (pair, volts, 1.5)
    assert report.passed is passed
    assert [item.pair for item in report.judged if not item.passed] == ([] if passed else [pair])
    assert voltages.main([str(NMOS), str(tmp_path / "one.raw")]) == (0 if passed else 1)
    assert f"stress_v = {volts:.6g}" in capsys.readouterr().out


@pytest.mark.parametrize("pair", list(STATED), ids=["vgs", "vgd", "vds"])
def test_pmos_stated_pair_just_past(tmp_path, pair):
    # the same cases mirrored about 1.2 V, the pmos bulk at the top
    nodes = {terminal: [1.2 - value for value in values] for terminal, values in STATED[pair](1.5001).items()}
    report = _one(PMOS, tmp_path, **nodes)
    assert report.worst.pair == pair
    assert report.worst.volts == pytest.approx(1.5001)
    assert not report.passed


@pytest.mark.parametrize("drain, passed", [(0.75, True), (0.6999, False)], ids=["within", "vgd past"])
def test_gate_to_bulk_of_a_boosted_switch(tmp_path, capsys, drain, passed):
    # the gate 2.2 V over the bulk with the source at 0.75 V: VGS is 1.45 V, and VGD 1.45 V or just past 1.5 V
    report = _one(NMOS, tmp_path, d=[0.75, drain, 0.75], g=[0.0, 2.2, 0.0], s=[0.75, 0.75, 0.75], b=[0.0, 0.0, 0.0])
    assert report.passed is passed
    if passed:
        assert report.worst.pair != ("g", "b")
        accepted = report.accepted[0]
        assert (accepted.pair, accepted.volts, accepted.time) == (("g", "b"), 2.2, 1e-9)
        assert "accepted" in "\n".join(voltages.summary(report))
    else:
        assert (report.worst.pair, report.worst.volts, report.worst.time) == (("g", "b"), 2.2, 1e-9)
        assert report.worst.ratio == pytest.approx(2.2 / 1.5)
        assert not report.accepted
    assert voltages.main([str(NMOS), str(tmp_path / "one.raw")]) == (0 if passed else 1)
    assert f"stress_v = {1.45 if passed else 2.2:.6g}" in capsys.readouterr().out


def test_gate_to_bulk_judged_only_at_the_moments_past_the_limit(tmp_path):
    # at 1 ns VGB is 2.2 V with VGS and VGD within, at 2 ns it is 1.6 V with VGS past: only 1.6 V is judged
    report = _one(NMOS, tmp_path, d=[0.75, 0.75, 0.0], g=[0.0, 2.2, 1.6], s=[0.75, 0.75, 0.0], b=[0.0, 0.0, 0.0])
    gate = [item for item in report.judged if item.pair == ("g", "b")][0]
    assert (gate.volts, gate.time) == (1.6, 2e-9)
    assert report.accepted[0].volts == 2.2
    assert report.worst.pair in (("g", "s"), ("g", "d")) and report.worst.volts == 1.6


@pytest.mark.parametrize("netlist, nodes, passed", [
    # an nmos gate below its bulk and a pmos gate above its n-well accumulate the channel, so VGS and VGD do not
    # bound the oxide voltage and the gate-to-bulk voltage is judged
    (NMOS, dict(d=[0.75], g=[2.2], s=[0.75], b=[0.0]), True),
    (NMOS, dict(d=[0.75], g=[0.0], s=[0.75], b=[2.2]), False),
    (PMOS, dict(d=[0.75], g=[0.0], s=[0.75], b=[2.2]), True),
    (PMOS, dict(d=[0.75], g=[2.2], s=[0.75], b=[0.0]), False),
], ids=["nmos inverted", "nmos accumulated", "pmos inverted", "pmos accumulated"])
def test_gate_to_bulk_on_either_side(tmp_path, netlist, nodes, passed):
    report = _one(netlist, tmp_path, **nodes)
    assert report.passed is passed
    assert bool(report.accepted) is passed
    if not passed:
        assert (report.worst.pair, report.worst.volts) == (("g", "b"), 2.2)


@pytest.mark.parametrize("netlist, volts", [(NMOS, 12.0), (NMOS, 12.0001), (PMOS, -12.0), (PMOS, -12.0001)])
def test_junction_at_and_just_past_its_breakdown(tmp_path, netlist, volts):
    # source, drain and gate together, so only the gate-to-bulk voltage (accepted) and the junctions see it
    high = max(volts, 0.0)
    report = _one(netlist, tmp_path, d=[volts - high], g=[volts - high], s=[volts - high], b=[-high])
    junctions = [item for item in report.judged if item.kind == "junction"]
    assert [(item.pair, item.volts, item.limit) for item in junctions] == [(("d", "b"), abs(volts), 12.0),
                                                                            (("s", "b"), abs(volts), 12.0)]
    assert report.passed is (abs(volts) <= 12.0)
    assert report.junction.volts == abs(volts)
    assert report.worst.pair == ("d", "b")


@pytest.mark.parametrize("first, second", [(1.4, 1.45), (1.45, 1.4)])
def test_worst_of_unequal_pairs_in_both_orders(tmp_path, first, second):
    # VGS peaks at 1 ns and VDS at 2 ns
    report = _one(NMOS, tmp_path, d=[0.0, 0.7, second], g=[0.0, first, 0.7], s=[0.0, 0.0, 0.0], b=[0.0, 0.0, 0.0])
    worst = report.worst
    assert worst.volts == 1.45
    assert (worst.pair, worst.time) == ((("g", "s"), 1e-9) if first > second else (("d", "s"), 2e-9))


@pytest.mark.parametrize("junction, gate, worst", [(11.0, 1.35, ("d", "b")), (10.0, 1.4, ("g", "s"))])
def test_worst_is_the_largest_ratio_not_the_largest_voltage(tmp_path, junction, gate, worst):
    # 11 V of 12 V (0.917) against 1.35 V of 1.5 V (0.9), then 10 V of 12 V (0.833) against 1.4 V (0.933)
    report = _one(NMOS, tmp_path, d=[junction], g=[junction + gate], s=[junction], b=[0.0])
    assert report.worst.pair == worst
    assert report.worst.ratio == pytest.approx(max(junction / 12.0, gate / 1.5))


def test_capacitor_and_resistor(tmp_path, capsys):
    netlist = tmp_path / "passive.spice"
    # the C element of a schematic array names cap_cmim as a model, and is taken as the kit device
    netlist.write_text("Cbridge a b cap_cmim w=4.19u l=4.19u\nXR1 a b 0 rppd w=0.5u l=2u\n")
    raw = rawfile(tmp_path / "passive.raw", a=[0.0, 15.0001], b=[0.0, 0.0])
    report = voltages.check(netlist.read_text(), raw)
    assert (report.worst.path, report.worst.pair, report.worst.limit) == ("cbridge", ("plus", "minus"), 15.0)
    assert not report.passed
    unjudged = report.unjudged[0]
    assert (unjudged.path, unjudged.volts, unjudged.limit, unjudged.ratio) == ("xr1", 15.0001, None, None)
    assert report.junction is None
    assert voltages.main([str(netlist), str(raw)]) == 1
    out = capsys.readouterr().out
    assert "not judged: xr1" in out and "no stated maximum, not judged" in out


# an ngspice run of the kit's models: a boosted nmos beside an rppd

@pytest.mark.parametrize("source, passed", [("0.75", True), ("0.65", False)])
def test_boosted_switch_in_ngspice(tmp_path, capsys, source, passed):
    deck = BOOST.read_text().replace("vs s 0 dc 0.75", f"vs s 0 dc {source}")
    spice.run(deck, tmp_path, "voltages_boost")
    report = voltages.check(deck, tmp_path / "voltages_boost.raw")
    assert report.passed is passed
    gate = report.accepted[0] if passed else report.worst
    assert (gate.path, gate.pair) == ("xdut.xm1", ("g", "b"))
    assert gate.volts == pytest.approx(2.2, abs=1e-3)
    assert [item.path for item in report.unjudged] == ["xdut.xr1"]
    assert report.junction.volts == pytest.approx(float(source), abs=0.01)
    (tmp_path / "deck.spice").write_text(deck)
    assert voltages.main([str(tmp_path / "deck.spice"), str(tmp_path / "voltages_boost.raw")]) == (0 if passed else 1)
    assert "not judged: xdut.xr1" in capsys.readouterr().out


# the settle bench's post judges every cell of the run, not only the sampler

def _settle_run(tmp_path, comparator_vip=0.6, switch_bot=0.6):
    folder = tmp_path / "run"
    shutil.copytree(SETTLE, folder)
    nodes = dict(vip=[0.6, 0.6], vin=[0.6, 0.6], top_p=[0.6, 0.6], top_n=[0.6, comparator_vip], lowtop_p=[0.6, 0.6],
                 vcm=[0.6, 0.6], trk=[0.0, 1.2], avdd=[1.2, 1.2], conv=[0.0, 0.0], bot_p=[0.6, switch_bot])
    rawfile(folder / "settle.raw", **nodes)
    return folder


@pytest.mark.parametrize("switch_bot, pair, volts", [(0.6, "g-s", 1.2), (-0.31, "d-s", 1.51)])
def test_settle_post_judges_every_cell(tmp_path, capsys, switch_bot, pair, volts):
    # the sampler's switch sees 0.6 V, and the worst is the pmos of the switch bank: its gate-source 1.2 V, then
    # with its drain pulled to -0.31 V, 1.51 V drain to source
    folder = _settle_run(tmp_path, switch_bot=switch_bot)
    figures = post.device_voltage(folder, (folder / "cells.spice").read_text())
    out = capsys.readouterr().out
    assert f"worst: xdacsw.xp                sg13_lv_pmos  {pair}  " in out
    assert figures["device_voltage"] == pytest.approx(volts / 1.5)
    assert ("failed: xdacsw.xp " in out) is (volts > 1.5)
    assert figures["device_voltage_unjudged"] == 1
    assert "not judged: xcomparator.xr1" in out
    assert figures["device_junction_v"] == pytest.approx(max(0.6, 1.2 - switch_bot))
    judged = voltages.check((folder / "cells.spice").read_text() + (folder / "run.sp").read_text(),
                            folder / "settle.raw").judged
    assert {item.path for item in judged} == {"xsampler.xms", "xcdac.cpbridge", "xdacsw.xn", "xdacsw.xp"}


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "settle.raw").unlink(), "cannot be read"),
    (lambda folder: (folder / "run.sp").unlink(), "run.sp"),
    (lambda folder: (folder / "settle.raw").write_text("Title: x\n"), "no Variables"),
], ids=["no rawfile", "no deck", "garbled rawfile"])
def test_settle_post_without_its_waveform_fails(tmp_path, damage, message):
    folder = _settle_run(tmp_path)
    damage(folder)
    with pytest.raises(post.PostError, match=message):
        post.device_voltage(folder, (folder / "cells.spice").read_text())
