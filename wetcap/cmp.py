import math
import os
import sys
from pathlib import Path

import numpy as np

from . import comparator, extracted, spice

BOLTZMANN = comparator.BOLTZMANN
STRENGTH = 1e-3
WHISPER = 3e-6
EDGE_S = 1e-9
SLEW_S = 20e-12
LOAD = "5f"
# q is read this long after the window closes, once a late decision has reached it or died away
SETTLED_S = 1.5e-9
ADMITTANCE_HZ = 3e9

# every transient runs with the same step ceiling, so the offset found by bisection is the one the cases see
STEP = "1p"
MAX_STEP = "2p"
OFFSET_RANGE = 0.03
OFFSET_STEPS = 18
# the search cuts its comparisons at 2 ns, where an input a few nanovolts from the offset has long decided;
# a mismatch sample needs the offset to 15 uV only
OFFSET_WINDOW_S = 2e-9
SAMPLE_STEPS = 12
NOISE_FIGURES = ("gain_lf", "onoise_total")
# columns of every transient waveform, and the ngspice vector of each
WAVE = (("time", "time"), ("clk", "v(clk)"), ("prep", "v(xdut.prep)"), ("pren", "v(xdut.pren)"),
        ("outp", "v(xdut.outp)"), ("outn", "v(xdut.outn)"), ("dp", "v(xdut.dp)"), ("dn", "v(xdut.dn)"),
        ("nb", "v(xdut.nb)"), ("pb", "v(xdut.pb)"), ("q", "v(q)"))
LATCH_FIGURES = ("node_imag", "node_real", "balance")

# the bias starts from a supply at zero ramped to the corner's in each of these times, and is read a while after
RAMPS_S = (1e-6, 1e-3)
RAMP_NAMES = ("fast", "slow")
STARTUP_READ_S = 5e-6
RAMP_STEPS = 500
# a start-up is missed when the current read then lies further than this from the operating point's
STARTUP_TOLERANCE = 0.02


class BenchError(Exception):
    pass


def testbench(title, header, netlist, vdd, sources, supply=None):
    return [
        f"* cmp bench: {title}",
        f".include {header}",
        f".include {netlist}",
        supply or f"vavdd avdd 0 dc {vdd:g}",
        "vavss avss 0 dc 0",
        *sources,
        f"xdut {' '.join(comparator.PORTS)} comparator",
        f"cq q 0 {LOAD}",
        f"cqb qb 0 {LOAD}",
    ]


def noise_deck(header, netlist, vdd):
    """.noise of the preamplifier with the latch in reset, which is the amplifying phase."""
    low = comparator.NOISE_LOW_HZ
    lines = testbench("preamplifier noise", header, netlist, vdd, [
        f"vip vip 0 dc {comparator.INPUT_CM_V:g} ac 0.5",
        f"vin vin 0 dc {comparator.INPUT_CM_V:g} ac -0.5",
        "vclk clk 0 dc 0",
    ])
    lines += [
        ".control", "set noaskquit", "set numdgt=10",
        f"ac lin 1 {low:g} {low:g}",
        "let gain_lf = mag(v(xdut.prep) - v(xdut.pren))",
        "print gain_lf",
        f"noise v(xdut.prep, xdut.pren) vip dec 40 {low:g} 100g",
        "setplot noise2",
        "print onoise_total",
        "quit", ".endc", ".end", "",
    ]
    return "\n".join(lines)


def latch_deck(header, netlist, vdd):
    """Admittance between the latch outputs at its balanced point with clk high, from a current between them."""
    lines = testbench("latch node", header, netlist, vdd, [
        f"vip vip 0 dc {comparator.INPUT_CM_V:g}",
        f"vin vin 0 dc {comparator.INPUT_CM_V:g}",
        f"vclk clk 0 dc {vdd:g}",
        "iinject xdut.outn xdut.outp dc 0 ac 1",
    ])
    lines += [
        ".control", "set noaskquit", "set numdgt=10",
        "op",
        "let balance = v(xdut.outp) - v(xdut.outn)",
        "print balance",
        f"ac lin 1 {ADMITTANCE_HZ:g} {ADMITTANCE_HZ:g}",
        "let admittance = 2 / (v(xdut.outp) - v(xdut.outn))",
        "let node_imag = imag(admittance)",
        "let node_real = real(admittance)",
        "print node_imag node_real",
        "quit", ".endc", ".end", "",
    ]
    return "\n".join(lines)


def transient_deck(header, netlist, vdd, cases):
    """One transient per case, each a differential input held through one comparison window."""
    stop = max(window for _, _, window in cases) + EDGE_S + SETTLED_S + 0.5e-9
    lines = testbench("decisions", header, netlist, vdd, [
        f"vip vip 0 dc {comparator.INPUT_CM_V:g}",
        f"vin vin 0 dc {comparator.INPUT_CM_V:g}",
        f"vclk clk 0 pulse(0 {vdd:g} {EDGE_S:g} {SLEW_S:g} {SLEW_S:g} {comparator.compare_time_s():g} 100n)",
    ])
    lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for name, differential, window in cases:
        lines += [
            f"alter vip dc = {comparator.INPUT_CM_V + differential / 2:.12g}",
            f"alter vin dc = {comparator.INPUT_CM_V - differential / 2:.12g}",
            f"alter @vclk[pulse] = [ 0 {vdd:g} {EDGE_S:g} {SLEW_S:g} {SLEW_S:g} {window:g} 100n ]",
            f"tran {STEP} {stop:g} 0 {MAX_STEP}",
            f"wrdata {name}.txt {' '.join(vector for _, vector in WAVE[1:])}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def offset_deck(header, netlist, vdd, steps=OFFSET_STEPS, window=None):
    """Bisection of the input at which q turns high, one comparison a step, inside one ngspice run.

    The bounds live in the const plot, because every transient makes a plot of its own.
    """
    window = window or OFFSET_WINDOW_S
    stop = EDGE_S + window + SETTLED_S + 4 * SLEW_S
    read = EDGE_S + window + SETTLED_S + 2 * SLEW_S
    cm = comparator.INPUT_CM_V
    lines = testbench("offset", header, netlist, vdd, [
        f"vip vip 0 dc {cm:g}",
        f"vin vin 0 dc {cm:g}",
        f"vclk clk 0 pulse(0 {vdd:g} {EDGE_S:g} {SLEW_S:g} {SLEW_S:g} {window:g} 100n)",
    ])

    def step(differential):
        return [
            f"let vp = {cm:g} + {differential} / 2",
            f"let vn = {cm:g} - {differential} / 2",
            "alter vip dc = $&vp",
            "alter vin dc = $&vn",
            f"tran {STEP} {stop:g} 0 {MAX_STEP}",
            f"meas tran level find v(q) at={read:g}",
        ]

    lines += [".control", "set noaskquit", "set numdgt=12", f"let lo = {-OFFSET_RANGE:g}", f"let hi = {OFFSET_RANGE:g}",
              "let high_end = 0", "let low_end = 0", "let mid = 0"]
    for bound, name in (("hi", "high_end"), ("lo", "low_end")):
        lines += [*step(bound), f"let const.{name} = level", "setplot const", "destroy tran1"]
    lines += [f"repeat {steps}", "let mid = (lo + hi) / 2", *step("mid"),
              f"if level > {vdd / 2:g}", "let const.hi = const.mid", "else", "let const.lo = const.mid", "end",
              "setplot const", "destroy tran1", "end",
              "print high_end low_end lo hi", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def offset(header, netlist, folder, vdd, steps=OFFSET_STEPS, window=None):
    """Input offset in volts, the differential input at which the decision turns."""
    try:
        found = spice.figures(spice.run(offset_deck(header, netlist, vdd, steps, window), folder, "offset"),
                              ("high_end", "low_end", "lo", "hi"), "offset")
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    if not (found["high_end"] > vdd / 2 and found["low_end"] < vdd / 2):
        raise BenchError(f"the decision does not turn between {-OFFSET_RANGE * 1e3:g} and {OFFSET_RANGE * 1e3:g} mV "
                         f"(q = {found['low_end']:.3g} V and {found['high_end']:.3g} V)")
    return (found["lo"] + found["hi"]) / 2


def bias_probes(netlist):
    """ngspice probes of the drain current of the diode at ibias, every nmos of the comparator with its gate and one
    end on ibias and its other end on avss."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{netlist}: cannot be read ({error.strerror})") from None
    probes, inside = [], False
    for _, words, _ in extracted.statements(lines, netlist, error=BenchError):
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == "comparator"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and len(words) > 5 and words[5] == comparator.NMOS:
            drain, gate, source = words[1:4]
            if gate == "ibias" and sorted((drain, source)) == ["avss", "ibias"]:
                probes.append(f"@n.xdut.{head}.n{comparator.NMOS}[ids]")
    if not probes:
        raise BenchError(f"{netlist}: the comparator has no diode on ibias")
    return probes


def bias_deck(header, netlist, vdd, probes):
    """The current at ibias at the operating point with clk low and the inputs at the common mode."""
    cm = comparator.INPUT_CM_V
    lines = testbench("bias", header, netlist, vdd, [f"vip vip 0 dc {cm:g}", f"vin vin 0 dc {cm:g}", "vclk clk 0 dc 0"])
    lines += [".control", "set noaskquit", "set numdgt=10", "op",
              f"let bias_a = {' + '.join(f'abs({probe})' for probe in probes)}", "print bias_a",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def startup_deck(header, netlist, vdd, probes):
    """The current at ibias after avdd and the inputs have ramped from zero in each of RAMPS_S, clk held low."""
    cm = comparator.INPUT_CM_V
    first = RAMPS_S[0]
    lines = testbench("bias start-up", header, netlist, vdd, [
        f"vip vip 0 pwl(0 0 {first:g} {cm:g})",
        f"vin vin 0 pwl(0 0 {first:g} {cm:g})",
        "vclk clk 0 dc 0",
    ], supply=f"vavdd avdd 0 pwl(0 0 {first:g} {vdd:g})")
    lines += [".control", "set noaskquit", "set numdgt=10", f"save {' '.join(probes)}"]
    for ramp, name in zip(RAMPS_S, RAMP_NAMES):
        stop = ramp + STARTUP_READ_S
        lines += [
            f"alter @vavdd[pwl] = [ 0 0 {ramp:g} {vdd:g} ]",
            f"alter @vip[pwl] = [ 0 0 {ramp:g} {cm:g} ]",
            f"alter @vin[pwl] = [ 0 0 {ramp:g} {cm:g} ]",
            f"tran {ramp / RAMP_STEPS:g} {stop:g}",
            f"let bias_t = {' + '.join(f'abs({probe})' for probe in probes)}",
            f"meas tran {name}_a find bias_t at={stop:g}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def startup_error(operating, reached):
    """Largest relative distance of the currents reached after the ramps from the operating point's."""
    if not (math.isfinite(operating) and operating > 0):
        raise BenchError(f"the bias carries {operating!r} A at its operating point")
    if not reached or not all(math.isfinite(value) for value in reached):
        raise BenchError(f"the bias reached {reached!r} A after its ramps")
    return max(abs(value / operating - 1) for value in reached)


def startup_missed(operating, reached, tolerance=STARTUP_TOLERANCE):
    """Ramps after which the current lies further than tolerance from the operating point's."""
    startup_error(operating, reached)
    return sum(abs(value / operating - 1) > tolerance for value in reached)


def bias(header, netlist, folder, vdd):
    """The current at ibias at the operating point and after each supply ramp from zero, in amperes."""
    probes = bias_probes(netlist)
    try:
        operating = spice.figures(spice.run(bias_deck(header, netlist, vdd, probes), folder, "bias"), ("bias_a",),
                                  "bias")["bias_a"]
        names = tuple(f"{name}_a" for name in RAMP_NAMES)
        ramps = spice.figures(spice.run(startup_deck(header, netlist, vdd, probes), folder, "startup"), names,
                              "startup")
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return operating, [ramps[name] for name in names]


def read_wave(path):
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: cannot read the waveform ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(WAVE) or len(data) < 100 or not np.isfinite(data).all():
        raise BenchError(f"{path}: waveform has {data.shape} values, expected {len(WAVE)} columns of at least 100 "
                         "finite rows")
    return {name: data[:, index] for index, (name, _) in enumerate(WAVE)}


def crossing(time, values, level, after=None):
    """First rising crossing of level, interpolated, or None; with after, the first that starts below level after it."""
    above = values >= level
    if after is not None:
        below = np.flatnonzero((time >= after) & ~above)
        if len(below) == 0:
            return None
        above[:below[0]] = False
    above = np.flatnonzero(above)
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return float(time[0])
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def decision(wave, vdd):
    """Time from the rising clk edge until either buffered latch output passes half the supply, and its sign."""
    edge = crossing(wave["time"], wave["clk"], vdd / 2)
    if edge is None:
        raise BenchError("clk never rises")
    rise_p = crossing(wave["time"], wave["dp"], vdd / 2, after=edge)
    rise_n = crossing(wave["time"], wave["dn"], vdd / 2, after=edge)
    times = [(value, sign) for value, sign in ((rise_p, 1), (rise_n, -1)) if value is not None and value > edge]
    if not times:
        return None, 0
    value, sign = min(times)
    return value - edge, sign


def settled(wave, vdd):
    """Time from the rising clk edge until either input of the SR latch (nb or pb) falls through half the supply,
    which is when the decision reaches the SR latch, and its sign."""
    edge = crossing(wave["time"], wave["clk"], vdd / 2)
    if edge is None:
        raise BenchError("clk never rises")
    falls = []
    for name, sign in (("nb", 1), ("pb", -1)):
        moment = crossing(wave["time"], vdd - wave[name], vdd / 2, after=edge)
        if moment is not None and moment > edge:
            falls.append((moment, sign))
    if not falls:
        return None, 0
    moment, sign = min(falls)
    return moment - edge, sign


def value_at(wave, name, moment):
    return float(np.interp(moment, wave["time"], wave[name]))


def preamp_output(wave, vdd):
    edge = crossing(wave["time"], wave["clk"], vdd / 2)
    return value_at(wave, "prep", edge - 5e-12) - value_at(wave, "pren", edge - 5e-12)


def final_q(wave, vdd, window):
    """q after the window has closed, as 1 or 0, or None when it sits between the rails."""
    moment = EDGE_S + window + SETTLED_S + 2 * SLEW_S
    if wave["time"][-1] < moment:
        raise BenchError(f"the waveform ends at {wave['time'][-1] * 1e9:g} ns, before q is read at {moment * 1e9:g} ns")
    level = value_at(wave, "q", moment)
    if level > 0.8 * vdd:
        return 1
    if level < 0.2 * vdd:
        return 0
    return None


def growth_tau(wave, low=2e-3, high=50e-3):
    """Time constant of the exponential growth of the latch's output difference, fitted from the last time it was
    below low to the first time it passed high; the clock's kick can open the difference for a moment before that."""
    difference = np.abs(wave["outp"] - wave["outn"])
    past = np.flatnonzero(difference >= high)
    if len(past) == 0:
        raise BenchError(f"the latch outputs never differ by {high * 1e3:g} mV")
    last = past[0]
    below = np.flatnonzero(difference[:last] < low)
    if len(below) == 0:
        raise BenchError(f"the latch outputs never differ by less than {low * 1e3:g} mV before they part")
    first = below[-1] + 1
    if last - first < 5:
        raise BenchError("too few points in the growth of the latch outputs to fit a time constant")
    slope, _ = np.polyfit(wave["time"][first:last + 1], np.log(difference[first:last + 1]), 1)
    if slope <= 0:
        raise BenchError("the latch outputs do not grow")
    return 1 / slope


def simulate(header, netlist, folder, vdd, temp):
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path}: no such file")
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder)
    kelvin = temp + 273.15

    try:
        noise = spice.figures(spice.run(noise_deck(header, netlist, vdd), folder, "noise"), NOISE_FIGURES, "noise")
        node = spice.figures(spice.run(latch_deck(header, netlist, vdd), folder, "latch"), LATCH_FIGURES, "latch")
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    if abs(node["balance"]) > 1e-3:
        raise BenchError(f"the latch did not settle at its balanced point (outp - outn = {node['balance']:g} V)")
    capacitance = node["node_imag"] / (2 * math.pi * ADMITTANCE_HZ)
    if capacitance <= 0:
        raise BenchError(f"latch node capacitance {capacitance:g} F is not positive")
    operating, ramped = bias(header, netlist, folder, vdd)

    # every input is taken about the comparator's own offset
    centre = offset(header, netlist, folder, vdd)

    # long window first: decision times and gain, then windows cut between the two decision times
    window = comparator.compare_time_s()
    cases = [("strong_p", centre + STRENGTH, window), ("strong_n", centre - STRENGTH, window),
             ("whisper_p", centre + WHISPER, window), ("whisper_n", centre - WHISPER, window)]
    waves = run_cases(header, netlist, folder, vdd, cases, "long")
    times, reached = {}, {}
    for name, differential, _ in cases:
        elapsed, sign = decision(waves[name], vdd)
        arrival, direction = settled(waves[name], vdd)
        if elapsed is None or sign != np.sign(differential - centre) or direction != sign:
            raise BenchError(f"{name}: {(differential - centre) * 1e6:+g} uV from the offset gave no correct decision "
                             f"in {window * 1e9:g} ns")
        times[name] = elapsed
        reached[name] = arrival
    gain = (preamp_output(waves["strong_p"], vdd) - preamp_output(waves["strong_n"], vdd)) / (2 * STRENGTH)

    # the window is cut halfway between the latch's decisions at the two strengths: the whisper has not resolved by
    # the falling edge and must end low, while the strong decision has, and may still reach q or be lost as the
    # latch resets, but q must never be left between the rails
    strong = max(times["strong_p"], times["strong_n"])
    weak = min(times["whisper_p"], times["whisper_n"])
    if weak - strong < 30e-12:
        raise BenchError(f"decisions at {WHISPER * 1e6:g} uV come only {(weak - strong) * 1e12:.1f} ps after those at "
                         f"{STRENGTH * 1e3:g} mV, too close to cut a window between them")
    cut = (strong + weak) / 2
    short = [(f"cut_{name}", differential, cut) for name, differential, _ in cases]
    cut_waves = run_cases(header, netlist, folder, vdd, short, "cut")
    ends = {name: final_q(cut_waves[f"cut_{name}"], vdd, cut) for name, _, _ in cases}
    allowed = {"strong_p": (0, 1), "strong_n": (0,), "whisper_p": (0,), "whisper_n": (0,)}
    wrong = sum(ends[name] not in allowed[name] for name in allowed)
    held = final_q(waves["strong_p"], vdd, window) == 1 and final_q(waves["strong_n"], vdd, window) == 0

    tau = growth_tau(waves["whisper_p"])
    # ngspice integrates the spectrum and prints its square root, in volts rms
    preamp = noise["onoise_total"] / noise["gain_lf"]
    latch = math.sqrt(2 * BOLTZMANN * kelvin / capacitance) / gain
    vini, margin = comparator.eq15(tau, vdd)
    return {
        "bias_ua": operating * 1e6,
        **{f"startup_{name}_ua": value * 1e6 for name, value in zip(RAMP_NAMES, ramped)},
        "startup_error_pct": startup_error(operating, ramped) * 100,
        "startup_missed": startup_missed(operating, ramped),
        "noise_mv": math.hypot(preamp, latch) * 1e3,
        "offset_mv": centre * 1e3,
        "preamp_noise_mv": preamp * 1e3,
        "latch_noise_mv": latch * 1e3,
        "gain_lf": noise["gain_lf"],
        "gain_latching": gain,
        "latch_node_ff": capacitance * 1e15,
        "tau_regen_ps": tau * 1e12,
        "tau_regen_ac_ps": capacitance / -node["node_real"] * 1e12 if node["node_real"] < 0 else math.inf,
        "eq15_margin_decades": margin,
        "decision_ps": strong * 1e12,
        "decision_whisper_ps": weak * 1e12,
        "cut_window_ps": cut * 1e12,
        "late_decision_kept": float(ends["strong_p"] == 1),
        "settle_ps": max(reached.values()) * 1e12,
        "unresolved_wrong": wrong + (0 if held else 1),
    }


def run_cases(header, netlist, folder, vdd, cases, name):
    try:
        spice.run(transient_deck(header, netlist, vdd, cases), folder, name)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return {case: read_wave(Path(folder) / f"{case}.txt") for case, _, _ in cases}


def compare(simulated, predicted):
    """Adds the prediction of the corner and its error to the simulated figures."""
    figures = dict(simulated)
    figures["noise_pred_mv"] = predicted["noise_mv"]
    figures["noise_pred_err_pct"] = abs(simulated["noise_mv"] - predicted["noise_mv"]) / predicted["noise_mv"] * 100
    figures["tau_regen_pred_ps"] = predicted["tau_regen_ps"]
    figures["bias_pred_ua"] = predicted["bias_ua"]
    figures["bias_pred_err_pct"] = abs(simulated["bias_ua"] - predicted["bias_ua"]) / predicted["bias_ua"] * 100
    return figures


def mismatch_sample(header):
    """True when the header loads the kit's mismatch sections, which sign-off does for a Monte Carlo sample."""
    try:
        return "_mismatch" in Path(header).read_text()
    except OSError as error:
        raise BenchError(f"{header}: cannot be read ({error.strerror})") from None


def main(environ=os.environ):
    design = environ.get("WETCAP_COMPARATOR", "build/comparator/design.json")
    tables = environ.get("WETCAP_TABLES", "build/tables")

    def measure(found):
        header, netlist, folder = found["SIGNOFF_HEADER"], found["SIGNOFF_NETLIST"], found["SIGNOFF_DIR"]
        vdd = found["SIGNOFF_VDD"]
        for path in (header, netlist):
            if not Path(path).is_file():
                raise BenchError(f"{path}: no such file")

        # a mismatch sample only needs the offset
        if mismatch_sample(header):
            return {"offset_mv": offset(Path(header).resolve(), Path(netlist).resolve(), folder, vdd, SAMPLE_STEPS) * 1e3}
        sizes, _ = comparator.read(design)
        predicted = comparator.extracted_prediction(sizes, netlist, found["SIGNOFF_CORNER"], tables)
        values = compare(simulate(header, netlist, folder, vdd, found["SIGNOFF_TEMP"]), predicted)
        values["load_wiring_ff"] = predicted["load_wiring_ff"]
        values["node_wiring_ff"] = predicted["node_wiring_ff"]
        return values

    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    return spice.command("cmp", environ, measure, (BenchError, comparator.ComparatorError), names)


if __name__ == "__main__":
    sys.exit(main())
