import re
from pathlib import Path

import numpy as np
import pytest
from blocks import converter

from wetcap import cli, dnl, extracted, kit, nodal, paper, spec

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases"

SIDE_UM = 6.27
DEVICE = f"cap_cmim l={SIDE_UM}u w={SIDE_UM}u"
CU = kit.mim_cap_ff(SIDE_UM, SIDE_UM) * 1e-15


def relative(value, rel=1e-9):
    return pytest.approx(value, rel=rel, abs=0)


def write_array(path, split, wiring=(), tops=None, ports=None):
    """Split array in the form of the Magic extraction; tops maps (side, branch) to the top plates that branch reaches."""
    tops = tops or {}
    if ports is None:
        ports = [f"bot_{side}{branch}" for side in "pn" for branch in range(split.branches)]
    lines = ["* split array case written by tests/test_split.py", f".subckt cdac top_p top_n {' '.join(ports)} avss"]
    devices = [("avss", "avss")]
    for side in "pn":
        for branch in range(split.branches):
            own = f"lowtop_{side}" if split.is_low(branch) else f"top_{side}"
            for top in tops.get((side, branch), [own]):
                devices += [(top, f"bot_{side}{branch}")] * split.units(branch)
        devices.append((f"lowtop_{side}", f"top_{side}"))
    lines += [f"X{number} {first} {second} {DEVICE}" for number, (first, second) in enumerate(devices)]
    lines += [f"Cw{number} {first} {second} {farads!r}" for number, (first, second, farads) in enumerate(wiring)]
    lines += ["Rsubstrate untied_substrate 0 1m", ".ends cdac"]
    path.write_text("\n".join(lines) + "\n")
    return path


def low_parasitic(farads):
    return [("lowtop_p", "avss", farads), ("lowtop_n", "avss", farads)]


# the split

def test_product_split_is_the_paper():
    assert paper.SPLIT.units_msb_first() == paper.UNITS
    assert (paper.SPLIT.low_units, paper.SPLIT.high_units, paper.SPLIT.steps, paper.SPLIT.codes) == (15, 31, 511, 1024)
    assert [nodal.units(branch) for branch in range(9)] == list(paper.UNITS[::-1])


def test_split_of_three_and_six():
    split = paper.Split(3, 6)
    assert split.units_msb_first() == (32, 16, 8, 4, 2, 1, 4, 2, 1)
    assert (split.low_units, split.high_units, split.steps, split.codes) == (7, 63, 511, 1024)
    assert split == paper.Split.of(spec.load(ROOT / "specs" / "cdac_3p6.toml"))


# reading the split from a netlist

@pytest.mark.parametrize("split", [paper.Split(4, 5), paper.Split(3, 6), paper.Split(2, 7), paper.Split(5, 6)])
def test_split_is_read_and_the_ideal_array_is_binary(tmp_path, split):
    halves = nodal.sides(write_array(tmp_path / "ideal.spice", split))
    assert [half.split for half in halves] == [split, split]
    assert [row.units for row in halves[0].per_unit()] == [split.units(branch) for branch in range(split.branches)]
    assert halves[0].weights() == pytest.approx([2**k / split.steps for k in range(split.branches - 1, -1, -1)], rel=1e-12)

    result = nodal.linearity(nodal.differential_weights(halves), split.branches)
    assert result.dnl.size == split.codes - 2
    assert np.abs(result.dnl).max() < 1e-9


@pytest.mark.parametrize("split", [paper.Split(4, 5), paper.Split(3, 6), paper.Split(5, 6)])
def test_exact_bridge_is_eq_9_of_the_split(tmp_path, split):
    # Cbridge = Cu + Cparasitic / (2^low_bits - 1), a fifth of the low array's units as parasitic
    parasitic = split.low_units * CU / 5
    halves = nodal.sides(write_array(tmp_path / "bridge.spice", split, low_parasitic(parasitic)))
    exact = nodal.exact_bridge(halves)
    assert exact == relative(paper.binary_bridge(CU, parasitic, split), rel=1e-6)
    assert np.abs(nodal.linearity(nodal.differential_weights(halves, exact), split.branches).dnl).max() < 1e-6


def test_carry_of_three_and_six_against_the_code_widths(tmp_path):
    # second method: the width of code 16, where the three low branches roll over into branch 3
    split = paper.Split(3, 6)
    half = nodal.sides(write_array(tmp_path / "carry.spice", split, low_parasitic(10e-15)), ["p"])[0]
    weights = half.weights()
    result = nodal.linearity(weights)
    assert paper.carry_dnl(weights, split) == pytest.approx(result.dnl[16 - 1], abs=1e-12)
    assert paper.carry_dnl(weights, split) > 0.05
    assert weights == relative(paper.network_weights(
        [units * CU for units in split.units_msb_first()], CU, 10e-15, 0.0, split), rel=1e-9)


def test_specification_agrees_with_the_netlist(tmp_path):
    path = write_array(tmp_path / "three.spice", paper.Split(3, 6))
    assert nodal.sides(path, split=paper.Split(3, 6))[0].split == (3, 6)
    with pytest.raises(extracted.NetlistError, match=r"the array is split 3 \+ 6, the specification 4 \+ 5"):
        nodal.sides(path, split=paper.Split(4, 5))


def moved(side, branch, *tops):
    return {(side, branch): list(tops)}


@pytest.mark.parametrize("build, message", [
    (lambda path: write_array(path, paper.Split(4, 5), tops=moved("p", 3, "lowtop_p", "top_p")), "fits no split of 9 branches"),
    (lambda path: write_array(path, paper.Split(4, 5), tops=moved("n", 0, "top_n")), "fits no split of 9 branches"),
    (lambda path: write_array(path, paper.Split(4, 5), tops={**moved("p", 3), **moved("n", 3)}),
     "split of 9 branches cannot be told, 3 to 4 low bits fit"),
    (lambda path: write_array(path, paper.Split(4, 5), ports=[f"bot_{s}{k}" for s in "pn" for k in range(9) if k != 4]),
     "bot_p0 to bot_p8 lack bot_p4"),
    (lambda path: write_array(path, paper.Split(4, 5), ports=[f"bot_p{k}" for k in range(9)]), "no bottom-plate port bot_n0"),
    (lambda path: write_array(path, paper.Split(4, 5), ports=[f"bot_{s}{k}" for s in "pn" for k in range(9)] + ["bot_p9"]),
     "different numbers of bottom-plate ports"),
    (lambda path: path, "cannot be read"),
    (lambda path: CASES / "extracted_garbled.spice", "line not understood"),
])
def test_netlist_without_a_split_fails(tmp_path, build, message):
    with pytest.raises(extracted.NetlistError, match=message):
        nodal.sides(build(tmp_path / "case.spice"))


def test_one_open_branch_is_named_where_the_other_side_fixes_the_split(tmp_path):
    path = write_array(tmp_path / "open.spice", paper.Split(3, 6), tops=moved("p", 3))
    with pytest.raises(extracted.NetlistError, match="branch 3 has no cap_cmim between bot_p3 and top_p"):
        nodal.sides(path)


@pytest.mark.parametrize("arguments, message", [
    (["absent.spice"], "cannot be read"),
    ([str(CASES / "extracted_garbled.spice")], "line not understood"),
    (["{array}", "--spec", "absent.toml"], "no such file"),
    (["{array}", "--spec", str(ROOT / "specs" / "sar10.toml")], r"split 3 \+ 6, the specification 4 \+ 5"),
    (["{moved}"], "fits no split"),
])
def test_command_fails_in_one_line(tmp_path, capsys, arguments, message):
    array = write_array(tmp_path / "array.spice", paper.Split(3, 6))
    broken = write_array(tmp_path / "moved.spice", paper.Split(3, 6), tops=moved("p", 1, "top_p"))
    given = [argument.format(array=array, moved=broken) for argument in arguments]
    assert cli.main(["weights", *given]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and re.search(message, error)


# the dnl bench

def plain_array(path, split, cbridge=CU, cparasitic=0.0):
    lines = ["* split array of plain capacitors written by tests/test_split.py", f".subckt cdac {' '.join(dnl.ports(split))}"]
    for side in dnl.SIDES:
        for branch in range(split.branches):
            top = f"lowtop_{side}" if split.is_low(branch) else f"top_{side}"
            lines.append(f"c{side}{branch} {top} bot_{side}{branch} {split.units(branch) * CU!r}")
        lines += [f"c{side}bridge top_{side} lowtop_{side} {cbridge!r}", f"c{side}parasitic lowtop_{side} avss {cparasitic!r}"]
    lines += [".ends cdac", ""]
    path.write_text("\n".join(lines))
    return path


def test_carry_codes_of_three_and_six():
    split = paper.Split(3, 6)
    codes = dnl.carry_codes(split)
    assert len(codes) == 126 and codes[:4] == [15, 16, 31, 32] and codes[-1] == 1008
    assert all(dnl.compared_branch(code) >= 3 for code in codes)
    assert dnl.carry_pattern(split) == "xxxxxx111" and dnl.carry_pattern() == "xxxxx1111"


def test_bench_reads_the_split_of_its_netlist(tmp_path, capsys):
    # a bridge of two units leaves every carry of the three low bits missing
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.temp 27\n")
    split = paper.Split(3, 6)
    path = plain_array(tmp_path / "array.spice", split, cbridge=2 * CU)
    assert dnl.netlist_split(path) == split

    weights = dnl.simulate(header, path, tmp_path / "run")
    values = dnl.figures(weights, 1.2, split)
    assert values["carry_dnl_lsb"] == pytest.approx(paper.carry_dnl(weights["p"], split), rel=1e-9)
    assert values["carry_dnl_lsb"] < -0.5

    # the blocks on the high side scale every weight alike, so the carry DNL stays as without them
    netlist = converter(tmp_path / "cells.spice", path, top=12e-15, comparator_f=30e-15)
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "bench"),
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2"}
    assert dnl.main(environment) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["carry_dnl_lsb"]) == pytest.approx(values["carry_dnl_lsb"], rel=1e-5)


def test_unit_study_refuses_another_split(capsys):
    assert cli.main(["unit", str(ROOT / "specs" / "cdac_3p6.toml")]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "drawn for the 4 + 5 split, the specification is 3 + 6" in error


# the built arrays

BUILT_ARRAYS = [("cdac.spice", "sar10.toml", (4, 5)), ("cdac_3p6.spice", "cdac_3p6.toml", (3, 6))]


@pytest.fixture(params=BUILT_ARRAYS, ids=["4+5", "3+6"])
def built(request):
    name, specification, split = request.param
    path = BUILT / name
    if not path.is_file():
        pytest.fail(f"build first (make): {path}")
    return path, paper.Split.of(spec.load(ROOT / "specs" / specification)), split


def test_exact_bridge_of_the_built_array_is_binary(built):
    path, given, split = built
    halves = nodal.sides(path, split=given)
    assert nodal.split_of(halves) == split
    result = nodal.linearity(nodal.differential_weights(halves, nodal.exact_bridge(halves)), given.branches)
    assert abs(result.worst_dnl[1]) < 0.01
    assert abs(result.worst_inl[1]) < 0.01


def test_command_on_the_built_array(built, capsys):
    path, given, split = built
    assert cli.main(["weights", str(path), "--side", "p"]) == 0
    out = capsys.readouterr().out
    assert out.startswith(f"split {split[0]} + {split[1]} (low + high bits), read from the netlist\n")
    rows = re.findall(r"^ +(\d) +(\d+)  (\w+) ", out, re.M)
    assert rows == [(str(branch), str(given.units(branch)), "lowtop_p" if given.is_low(branch) else "top_p")
                    for branch in range(given.branches)]
    dnl_value = float(re.search(r"^exact bridge: largest \|DNL\| (\S+) LSB", out, re.M).group(1))
    assert abs(dnl_value) < 0.01
