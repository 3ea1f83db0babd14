import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import extracted, nodal, paper, spice, top

SIDES = nodal.SIDES
BRANCHES = range(nodal.BRANCH_COUNT)
FREQUENCY = "1meg"
# every node gets 1e-15 S to ground, so the floating top plates have an operating point
RSHUNT = "1e15"
NGSPICE_TIMEOUT = 300
CARRY_LIMIT_LSB = 0.5
VCM_V = 0.6

# the blocks that sar10 joins to the array's top plates, held as through a conversion: the sampler open with trk low
# and the comparator waiting with clk low
LOADS = ("sampler", "comparator")
HELD = {"trk": 0.0, "clk": 0.0, "vip": VCM_V, "vin": VCM_V, "vcm": VCM_V, "avss": 0.0}
OUTPUTS = ("q", "qb")
# the held top plates float; an inductor to vcm sets their operating point and is open at FREQUENCY
HOLD_HENRY = "1e9"

_WEIGHT = re.compile(r"^weight_(bot_[pn][0-9]+)_(top_[pn]) = (\S+)$")


class BenchError(Exception):
    pass


def ports(split=nodal.PRODUCT):
    names = ["top_p", "top_n"]
    for side in SIDES:
        names += [f"bot_{side}{branch}" for branch in range(split.branches)]
    return names + [f"lowtop_{side}" for side in SIDES] + ["avss"]


def deck(header, netlist, split=nodal.PRODUCT, blocks=None, vdd=None):
    """ngspice deck that steps each bottom plate alone and reads both high-side top plates. With the ports of the
    sampler and the comparator (blocks) and the supply, the array is loaded by them as in sar10; without, it stands
    alone."""
    branches = range(split.branches)
    lines = [
        "* dnl bench: branch weights of the extracted split array",
        f".include {header}",
        f".include {netlist}",
        f"xdut {' '.join(ports(split))} cdac",
        "vavss avss 0 dc 0",
    ]
    if blocks:
        lines += loads(blocks, vdd)
    lines += [f"v{side}{branch} bot_{side}{branch} 0 dc 0 ac 0" for side in SIDES for branch in branches]
    lines += [f".option rshunt={RSHUNT}", ".control", "set noaskquit", "set numdgt=12"]
    for side in SIDES:
        for branch in branches:
            source = f"v{side}{branch}"
            lines += [
                f"alter @{source}[acmag] = 1",
                f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                *(line for top in SIDES for line in (
                    f"let weight_bot_{side}{branch}_top_{top} = real(v(top_{top}))",
                    f"print weight_bot_{side}{branch}_top_{top}",
                )),
                f"alter @{source}[acmag] = 0",
            ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def block_ports(netlist):
    """Ports of the sampler and the comparator as the netlist under test defines them."""
    found = {}
    for cell in LOADS:
        try:
            found[cell] = top.ports_of(netlist, cell)
        except top.TopError as error:
            raise BenchError(str(error)) from None
    return found


def loads(blocks, vdd):
    """The sampler and the comparator on the top plates, joined as sar10 joins them, and the levels that hold them."""
    levels = {**HELD, "avdd": vdd}
    plates = {f"{name}_{side}" for name in ("top", "lowtop") for side in SIDES}
    lines, nets = [], []
    for instance, cell, renamed in top.INSTANCES:
        if cell not in LOADS:
            continue
        joined = [renamed.get(port, port) for port in blocks[cell]]
        loose = [net for net in joined if net not in (*levels, *plates, *OUTPUTS)]
        if loose:
            raise BenchError(f"{cell}: the bench holds no level on {', '.join(loose)}")
        lines.append(f"{instance} {' '.join(joined)} {cell}")
        nets += joined
    for plate in sorted(plates):
        if plate not in nets:
            raise BenchError(f"neither the sampler nor the comparator reaches {plate}")
    lines += [f"v{net} {net} 0 dc {levels[net]!r}" for net in dict.fromkeys(nets) if net in levels and net != "avss"]
    lines += [f"lhold_{plate} {plate} vcm {HOLD_HENRY}" for plate in sorted(plates)]
    return lines


def read_weights(text, split=nodal.PRODUCT):
    """Weights of each side, the top branch first, from the bench's ngspice output."""
    branches = range(split.branches)
    found = {}
    for line in text.splitlines():
        match = _WEIGHT.match(line.strip())
        if match:
            bottom, top, value = match.groups()
            number = float(value)
            if not math.isfinite(number):
                raise BenchError(f"weight of {bottom} at {top} is {value}")
            found[(bottom, top)] = number

    weights = {}
    for side in SIDES:
        missing = [f"bot_{side}{branch}" for branch in branches if (f"bot_{side}{branch}", f"top_{side}") not in found]
        if missing:
            raise BenchError(f"no weight of {', '.join(missing)} at top_{side}")
        weights[side] = np.array([found[(f"bot_{side}{branch}", f"top_{side}")] for branch in reversed(branches)])
    return weights


def netlist_split(netlist):
    """Split of the array in the netlist under test."""
    if not Path(netlist).is_file():
        raise BenchError(f"{netlist}: no such file")
    try:
        return nodal.read_split(extracted.netlist(netlist), netlist)
    except extracted.NetlistError as error:
        raise BenchError(str(error)) from None


def array_of(netlist, folder):
    """The array's subcircuit alone, written beside the run, for the split and the capacitors of the loop."""
    try:
        body = top.definition(netlist, "cdac")
    except top.TopError as error:
        raise BenchError(str(error)) from None
    path = Path(folder) / "cdac.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(body + "\n")
    return path


def simulate(header, netlist, folder, split=None, vdd=None):
    """Weights of both sides; with the supply vdd, the netlist's sampler and comparator load the array."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path}: no such file")
    split = netlist_split(netlist) if split is None else split
    blocks = None if vdd is None else block_ports(netlist)
    try:
        text = deck(Path(header).resolve(), Path(netlist).resolve(), split, blocks, vdd)
        output = spice.run(text, folder, "dnl", timeout=NGSPICE_TIMEOUT)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return read_weights(output, split)


def figures(weights, vdd, split=nodal.PRODUCT):
    """Figures of the bench from the weights of both sides."""
    differential = np.mean([weights[side] for side in SIDES], axis=0)
    result = nodal.linearity(differential, split.branches)
    gain = float(differential.sum())
    return {
        "dnl_max_lsb": abs(result.worst_dnl[1]),
        "dnl_worst_code": result.worst_dnl[0],
        "inl_max_lsb": abs(result.worst_inl[1]),
        "inl_worst_code": result.worst_inl[0],
        "carry_dnl_lsb": float(paper.carry_dnl(differential, split)),
        "gain": gain,
        "full_scale_v": paper.full_scale_pp(vdd, 0.0, gain),
    }


def compared_branch(code):
    """Branch whose step against all lower branches sets the width of this code."""
    even = code if code % 2 == 0 else code + 1
    return (even & -even).bit_length() - 2


def carry_codes(split=nodal.PRODUCT):
    """Codes where the low array rolls over into the high array, the xxxxx1111 codes of Eq. (8) at 4 + 5."""
    return [code for code in range(1, split.codes - 1) if compared_branch(code) >= split.low_bits]


def carry_pattern(split=nodal.PRODUCT):
    return "x" * split.high_bits + "1" * split.low_bits


def carries(netlist, folder, header, vdd, split=None):
    """DNL at every carry code of the array in a netlist, loaded by the netlist's sampler and comparator as the
    converter loads it, from the bench's own deck."""
    split = netlist_split(array_of(netlist, folder)) if split is None else split
    weights = simulate(header, netlist, folder, split, vdd)
    differential = np.mean([weights[side] for side in SIDES], axis=0)
    result = nodal.linearity(differential, split.branches)
    return {code: float(result.dnl[code - 1]) for code in carry_codes(split)}


def main(environ=os.environ):
    def measure(found):
        array = array_of(found["SIGNOFF_NETLIST"], found["SIGNOFF_DIR"])
        split = netlist_split(array)
        weights = simulate(found["SIGNOFF_HEADER"], found["SIGNOFF_NETLIST"], found["SIGNOFF_DIR"], split,
                           found["SIGNOFF_VDD"])
        return figures(weights, found["SIGNOFF_VDD"], split)

    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    return spice.command("dnl", environ, measure, (BenchError, nodal.NodalError), names)


if __name__ == "__main__":
    sys.exit(main())
