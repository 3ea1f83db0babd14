import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import cmp, comparator, extracted, fullscale, nodal, post, spice, top

SAMPLE_NS = 60.0
PERIOD_NS = 200.0
WINDOW_NS = 600.0
# at 200 ps a gear run at tt stopped on a too small step at the sampler's trkb, and a run with the trapezoidal rule
# took a residue of -2.6 mV as positive
STEP_PS = 100
BITS = top.BITS
# q counts as between the rails inside this share of the supply about its middle
BETWEEN = 0.8
STUCK_SETTLE_NS = 200.0
# the trapezoidal rule stopped on a too small step where trk rises after eoc, the operating point at ss_cold did not
# converge in the sampler's floating boost nodes, and the extracted cells at tt stopped on a too small step at the
# sampler's trkb; gear, a 1 Tohm shunt on every node and gmin of 10 pS (each some pA a volt, against nA of switch
# leakage) take all three
OPTIONS = ".option method=gear rshunt=1e12 gmin=1e-11"
# the comparator's bias nodes that the whole converter's operating point is started from
BIAS_NODES = ("pbias", "nbias", "rs")
# the register's state after eoc, stage 10 active and the oscillator stopped, from which a conversion case starts;
# left to itself, the operating point failed at ff_cold on the top cell's schematic
REST = (("active", (10,)), ("stopped", True))


class ConvError(Exception):
    pass


class Case(NamedTuple):
    name: str
    lsb: float
    edges: int = 1
    stop: bool = True
    states: tuple = ()
    duty: float = 0.2


class Result(NamedTuple):
    name: str
    tconv_ns: float
    code: int | None
    expected: int
    q_between: int
    held: bool | None
    ready: bool | None


# the mid-scale carry, 511 to 512, half an LSB above it, and a code in the lower half where the low array carries too
CASES = (Case("carry", 0.5), Case("lower", -307.5))
# at tt only: d held to the next sample edge at a duty cycle of 80 % against the carry's 20 %, and two power-up states
# that the register must leave by itself, one converting with no active stage (C1) and one with two active stages and
# the clock stopped (P2)
TT_CASES = (Case("hold", 0.5, edges=2, stop=False, duty=0.8),
            Case("no_stage", 0.5, states=(("active", ()), ("stopped", False))),
            Case("two_stages", 0.5, states=(("active", (3, 6)), ("stopped", True))))


def deck(header, netlist, case, vdiff, vdd, initial=(), nodeset=()):
    # the conversion that is read follows a first one, because the sampler's boost capacitors take their charge in a
    # conversion; from the operating point the switches track only part of the input
    first = SAMPLE_NS + (STUCK_SETTLE_NS if case.states else 0.0)
    start = first + PERIOD_NS
    end = start + (PERIOD_NS * (case.edges - 1) + WINDOW_NS if case.stop else PERIOD_NS * case.edges + 20)
    bits = " ".join(f"d{bit}" for bit in reversed(range(BITS)))
    lines = [
        f"conv bench: {case.name}, one conversion of {vdiff * 1e3:+.4f} mV at transistor level",
        f".include {header}",
        f".include {netlist}",
    ]
    lines += [
        OPTIONS,
        f"xdut vip vin vcm sample {bits} eoc avdd 0 dvdd 0 {top.NAME}",
        f"vavdd avdd 0 {vdd:g}",
        f"vdvdd dvdd 0 {vdd:g}",
        "vvcm vcm 0 0.6",
        f"vip vip 0 {0.6 + vdiff / 2!r}",
        f"vin vin 0 {0.6 - vdiff / 2!r}",
        f"vsample sample 0 pulse(0 {vdd:g} {first:g}n 0.1n 0.1n {case.duty * PERIOD_NS:g}n {PERIOD_NS:g}n "
        f"{case.edges + 1})",
        f"bdone done 0 v={{(v(eoc) > {vdd / 2:g}) && (time > {(start + 5) * 1e-9!r}) ? 1 : 0}}",
    ]
    lines += start_lines(initial, nodeset)
    probes = ["v(sample)", "v(eoc)", "v(xdut.clk)", "v(xdut.q)", "v(xdut.en)"] + [f"v(d{bit})" for bit in range(BITS)]
    lines += [".control", "set noaskquit"]
    if case.stop:
        lines.append("stop when v(done) > 0.5")
    lines += [
        f"tran 0.01n {end:g}n 0 {STEP_PS}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata wave.txt {' '.join(probes)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), start


def start_lines(initial, nodeset):
    """The .nodeset of the comparator's bias and the .ic of the register's flip-flops that the operating point of
    xdut starts from."""
    lines = []
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v(xdut.xcomparator.{node})={value:.6g}" for node, value in nodeset))
    # a power-up state is the operating point with the flip-flops held to it, released at the start
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={value:g}" for node, value in initial))
    return lines


def crossing(time, value, level, after, rising=True):
    """First time after `after` at which value crosses level in the given sense, or None."""
    sign = 1 if rising else -1
    above = sign * (value - level) > 0
    for low in np.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]:
        high = low + 1
        moment = time[low] + (time[high] - time[low]) * (level - value[low]) / (value[high] - value[low])
        if moment > after:
            return moment
    return None


def read(folder, case, start, vdd):
    """Conversion time to the tenth decision, code, q between the rails at each capture edge, whether d held to the
    next sample edge, and whether a power-up state had reached eoc before the sample edge, from the waveform."""
    waves = post.read_columns(Path(folder) / "wave.txt")
    needed = ["time", "v(sample)", "v(eoc)", "v(xdut.clk)", "v(xdut.q)"] + [f"v(d{bit})" for bit in range(BITS)]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise ConvError(f"{folder}/wave.txt: no {', '.join(missing)}")
    time = waves["time"]
    half = vdd / 2
    start_s = start * 1e-9
    # a power-up state must show eoc before the first sample edge, a period before the one read
    first_s = start_s - PERIOD_NS * 1e-9
    ready = float(np.interp(first_s - 1e-9, time, waves["v(eoc)"])) > half if case.states else None
    done = crossing(time, waves["v(eoc)"], half, start_s + 5e-9)
    # the run stops at the first point past eoc's threshold, which may be its last
    if done is None and time[-1] > start_s + 5e-9 and waves["v(eoc)"][-1] > half:
        done = float(time[-1])
    if done is None:
        return time[-1] * 1e9 - start, None, 0, None, ready

    def code_at(moment):
        values = [float(np.interp(moment, time, waves[f"v(d{bit})"])) for bit in range(BITS)]
        return sum((1 << bit) for bit, value in enumerate(values) if value > half)

    # each decision is captured on a falling clk edge between the sample edge and eoc
    captures = []
    moment = start_s
    while True:
        moment = crossing(time, waves["v(xdut.clk)"], half, moment, rising=False)
        if moment is None or moment > done:
            break
        captures.append(moment)
    q_between = sum(abs(float(np.interp(moment, time, waves["v(xdut.q)"])) - half) < BETWEEN * half
                    for moment in captures)
    tenth = captures[BITS - 1] if len(captures) >= BITS else done
    code = code_at(done + 1e-9)
    held = None
    if case.edges > 1:
        following = (start + PERIOD_NS) * 1e-9
        held = all(code_at(moment) == code for moment in np.linspace(done + 1e-9, following - 0.5e-9, 20))
    return (tenth - start_s) * 1e9, code, q_between, held, ready


def subcircuit(netlist, name):
    """The text of one subcircuit of a netlist, from .subckt to .ends."""
    try:
        return top.definition(netlist, name)
    except top.TopError as error:
        raise ConvError(str(error)) from None


def bias_point(header, netlist, folder, vdd):
    """The comparator's bias nodes at the operating point of the comparator alone. On the top cell's schematic the
    whole converter's operating point failed at ss_hot and ff_cold unless it started from them."""
    body = subcircuit(netlist, "comparator")
    nodes = [node for node in BIAS_NODES if re.search(rf"\s{node}(?=\s|$)", body, re.M)]
    if not nodes:
        return ()
    lines = cmp.testbench("operating point of the bias", header, netlist, vdd, [
        f"vip vip 0 dc {comparator.INPUT_CM_V:g}",
        f"vin vin 0 dc {comparator.INPUT_CM_V:g}",
        "vclk clk 0 dc 0",
    ])
    lines += [
        ".control",
        "op",
        *(f"let {node} = v(xdut.{node})" for node in nodes),
        "print " + " ".join(nodes),
        ".endc",
        ".end",
        "",
    ]
    try:
        values = spice.figures(spice.run("\n".join(lines), Path(folder) / "bias", "bias"), nodes, "bias")
    except spice.SpiceError as error:
        raise ConvError(str(error)) from None
    return tuple((node, values[node]) for node in nodes)


def array_of(netlist, folder):
    """The array's subcircuit as the run simulates it, written beside the run, so that the loop takes the same
    capacitors: the schematic's while the top cell is held on its schematic, the extraction's once it is drawn."""
    body = subcircuit(netlist, "cdac")
    path = Path(folder) / "cdac.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(body + "\n")
    return path


def expected_code(vdiff, vdd, cap, comparator_record, array):
    """Code of the behavioural loop of Eq. (2) on the simulated array's weights at the corner, with the comparator's
    load, and the sum of the weights."""
    try:
        load = comparator.full_scale_f(comparator_record, cap[0])
        weights = nodal.differential_weights(nodal.sides(array, corner=cap[1]), load=load)
    except (comparator.ComparatorError, nodal.NodalError, extracted.NetlistError) as error:
        raise ConvError(str(error)) from None
    return int(nodal.codes([vdiff / vdd], weights)[0]), float(weights.sum())


def initial_states(case, vdd):
    """Node voltages of the register's flip-flops for a power-up state, set on the slave latch (net5 of the kit's
    flip-flops, which its Q follows) and on Q itself."""
    nodes = []
    states = dict(case.states)
    if "active" in states:
        for stage in range(11):
            active = stage in states["active"]
            # stage 0 is active while its flip-flop is clear, the others while theirs is set
            level = (not active) if stage == 0 else active
            nodes.append((f"xdut.xsarlogic.xstage{stage}.net5", vdd * level))
    if "stopped" in states:
        nodes.append(("xdut.xsarlogic.xenable.net5", vdd * states["stopped"]))
        nodes.append(("xdut.xsarlogic.stopped", vdd * states["stopped"]))
    return nodes


def start_states(case, vdd):
    """The flip-flop nodes that a case's operating point is held to: its power-up state, or else the rest state."""
    return initial_states(case if case.states else case._replace(states=REST), vdd)


def measure(found, environ, root="."):
    corner = found["SIGNOFF_CORNER"]
    vdd = found["SIGNOFF_VDD"]
    folder = Path(found["SIGNOFF_DIR"])
    record = environ.get("WETCAP_COMPARATOR", str(Path(root) / "build" / "comparator" / "design.json"))
    cap = fullscale.corner(corner)["cap"]
    array = array_of(found["SIGNOFF_NETLIST"], folder)
    _, gain = expected_code(0.0, vdd, (corner, cap), record, array)
    print(f"loop on the array of {found['SIGNOFF_NETLIST']}, gain {gain:.4f}", file=sys.stderr)
    nodeset = bias_point(found["SIGNOFF_HEADER"], found["SIGNOFF_NETLIST"], folder, vdd)
    lsb = 2 * gain * vdd / 2**BITS
    cases = CASES + (TT_CASES if corner == "tt" else ())

    def one(case):
        vdiff = case.lsb * lsb
        # sign-off's netlist carries the kit's cells that the register uses
        text, start = deck(found["SIGNOFF_HEADER"], found["SIGNOFF_NETLIST"], case, vdiff, vdd,
                           start_states(case, vdd), nodeset)
        try:
            spice.run(text, folder / case.name, "conv", timeout=3600)
        except spice.SpiceError as error:
            # a run of tt's own cases that does not finish is counted against its figure, not taken as the bench's
            if case in CASES:
                raise
            print(f"{case.name}: {error}", file=sys.stderr)
            return Result(case.name, math.nan, None, 0, 0, False if case.edges > 1 else None,
                          False if case.states else None)
        tconv, code, q_between, held, ready = read(folder / case.name, case, start, vdd)
        expected, _ = expected_code(vdiff, vdd, (corner, cap), record, array)
        return Result(case.name, tconv, code, expected, q_between, held, ready)

    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(one, cases))
    figures = {"tconv_ns": max(result.tconv_ns for result in results if result.name in ("carry", "lower"))}
    for result in results:
        print(f"{result.name}: {result.tconv_ns:.2f} ns, code {result.code}, loop {result.expected}, "
              f"q between the rails {result.q_between}" + ("" if result.held is None else f", d held {result.held}")
              + ("" if result.ready is None else f", eoc before the sample edge {result.ready}"), file=sys.stderr)
        if math.isfinite(result.tconv_ns):
            figures[f"tconv_{result.name}_ns"] = result.tconv_ns
        figures[f"code_{result.name}"] = -1 if result.code is None else result.code
    figures["code_errors"] = sum(result.code is None or abs(result.code - result.expected) > 1 for result in results)
    figures["q_between_rails"] = sum(result.q_between for result in results)
    if corner == "tt":
        figures["d_hold_changes"] = sum(result.held is False for result in results)
        figures["stuck_failures"] = sum(result.ready is False or result.code is None or abs(result.code - result.expected) > 1
                                        for result in results if result.ready is not None)
        codes = {result.name: result.code for result in results}
        figures["duty_code_differences"] = int(codes["hold"] != codes["carry"])
    figures["lsb_mv"] = lsb * 1e3
    figures["array_gain"] = gain
    return figures


def main(environ=os.environ):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    return spice.command("conv", environ, lambda found: measure(found, environ),
                         (ConvError, spice.SpiceError, post.PostError, ValueError), names)


if __name__ == "__main__":
    sys.exit(main())
