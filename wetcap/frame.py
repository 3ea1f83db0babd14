import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import conv, fullscale, post, spice, top

BITS = top.BITS
PERIOD_NS = conv.PERIOD_NS
FIRST_NS = conv.SAMPLE_NS
# differential input sampled at each edge, of which the first conversion only charges the sampler's boost capacitors
INPUTS_V = (0.3137, 0.3137, -0.4211)
# one edge more than there are inputs, so that the last frame ends with the edge that follows it
EDGES = len(INPUTS_V) + 1
# the edge whose conversion is read
READ = 2
SOURCE_OHM = 50
VCM_OHM = 10
LOAD_FF = 20
DRIVER = "sg13g2_buf_2"
# the input moves to the next frame's value this long after a sample edge, with the sampling switches open
CHANGE_NS = 10.0
# the run goes on past the last edge long enough to show whether it was taken
AFTER_NS = 20.0
# an edge is taken when eoc falls within this time of it
TAKEN_NS = 10.0
TIMEOUT_S = 80 * 60
PROBES = ("v(sample)", "v(eoc)", "v(xdut.trk)", "v(xdut.clk)", *(f"v(d{bit})" for bit in range(BITS)))


class FrameError(Exception):
    pass


class Frame(NamedTuple):
    edges_ns: tuple
    taken: tuple
    eoc_ns: float | None
    track_left_ns: float
    code: int | None
    first_code: int | None


def edge_times():
    return [FIRST_NS + PERIOD_NS * index for index in range(EDGES)]


def input_wave(sign):
    """PWL points of one input, vcm plus or minus half the differential input of each frame."""
    points = [(0.0, 0.6 + sign * INPUTS_V[0] / 2)]
    for index, value in enumerate(INPUTS_V[1:], start=1):
        moment = edge_times()[index - 1] + CHANGE_NS
        points += [(moment, points[-1][1]), (moment + 1.0, 0.6 + sign * value / 2)]
    return " ".join(f"{moment:g}n {level:.6g}" for moment, level in points)


def driver_line(netlist):
    """The sample driver, its ports taken by name from the kit cell in the run's netlist."""
    try:
        ports = top.ports_of(netlist, DRIVER)
    except top.TopError as error:
        raise FrameError(f"no {DRIVER} to drive sample: {error}") from None
    nets = {"x": "sample", "a": "clock", "vdd": "dvdd", "vss": "0"}
    unknown = [port for port in ports if port.lower() not in nets]
    if unknown:
        raise FrameError(f"{DRIVER} has ports {' '.join(ports)}, expected X A VDD VSS")
    return f"xdriver {' '.join(nets[port.lower()] for port in ports)} {DRIVER}"


def deck(header, netlist, top_cell, vdd, initial=(), nodeset=()):
    end = edge_times()[-1] + AFTER_NS
    bits = " ".join(f"d{bit}" for bit in reversed(range(BITS)))
    lines = [
        "frame bench: the top cell on the blocks as sign-off hands them, four sample edges 200 ns apart",
        f".include {header}",
        f".include {netlist}",
        f".include {top_cell}",
        conv.OPTIONS,
        f"xdut vip vin vcm sample {bits} eoc avdd 0 dvdd 0 {top.NAME}",
        f"vavdd avdd 0 {vdd:g}",
        f"vdvdd dvdd 0 {vdd:g}",

        # sources
        "vvcm vcm_source 0 0.6",
        f"rvcm vcm_source vcm {VCM_OHM}",
        f"vip vip_source 0 pwl({input_wave(1)})",
        f"rip vip_source vip {SOURCE_OHM}",
        f"vin vin_source 0 pwl({input_wave(-1)})",
        f"rin vin_source vin {SOURCE_OHM}",
        f"vclock clock 0 pulse(0 {vdd:g} {FIRST_NS:g}n 0.1n 0.1n {PERIOD_NS / 2 - 0.1:g}n {PERIOD_NS:g}n)",
        driver_line(netlist),

        # loads
        *(f"cd{bit} d{bit} 0 {LOAD_FF}f" for bit in range(BITS)),
        f"ceoc eoc 0 {LOAD_FF}f",
    ]
    lines += conv.start_lines(initial, nodeset)
    lines += [
        ".control",
        "set noaskquit",
        f"tran 0.01n {end:g}n 0 {conv.STEP_PS}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata wave.txt {' '.join(PROBES)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read(path, vdd):
    """Sample edges and whether each was taken, and for the conversion of the edge read, the time to eoc, the
    tracking left before the next edge from the rise of trk, and the code, from a waveform written by wrdata."""
    waves = post.read_columns(path)
    needed = ["time", "v(sample)", "v(eoc)", "v(xdut.trk)", *(f"v(d{bit})" for bit in range(BITS))]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise FrameError(f"{path}: no {', '.join(missing)}")
    time, eoc = waves["time"], waves["v(eoc)"]
    half = vdd / 2

    edges = []
    while len(edges) < EDGES:
        moment = conv.crossing(time, waves["v(sample)"], half, edges[-1] if edges else -1.0)
        if moment is None:
            raise FrameError(f"{path}: {len(edges)} rising edges of sample, expected {EDGES}")
        edges.append(moment)
    if time[-1] < edges[-1] + TAKEN_NS * 1e-9:
        raise FrameError(f"{path} ends {(time[-1] - edges[-1]) * 1e9:.2f} ns after the last sample edge, "
                         f"short of the {TAKEN_NS:g} ns that show whether it was taken")

    # eoc is the stopped state, so it falls at once after an edge that is taken, and an ignored edge finds it low
    falls = [conv.crossing(time, eoc, half, edge, rising=False) for edge in edges]
    taken = tuple(fall is not None and fall - edge <= TAKEN_NS * 1e-9 for edge, fall in zip(edges, falls))

    def finished(index):
        if not taken[index]:
            return None, None
        done = conv.crossing(time, eoc, half, falls[index])
        if done is None:
            return None, None
        moment = min(done + 1e-9, time[-1])
        levels = [float(np.interp(moment, time, waves[f"v(d{bit})"])) for bit in range(BITS)]
        return done, sum(1 << bit for bit, level in enumerate(levels) if level > half)

    _, first_code = finished(READ - 1)
    done, code = finished(READ)
    following = edges[READ + 1]
    track_left = 0.0
    if done is not None:
        closed = conv.crossing(time, waves["v(xdut.trk)"], half, done)
        if closed is not None and closed < following:
            track_left = (following - closed) * 1e9
    eoc_ns = None if done is None else (done - edges[READ]) * 1e9
    return Frame(tuple(edge * 1e9 for edge in edges), taken, eoc_ns, track_left, code, first_code)


def figures(frame, loop, first_loop):
    """Figures of a frame against the loop's codes. A conversion that gave no code has no code figures."""
    found = {f"edge{index}_taken": int(taken) for index, taken in enumerate(frame.taken)}
    found["edges_missed"] = frame.taken.count(False)
    if frame.eoc_ns is not None:
        found["eoc_ns"] = frame.eoc_ns
    found["track_left_ns"] = frame.track_left_ns
    found["loop"] = loop
    if frame.code is not None:
        found["code"] = frame.code
        found["code_error_lsb"] = abs(frame.code - loop)
    found["first_loop"] = first_loop
    if frame.first_code is not None:
        found["first_code"] = frame.first_code
    return found


def measure(found, environ, root="."):
    corner = found["SIGNOFF_CORNER"]
    vdd = found["SIGNOFF_VDD"]
    folder = Path(found["SIGNOFF_DIR"])
    netlist = found["SIGNOFF_NETLIST"]
    record = environ.get("WETCAP_COMPARATOR", str(Path(root) / "build" / "comparator" / "design.json"))
    cap = fullscale.corner(corner)["cap"]
    array = conv.array_of(netlist, folder)
    first_loop, _ = conv.expected_code(INPUTS_V[READ - 1], vdd, (corner, cap), record, array)
    loop, _ = conv.expected_code(INPUTS_V[READ], vdd, (corner, cap), record, array)

    # the top cell's instances come from wetcap.top, on the blocks of this run's netlist
    top_cell = folder / f"{top.NAME}.spice"
    top_cell.write_text(top.closed(top.from_cells(netlist, "wetcap.frame")))
    nodeset = conv.bias_point(found["SIGNOFF_HEADER"], netlist, folder, vdd)
    initial = conv.initial_states(conv.Case("rest", 0.0, states=conv.REST), vdd)
    text = deck(found["SIGNOFF_HEADER"], netlist, top_cell.resolve(), vdd, initial, nodeset)
    spice.run(text, folder / "frame", "frame", timeout=TIMEOUT_S)

    frame = read(folder / "frame" / "wave.txt", vdd)
    edges = ", ".join(f"{edge:.2f} ns {'taken' if taken else 'ignored'}" for edge, taken in zip(frame.edges_ns,
                                                                                              frame.taken))
    print(f"sample edges: {edges}", file=sys.stderr)
    if frame.code is None:
        print(f"the edge at {frame.edges_ns[READ]:.2f} ns gave no code", file=sys.stderr)
    return figures(frame, loop, first_loop)


def main(environ=os.environ):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    return spice.command("frame", environ, lambda found: measure(found, environ),
                         (FrameError, conv.ConvError, spice.SpiceError, post.PostError, top.TopError, ValueError),
                         names)


if __name__ == "__main__":
    sys.exit(main())
