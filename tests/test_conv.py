from pathlib import Path

import numpy as np
import pytest

from blocks import top_ports
from wetcap import conv, post, top

VDD = 1.2
START = 60.0
PHASE = 9.0
CODE = 0b1000000001


def conversion(folder, captures=10, eoc_ns=None, q_levels=None, changed_at=None, ready=True, end_ns=None,
               step_ns=0.05):
    """A wave.txt of an ideal conversion: clk falls at the end of each phase, eoc rises a phase after the last
    capture, and d shows CODE from before eoc."""
    time = np.arange(0.0, (end_ns or START + 200.0) + step_ns / 2, step_ns) * 1e-9
    columns = {"v(sample)": np.where((time > START * 1e-9) & (time < (START + 40) * 1e-9), VDD, 0.0)}
    clk = np.zeros_like(time)
    q = np.zeros_like(time)
    for index in range(captures):
        rise = (START + 4 + PHASE * index) * 1e-9
        clk[(time >= rise) & (time < rise + PHASE / 2 * 1e-9)] = VDD
        fall = rise + PHASE / 2 * 1e-9
        level = VDD if q_levels is None else q_levels[index]
        q[(time >= rise) & (time < fall + 1e-9)] = level
    columns["v(xdut.clk)"] = clk
    columns["v(xdut.q)"] = q
    eoc = np.full_like(time, VDD if ready else 0.0)
    eoc[time > (START + 1) * 1e-9] = 0.0
    if eoc_ns is None:
        eoc_ns = START + 4 + PHASE * captures
    if eoc_ns is not False:
        eoc[time >= eoc_ns * 1e-9] = VDD
    columns["v(eoc)"] = eoc
    columns["v(xdut.en)"] = np.zeros_like(time)
    for bit in range(top.BITS):
        level = np.full_like(time, VDD if CODE >> bit & 1 else 0.0)
        if changed_at is not None and bit == 3:
            level[time >= changed_at * 1e-9] = VDD
        columns[f"v(d{bit})"] = level
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wave.txt").write_text("\n".join(lines) + "\n")
    return folder


def test_time_to_the_tenth_decision_and_code(tmp_path):
    tconv, code, between, held, ready = conv.read(conversion(tmp_path), conv.CASES[0], START, VDD)
    # the tenth capture is the fall of the tenth phase, half a phase after its rise
    assert tconv == pytest.approx(4 + PHASE * 9 + PHASE / 2, abs=0.06)
    assert code == CODE and between == 0 and held is None and ready is None


def test_no_eoc_gives_the_window(tmp_path):
    folder = conversion(tmp_path, eoc_ns=False, end_ns=START + 600)
    tconv, code, _, _, _ = conv.read(folder, conv.CASES[0], START, VDD)
    assert tconv == pytest.approx(600, abs=0.06) and code is None


def test_fewer_than_ten_captures_give_the_time_of_eoc(tmp_path):
    folder = conversion(tmp_path, captures=8, eoc_ns=START + 120)
    tconv, _, _, _, _ = conv.read(folder, conv.CASES[0], START, VDD)
    assert tconv == pytest.approx(120, abs=0.06)


# q counts between the rails inside 0.8 of half the supply about the middle, 0.12 V to 1.08 V at 1.2 V
@pytest.mark.parametrize("level, counted", [(0.121, True), (0.119, False), (1.079, True), (1.081, False)])
def test_q_between_the_rails(tmp_path, level, counted):
    levels = [VDD] * 10
    levels[4] = level
    _, _, between, _, _ = conv.read(conversion(tmp_path, q_levels=levels), conv.CASES[0], START, VDD)
    assert between == int(counted)


def test_d_held_to_the_next_sample_edge(tmp_path):
    hold = conv.TT_CASES[0]
    _, _, _, held, _ = conv.read(conversion(tmp_path / "kept", end_ns=START + 230), hold, START, VDD)
    assert held is True
    _, _, _, held, _ = conv.read(conversion(tmp_path / "lost", end_ns=START + 230, changed_at=START + 150), hold,
                                 START, VDD)
    assert held is False


@pytest.mark.parametrize("ready", [True, False])
def test_power_up_state_reaches_eoc_before_the_sample_edge(tmp_path, ready):
    stuck = conv.TT_CASES[1]
    _, _, _, _, found = conv.read(conversion(tmp_path, ready=ready), stuck, START, VDD)
    assert found is ready


def test_missing_column_fails(tmp_path):
    folder = conversion(tmp_path)
    text = (folder / "wave.txt").read_text().replace("v(xdut.q)", "v(xdut.qq)")
    (folder / "wave.txt").write_text(text)
    with pytest.raises(conv.ConvError, match="no v\\(xdut.q\\)"):
        conv.read(folder, conv.CASES[0], START, VDD)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("time v(eoc)\n0 0\n1e-9 fast\n")
    with pytest.raises(post.PostError):
        conv.read(tmp_path, conv.CASES[0], START, VDD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(post.PostError):
        conv.read(tmp_path, conv.CASES[0], START, VDD)


def test_crossing_is_never_at_or_before_its_start():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    first = conv.crossing(time, value, 0.5, -1.0)
    assert first == pytest.approx(0.5)
    # the interval ending after `after` holds a crossing before it, which is passed over
    assert conv.crossing(time, value, 0.5, 0.7) == pytest.approx(2.5)
    assert conv.crossing(time, value, 0.5, 0.7, rising=False) == pytest.approx(1.5)
    assert conv.crossing(time, value, 0.5, 2.5) is None


def test_power_up_states_set_every_stage():
    for case in conv.TT_CASES[1:]:
        nodes = dict(conv.initial_states(case, VDD))
        states = dict(case.states)
        assert len([node for node in nodes if ".xstage" in node]) == 11
        active = [stage for stage in range(1, 11) if nodes[f"xdut.xsarlogic.xstage{stage}.net5"] == VDD]
        assert active == list(states["active"])
        # stage 0 is active while its flip-flop is clear
        assert nodes["xdut.xsarlogic.xstage0.net5"] == VDD
        assert nodes["xdut.xsarlogic.stopped"] == VDD * states["stopped"]


def block(name, ports):
    return f".subckt {name} {' '.join(ports)}\n.ends {name}\n"


def blocks(folder, comparator=("vip", "vin", "clk", "q", "qb", "avdd", "avss")):
    folder.mkdir(parents=True, exist_ok=True)
    found = top_ports(comparator)
    for name, ports in found.items():
        (folder / f"{name}.spice").write_text(block(name, ports))
    return folder


def test_top_joins_blocks_by_port_name(tmp_path):
    blocks(tmp_path / "netlist")
    text = top.write(tmp_path)
    assert "xcomparator top_p top_n clk q qb avdd avss comparator" in text
    nets = top.nets(text)
    assert sorted(nets["clk"]) == ["xcomparator", "xsarlogic", "xselfclk"]
    assert (tmp_path / "netlist" / "sar10.spice").read_text() == text


def test_top_refuses_an_open_block_port(tmp_path):
    blocks(tmp_path / "netlist", comparator=("vip", "vin", "clk", "ibias", "q", "qb", "avdd", "avss"))
    with pytest.raises(top.TopError, match="ibias"):
        top.write(tmp_path)
    assert not (tmp_path / "netlist" / "sar10.spice").exists()


def test_top_fails_without_a_block(tmp_path):
    (blocks(tmp_path / "netlist") / "selfclk.spice").unlink()
    with pytest.raises(top.TopError, match="selfclk.spice"):
        top.write(tmp_path)


def test_top_fails_on_a_block_defined_twice(tmp_path):
    folder = blocks(tmp_path / "netlist")
    (folder / "cdac.spice").write_text((folder / "cdac.spice").read_text() * 2)
    with pytest.raises(top.TopError, match="2 definitions"):
        top.write(tmp_path)


def test_run_stopped_on_the_point_where_eoc_rises(tmp_path):
    # the last point of a stopped run is the first above eoc's threshold, so no crossing lies inside the waveform
    folder = conversion(tmp_path, end_ns=START + 4 + PHASE * 10, step_ns=0.05)
    lines = (folder / "wave.txt").read_text().splitlines()
    (folder / "wave.txt").write_text("\n".join(lines[:-1]) + "\n" + lines[-1] + "\n")
    tconv, code, _, _, _ = conv.read(folder, conv.CASES[0], START, VDD)
    assert code == CODE
    assert tconv == pytest.approx(4 + PHASE * 9 + PHASE / 2, abs=0.06)


BUILT_ARRAY = Path("build/extracted/cdac.spice")
COMPARATOR = "build/comparator/design.json"


def test_array_of_takes_the_cdac_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nR1 a b 1k\n.ends other\n" + BUILT_ARRAY.read_text()
                       + ".subckt sar10 a\n.ends sar10\n")
    path = conv.array_of(netlist, tmp_path / "run")
    text = path.read_text()
    assert text.startswith(".subckt cdac ")
    assert text.rstrip().endswith(".ends cdac")
    assert "other" not in text and "sar10" not in text


def test_array_of_fails_without_the_array(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(conv.ConvError, match="0 definitions of subcircuit cdac"):
        conv.array_of(netlist, tmp_path / "run")


def test_array_of_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(conv.ConvError, match="cannot be read"):
        conv.array_of(tmp_path / "missing.spice", tmp_path / "run")


def test_loop_takes_the_simulated_array(tmp_path):
    # the same array without its wiring capacitors has a larger gain, so a large negative input lands nearer mid-scale
    wired = conv.array_of(BUILT_ARRAY, tmp_path / "wired")
    bare = tmp_path / "bare.spice"
    bare.write_text("".join(line for line in BUILT_ARRAY.read_text().splitlines(keepends=True)
                            if not line.startswith("Cw")))
    vdiff = -0.65
    wired_code, wired_gain = conv.expected_code(vdiff, VDD, ("tt", "typ"), COMPARATOR, wired)
    bare_code, bare_gain = conv.expected_code(vdiff, VDD, ("tt", "typ"), COMPARATOR, bare)
    assert bare_gain > wired_gain
    assert wired_code < bare_code < 512
    # hand calculation: the code lies about vdiff / (2 g vdd) full scales below mid-scale
    assert wired_code == pytest.approx(512 + vdiff / (2 * wired_gain * VDD) * 1024, abs=1.5)


def bias_inputs(tmp_path, comparator_text):
    from wetcap import decks
    header = tmp_path / "header.spice"
    header.write_text(decks.header(decks.corner("tt")))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(comparator_text)
    return header, netlist


def test_bias_point_of_the_built_comparator(tmp_path):
    header, netlist = bias_inputs(tmp_path, Path("build/netlist/comparator.spice").read_text())
    found = dict(conv.bias_point(header, netlist, tmp_path / "run", VDD))
    assert set(found) == set(conv.BIAS_NODES)
    # the pmos diode sits a threshold and more below avdd, the nmos diode a threshold and more above avss
    assert 0.3 < VDD - found["pbias"] < 0.8
    assert 0.25 < found["nbias"] < 0.6
    text, _ = conv.deck(header, netlist, conv.CASES[0], 0.001, VDD, nodeset=tuple(found.items()))
    assert f"v(xdut.xcomparator.pbias)={found['pbias']:.6g}" in text


def test_bias_point_without_the_bias_nodes_sets_nothing(tmp_path):
    header, netlist = bias_inputs(tmp_path, ".subckt comparator vip vin clk q qb avdd avss\n"
                                            "R1 vip avss 1k\n.ends comparator\n")
    assert conv.bias_point(header, netlist, tmp_path / "run", VDD) == ()
    text, _ = conv.deck(header, netlist, conv.CASES[0], 0.001, VDD)
    assert ".nodeset" not in text


def test_bias_point_fails_without_the_comparator(tmp_path):
    header, netlist = bias_inputs(tmp_path, ".subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(conv.ConvError, match="0 definitions of subcircuit comparator"):
        conv.bias_point(header, netlist, tmp_path / "run", VDD)


def test_bias_point_fails_on_a_garbled_comparator(tmp_path):
    header, netlist = bias_inputs(tmp_path, ".subckt comparator vip vin clk q qb avdd avss\n"
                                            "XMB1 pbias pbias avdd avdd nokit_pmos w=5u l=1u\n.ends comparator\n")
    with pytest.raises(conv.ConvError):
        conv.bias_point(header, netlist, tmp_path / "run", VDD)


def test_conversion_cases_start_from_the_rest_state():
    found = dict(conv.start_states(conv.CASES[1], VDD))
    assert found["xdut.xsarlogic.xstage10.net5"] == VDD
    # stage 0 is held inverted, so its flip-flop is set while it is not active
    assert found["xdut.xsarlogic.xstage0.net5"] == VDD
    assert all(found[f"xdut.xsarlogic.xstage{stage}.net5"] == 0 for stage in range(1, 10))
    assert found["xdut.xsarlogic.stopped"] == VDD


def test_power_up_cases_keep_their_own_state():
    case = conv.TT_CASES[2]
    assert conv.start_states(case, VDD) == conv.initial_states(case, VDD)
    assert dict(conv.start_states(case, VDD))["xdut.xsarlogic.stopped"] == VDD
    assert dict(conv.start_states(conv.TT_CASES[1], VDD))["xdut.xsarlogic.stopped"] == 0
