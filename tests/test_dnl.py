import numpy as np
import pytest
from blocks import converter

from wetcap import cli, comparator, dnl, nodal, paper, sampler

CU = 27e-15
CPARASITIC = 6e-15
COMPARATOR_F = 51e-15
RESET_F = 19e-15
SAMPLER_TOP_F = 12e-15
BINARY = np.array([2.0**k for k in range(8, -1, -1)])


def plain_array(path, cu=CU, cparasitic=CPARASITIC, cbridge=None, drop=None):
    """Split array of plain capacitors in the port order of cdac, with a known low-side parasitic."""
    cbridge = cu if cbridge is None else cbridge
    lines = ["* split array of plain capacitors written by tests/test_dnl.py", f".subckt cdac {' '.join(dnl.ports())}"]
    for side in dnl.SIDES:
        for branch in dnl.BRANCHES:
            if (side, branch) == drop:
                continue
            top = f"lowtop_{side}" if branch < 4 else f"top_{side}"
            lines.append(f"c{side}{branch} {top} bot_{side}{branch} {nodal.units(branch) * cu!r}")
        lines += [f"c{side}bridge top_{side} lowtop_{side} {cbridge!r}", f"c{side}parasitic lowtop_{side} avss {cparasitic!r}"]
    lines += [".ends cdac", ""]
    path.write_text("\n".join(lines))
    return path


def loaded(tmp_path, **given):
    """The plain array with stand-ins of the sampler and the comparator, in one netlist."""
    given = {"reset": RESET_F, "top": SAMPLER_TOP_F, "comparator_f": COMPARATOR_F, **given}
    return converter(tmp_path / "cells.spice", plain_array(tmp_path / "array.spice"), **given)


def environment(tmp_path, header, netlist):
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2"}


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* no models\n.temp 27\n")
    return path


def differential(weights):
    return np.mean([weights[side] for side in dnl.SIDES], axis=0)


# one-point check against the paper model

def test_ngspice_weights_follow_the_paper(tmp_path, header):
    weights = dnl.simulate(header, plain_array(tmp_path / "array.spice"), tmp_path / "run")
    expected = paper.branch_weights(CU, CPARASITIC)
    for side in dnl.SIDES:
        assert weights[side] == pytest.approx(expected, rel=1e-6)

    # Eq. (8) at every code where the low array rolls over
    result = nodal.linearity(differential(weights))
    carries = [result.dnl[code - 1] for code in dnl.carry_codes()]
    assert len(carries) == 62
    assert carries == pytest.approx([paper.split_dnl(CU, CPARASITIC)] * 62, rel=0.01)
    assert np.delete(result.dnl, [code - 1 for code in dnl.carry_codes()]) == pytest.approx(0.0, abs=0.02)


def test_bridge_of_eq_9_makes_ngspice_weights_binary(tmp_path, header):
    bridge = paper.binary_bridge(CU, CPARASITIC)
    weights = dnl.simulate(header, plain_array(tmp_path / "array.spice", cbridge=bridge), tmp_path / "run")
    values = dnl.figures(weights, 1.2)
    assert values["dnl_max_lsb"] < 1e-4
    assert weights["p"] / weights["p"][-1] == pytest.approx(BINARY, rel=1e-6)


# figures against the limits

def with_carry(width):
    """Weights whose carry of branch 8 is `width` LSB wide and whose other codes are one LSB."""
    return {side: np.array([255 + width] + [2.0**k for k in range(7, -1, -1)]) / 512 for side in dnl.SIDES}


@pytest.mark.parametrize("width, past", [(1.5, False), (1.51, True), (0.5, False), (0.49, True)])
def test_dnl_just_past_the_limit(width, past):
    values = dnl.figures(with_carry(width), 1.2)
    assert (values["dnl_max_lsb"] > 0.5) == past
    assert values["dnl_worst_code"] in (511, 512)


@pytest.mark.parametrize("excess, past", [(1.0, False), (1.01, True)])
def test_inl_just_past_the_limit(excess, past):
    # branch 8 heavy by `excess` LSB moves the upper half of the codes up and the lower half down,
    # so the endpoint fit leaves 1020 excess / (1022 + 2 excess) LSB at code 511
    weights = BINARY.copy()
    weights[0] += excess
    values = dnl.figures({side: weights / weights.sum() for side in dnl.SIDES}, 1.2)
    assert values["inl_max_lsb"] == pytest.approx(1020 * excess / (1022 + 2 * excess), rel=1e-9)
    assert values["inl_worst_code"] == 511
    assert (values["inl_max_lsb"] > 1.0) == past


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_worst_code_in_both_orders(first, second):
    # the codes that compare branch 6 get `first` LSB of DNL and those that compare branch 7 `second`,
    # with branches 7 and 8 raised so that no other code moves
    weights = BINARY.copy()
    weights[2] += first
    weights[1] += second + first
    weights[0] += second + 2 * first
    values = dnl.figures({side: weights / weights.sum() for side in dnl.SIDES}, 1.2)
    assert dnl.compared_branch(values["dnl_worst_code"]) == (6 if first > second else 7)
    assert values["dnl_max_lsb"] == pytest.approx(max(first, second), rel=0.02)


def test_gain_and_full_scale(tmp_path, header):
    weights = dnl.simulate(header, plain_array(tmp_path / "array.spice"), tmp_path / "run")
    values = dnl.figures(weights, 1.14)
    assert values["gain"] == pytest.approx(differential(weights).sum())
    assert values["full_scale_v"] == pytest.approx(2 * 1.14 * values["gain"])


def test_comparator_and_sampler_on_the_high_side_lower_the_gain_and_leave_the_dnl(tmp_path, header):
    # charge of every bottom plate reaching the high top plate, over the capacitance there with the blocks on it
    array = plain_array(tmp_path / "array.spice")
    low = 15 * CU + CPARASITIC + CU
    high = COMPARATOR_F + SAMPLER_TOP_F
    hand = (31 * CU + 15 * CU * CU / low) / (31 * CU + high + CU * (15 * CU + CPARASITIC) / low)
    alone = dnl.figures(dnl.simulate(header, array, tmp_path / "alone"), 1.2)
    netlist = loaded(tmp_path, reset=0.0)
    values = dnl.figures(dnl.simulate(header, netlist, tmp_path / "loaded", nodal.PRODUCT, 1.2), 1.2)
    assert values["gain"] == pytest.approx(hand, rel=1e-6)
    assert values["gain"] < alone["gain"]
    assert values["full_scale_v"] == pytest.approx(2 * 1.2 * hand, rel=1e-6)
    assert values["dnl_max_lsb"] == pytest.approx(alone["dnl_max_lsb"], abs=1e-6)
    assert values["inl_max_lsb"] == pytest.approx(alone["inl_max_lsb"], abs=1e-6)


def test_reset_switch_adds_to_the_low_side_parasitic(tmp_path, header):
    netlist = loaded(tmp_path)
    weights = dnl.simulate(header, netlist, tmp_path / "run", nodal.PRODUCT, 1.2)
    for side in dnl.SIDES:
        expected = paper.branch_weights(CU, CPARASITIC + RESET_F)
        assert weights[side] / weights[side][-1] == pytest.approx(expected / expected[-1], rel=1e-6)
    result = nodal.linearity(differential(weights))
    assert result.dnl[510] == pytest.approx(paper.split_dnl(CU, CPARASITIC + RESET_F), rel=0.01)


@pytest.mark.parametrize("parasitic, binary", [(CPARASITIC, False), (CPARASITIC + RESET_F, True)])
def test_bridge_must_take_the_reset_switch(tmp_path, header, parasitic, binary):
    # the bridge of Eq. (9) from the array's parasitic alone leaves the carry 0.6 LSB off once the sampler is on
    array = plain_array(tmp_path / "array.spice", cbridge=paper.binary_bridge(CU, parasitic))
    netlist = converter(tmp_path / "cells.spice", array, reset=RESET_F, top=SAMPLER_TOP_F, comparator_f=COMPARATOR_F)
    values = dnl.figures(dnl.simulate(header, netlist, tmp_path / "run", nodal.PRODUCT, 1.2), 1.2)
    assert (values["dnl_max_lsb"] < 1e-4) == binary
    assert (values["dnl_max_lsb"] > 0.5) == (not binary)


def test_sampler_holds_and_comparator_waits(tmp_path, header):
    # the stand-ins short the low-side top plates to vcm while trk is high and the inputs together while clk is
    # high, so either level held wrongly would leave the low branches or the differential without weight
    deck = dnl.deck("header.spice", "cells.spice", nodal.PRODUCT, dnl.block_ports(loaded(tmp_path)), 1.2)
    assert "vtrk trk 0 dc 0.0" in deck and "vclk clk 0 dc 0.0" in deck
    weights = dnl.simulate(header, loaded(tmp_path), tmp_path / "run", nodal.PRODUCT, 1.2)
    assert weights["p"][-1] > 0.001 and weights["n"][-1] > 0.001


def test_blocks_join_the_array_as_in_the_top_cell(tmp_path):
    deck = dnl.deck("header.spice", "cells.spice", nodal.PRODUCT, dnl.block_ports(loaded(tmp_path)), 1.2)
    instances = {line.split()[0]: line.split()[1:] for line in deck.splitlines() if line.startswith("x")}
    assert instances["xsampler"] == [*sampler.PORTS, "sampler"]
    assert instances["xcomparator"] == ["top_p", "top_n", "clk", "q", "qb", "avdd", "avss", "comparator"]
    holds = sorted(line.split()[1] for line in deck.splitlines() if line.startswith("lhold_"))
    assert holds == ["lowtop_n", "lowtop_p", "top_n", "top_p"]
    assert all(line.split()[2] == "vcm" for line in deck.splitlines() if line.startswith("lhold_"))


# failing runs

def test_missing_netlist_fails(tmp_path, header):
    with pytest.raises(dnl.BenchError, match="no such file"):
        dnl.simulate(header, tmp_path / "absent.spice", tmp_path / "run")


def test_garbled_netlist_fails(tmp_path, header):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt cdac top_p\nthis is not spice (\n.ends cdac\n")
    with pytest.raises(dnl.BenchError):
        dnl.simulate(header, garbled, tmp_path / "run")


def test_open_branch_is_never_a_pass(tmp_path, header):
    # bot_n3 drives nothing, which ngspice accepts, so the figure itself must fail the row
    netlist = plain_array(tmp_path / "array.spice", drop=("n", 3))
    weights = dnl.simulate(header, netlist, tmp_path / "run")
    assert weights["n"][5] == pytest.approx(0.0, abs=1e-12)
    assert dnl.figures(weights, 1.2)["dnl_max_lsb"] > 0.5


@pytest.mark.parametrize("text, message", [
    ("", "no weight of bot_p0"),
    ("weight_bot_p0_top_p = nan\n", "is nan"),
])
def test_missing_or_broken_weight_fails(text, message):
    with pytest.raises(dnl.BenchError, match=message):
        dnl.read_weights(text)


def test_bench_exits_non_zero(tmp_path, header, capsys):
    values = environment(tmp_path, header, tmp_path / "absent.spice")
    assert dnl.main(values) == 1
    assert "absent.spice: cannot be read" in capsys.readouterr().err
    del values["SIGNOFF_VDD"]
    assert dnl.main(values) == 2


def without(ports, *dropped):
    return tuple(port for port in ports if port not in dropped)


def drop_subcircuit(path, cell):
    text = path.read_text()
    start = text.index(f".subckt {cell} ")
    end = text.index(f".ends {cell}", start) + len(f".ends {cell}")
    path.write_text(text[:start] + text[end:])
    return path


@pytest.mark.parametrize("cell", ["sampler", "comparator", "cdac"])
def test_bench_fails_without_a_cell(tmp_path, header, capsys, cell):
    netlist = drop_subcircuit(loaded(tmp_path), cell)
    assert dnl.main(environment(tmp_path, header, netlist)) == 1
    assert f"0 definitions of subcircuit {cell}" in capsys.readouterr().err


def test_bench_fails_with_a_cell_twice(tmp_path, header, capsys):
    netlist = loaded(tmp_path)
    netlist.write_text(netlist.read_text() + "\n" + netlist.read_text())
    assert dnl.main(environment(tmp_path, header, netlist)) == 1
    assert "2 definitions of subcircuit" in capsys.readouterr().err


@pytest.mark.parametrize("given, message", [
    ({"sampler_ports": without(sampler.PORTS, "lowtop_n")}, "neither the sampler nor the comparator reaches lowtop_n"),
    ({"sampler_ports": (*sampler.PORTS, "bias")}, "sampler: the bench holds no level on bias"),
    ({"comparator_ports": (*without(comparator.PORTS, "clk"), "strobe")}, "comparator: the bench holds no level on strobe"),
])
def test_bench_fails_on_ports_it_cannot_join(tmp_path, header, capsys, given, message):
    assert dnl.main(environment(tmp_path, header, loaded(tmp_path, **given))) == 1
    assert message in capsys.readouterr().err


def test_bench_prints_its_figures(tmp_path, header, capsys):
    assert dnl.main(environment(tmp_path, header, loaded(tmp_path))) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_max_lsb"]) == pytest.approx(paper.split_dnl(CU, CPARASITIC + RESET_F), rel=0.01)
    assert int(float(printed["dnl_worst_code"])) in dnl.carry_codes()


# carry codes and the own test of the bridge fault

def test_carry_codes_are_the_rollovers_of_the_low_array():
    codes = dnl.carry_codes()
    assert codes[:4] == [31, 32, 63, 64] and codes[-1] == 992
    assert all(dnl.compared_branch(code) >= 4 for code in codes)
    assert dnl.compared_branch(511) == 8 and dnl.compared_branch(15) == 3 and dnl.compared_branch(1) == 0


@pytest.mark.parametrize("bridge_units, code", [(1.0, 0), (2.0, 1)])
def test_carries_command(tmp_path, bridge_units, code, capsys):
    # the reset switch's load is the only parasitic, so a bridge of one unit plus a fifteenth of it is exact and
    # two units leave every xxxxx1111 code missing
    array = plain_array(tmp_path / "array.spice", cparasitic=0.0, cbridge=bridge_units * CU + RESET_F / 15)
    cells = converter(tmp_path / "cells.spice", array, reset=RESET_F)
    assert cli.main(["carries", str(cells), "--out", str(tmp_path / "run")]) == code
    printed = capsys.readouterr().out
    if code:
        assert "at every one of the 62 xxxxx1111 codes" in printed
    else:
        assert "no xxxxx1111 code past 0.5 LSB" in printed


def test_carries_command_loads_the_array_with_the_reset_switch(tmp_path, capsys):
    # a bridge set for the array alone misses every carry once the sampler's reset switch loads the low side
    array = plain_array(tmp_path / "array.spice", cparasitic=0.0, cbridge=CU)
    cells = converter(tmp_path / "cells.spice", array, reset=RESET_F)
    assert cli.main(["carries", str(cells), "--out", str(tmp_path / "run")]) == 1
    assert "at every one of the 62 xxxxx1111 codes" in capsys.readouterr().out


def test_carries_command_fails_without_the_sampler(tmp_path, capsys):
    array = plain_array(tmp_path / "array.spice", cparasitic=0.0, cbridge=CU)
    assert cli.main(["carries", str(array), "--out", str(tmp_path / "run")]) == 2
    assert cli.main(["carries", str(tmp_path / "absent.spice"), "--out", str(tmp_path / "run")]) == 2
