from pathlib import Path

import pytest

from wetcap import spice, voltages

CASES = Path(__file__).resolve().parent / "cases"
GATE = CASES / "voltages_gate.spice"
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
    raw = rawfile(tmp_path / "pair.raw", d=[0.6, 0.6, 0.6], g=[0.0, 1.0, 0.2], s=[0.5, 0.5, 0.5], b=[0.0, -0.3, 0.0])
    device = voltages.check("XM1 d g s b sg13_lv_nmos w=1u l=0.13u ng=1\n", raw).devices[0]
    assert device.pair == ("g", "b")
    assert device.volts == pytest.approx(1.3)
    assert device.time == pytest.approx(1e-9)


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
    (lambda text: text.replace("R1 mid s 1k", "XR1 mid s b rppd w=0.5u l=2u"), _same, "rppd"),
    (lambda text: text.replace("bulk stage", "bulk stages"), _same, "stages"),
], ids=["missing", "no values", "cut short", "point count", "not a number", "missing node", "unknown device",
        "rppd", "undefined"])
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
    assert voltages.check(netlist, raw, top="xdut").worst.path == "xdut.xm1"
    with pytest.raises(voltages.VoltageError, match="rppd"):
        voltages.check(netlist, raw)
