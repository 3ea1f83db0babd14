from pathlib import Path

import numpy as np
import pytest

from blocks import top_ports
from wetcap import frame, post, top

CASES = Path(__file__).parent / "cases"
VDD = 1.2
# the written waves: sample rises over 0.1 ns from 60, 260, 460 and 660 ns, and d shows 659 and then 339
EDGES_NS = (60.05, 260.05, 460.05, 660.05)


def test_eoc_just_inside_the_frame():
    found = frame.read(CASES / "frame_inside.txt", VDD)
    assert found.edges_ns == pytest.approx(EDGES_NS, abs=1e-6)
    assert found.taken == (True, True, True, True)
    assert found.eoc_ns == pytest.approx(659.55 - 460.05, abs=1e-6)
    # trk crosses half the supply at 659.85 ns
    assert found.track_left_ns == pytest.approx(660.05 - 659.85, abs=1e-6)
    assert found.code == 339 and found.first_code == 659
    figures = frame.figures(found, 339, 659)
    assert figures["edges_missed"] == 0 and figures["code_error_lsb"] == 0


def test_eoc_just_past_the_frame():
    found = frame.read(CASES / "frame_past.txt", VDD)
    assert found.taken == (True, True, True, False)
    assert found.eoc_ns == pytest.approx(660.55 - 460.05, abs=1e-6)
    assert found.track_left_ns == 0.0
    assert found.code == 339
    figures = frame.figures(found, 339, 659)
    assert figures["edges_missed"] == 1 and figures["track_left_ns"] == 0.0


def test_missed_edge_gives_no_code():
    found = frame.read(CASES / "frame_missed.txt", VDD)
    assert found.taken == (True, True, False, True)
    assert found.eoc_ns is None and found.code is None and found.track_left_ns == 0.0
    # the conversion before it still ends, after the ignored edge
    assert found.first_code == 659
    figures = frame.figures(found, 315, 659)
    assert figures["edges_missed"] == 1
    assert "code_error_lsb" not in figures and "eoc_ns" not in figures and "code" not in figures


@pytest.mark.parametrize("loop, error", [(315, 24), (363, 24), (338, 1), (340, 1), (337, 2), (341, 2)])
def test_code_against_the_loop_in_both_orders(loop, error):
    found = frame.read(CASES / "frame_inside.txt", VDD)
    assert frame.figures(found, loop, 659)["code_error_lsb"] == error


def test_missing_wave_fails(tmp_path):
    with pytest.raises(post.PostError):
        frame.read(tmp_path / "wave.txt", VDD)


def test_garbled_wave_fails():
    with pytest.raises(post.PostError):
        frame.read(CASES / "frame_garbled.txt", VDD)


def test_wave_without_trk_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text((CASES / "frame_inside.txt").read_text().replace("v(xdut.trk)", "v(xdut.trkb)"))
    with pytest.raises(frame.FrameError, match="no v\\(xdut.trk\\)"):
        frame.read(path, VDD)


@pytest.mark.parametrize("end_ns, message", [(670.0, "ends 1.15 ns after"), (600.0, "3 rising edges")])
def test_wave_cut_short_fails(tmp_path, end_ns, message):
    lines = (CASES / "frame_inside.txt").read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= end_ns * 1e-9]
    path = tmp_path / "wave.txt"
    path.write_text("\n".join([lines[0], *kept]) + "\n")
    with pytest.raises(frame.FrameError, match=message):
        frame.read(path, VDD)


def test_each_edge_samples_its_own_input():
    values = frame.input_wave(1).split()
    times = np.array([float(word[:-1]) for word in values[0::2]])
    levels = np.array([float(word) for word in values[1::2]])
    sampled = [float(np.interp(edge, times, levels)) for edge in EDGES_NS[:3]]
    assert sampled == pytest.approx([0.6 + value / 2 for value in frame.INPUTS_V], abs=1e-6)


def blocks(path):
    found = {**top_ports(), "sg13g2_buf_2": ["X", "A", "VDD", "VSS"]}
    path.parent.mkdir(parents=True, exist_ok=True)
    for name, ports in found.items():
        (path.parent / f"{name}.spice").write_text(f".subckt {name} {' '.join(ports)}\n.ends {name}\n")
    path.write_text("".join((path.parent / f"{name}.spice").read_text() for name in found))
    return path


def test_top_cell_from_the_run_matches_the_build(tmp_path):
    cells = blocks(tmp_path / "netlist" / "cells.spice")
    built = top.netlist(tmp_path / "netlist").splitlines()
    run = top.from_cells(cells, "wetcap.frame").splitlines()
    assert [line for line in run if not line.startswith("*")] == [line for line in built if not line.startswith("*")]


def test_deck_drives_and_loads_the_top_cell(tmp_path):
    cells = blocks(tmp_path / "netlist" / "cells.spice")
    text = frame.deck("header.spice", cells, "sar10.spice", VDD)
    lines = text.splitlines()
    assert "xdriver sample clock dvdd 0 sg13g2_buf_2" in lines
    assert "rip vip_source vip 50" in lines and "rin vin_source vin 50" in lines and "rvcm vcm_source vcm 10" in lines
    assert sum(line.startswith("cd") and line.endswith(" 0 20f") for line in lines) == 10
    assert "ceoc eoc 0 20f" in lines
    assert any(line.startswith("tran ") and " 680n " in line for line in lines)


def test_deck_without_the_driver_fails(tmp_path):
    cells = blocks(tmp_path / "netlist" / "cells.spice")
    cells.write_text(cells.read_text().replace("sg13g2_buf_2", "sg13g2_buf_4"))
    with pytest.raises(frame.FrameError, match="sg13g2_buf_2"):
        frame.deck("header.spice", cells, "sar10.spice", VDD)
