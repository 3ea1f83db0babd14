import argparse
import sys
import time
from pathlib import Path

from . import decks, spice

CELLS = ("sampler", "cdac", "dacsw", "comparator")
PHASE_NS = 12.0
SAMPLE_NS = 60.0
DECISIONS = 10
STEPS_PS = (10, 20, 50, 100, 200, 500, None)
VDIFF_V = 0.3137


def deck(step_ps=None, vdiff=VDIFF_V, lowtop=(0.6, 0.6)):
    """One conversion with the sequence of the SAR register played by XSPICE flip-flops in the bench.

    With no step_ps the maximum step is left to ngspice, which takes the print step of 1 ns.
    """
    lines = [
        "conversion bench: one ten-decision conversion at transistor level, the SAR sequence from the bench",
        f".param vdiff={vdiff:g}",
        "vavdd avdd 0 {vdd}",
        "vvcm vcm 0 0.6",
        "vip vip 0 {0.6+vdiff/2}",
        "vin vin 0 {0.6-vdiff/2}",
        f"vtrk trk 0 pwl(0 0 2n 0 2.1n {{vdd}} {SAMPLE_NS:g}n {{vdd}} {SAMPLE_NS + 0.1:g}n 0)",
        f"vconv conv 0 pwl(0 0 {SAMPLE_NS:g}n 0 {SAMPLE_NS + 0.1:g}n {{vdd}})",
        f"vclk clk 0 pulse(0 {{vdd}} {SAMPLE_NS + 2:g}n 0.1n 0.1n {PHASE_NS / 2:g}n {PHASE_NS:g}n {DECISIONS})",
        "xsampler vip vin top_p top_n lowtop_p lowtop_n vcm trk avdd 0 sampler",
        "xcdac top_p top_n " + " ".join(f"bot_p{k}" for k in range(9)) + " " + " ".join(f"bot_n{k}" for k in range(9))
        + " lowtop_p lowtop_n 0 cdac",
        "xdacsw conv " + " ".join(f"hi{k}" for k in range(9)) + " " + " ".join(f"lo{k}" for k in range(9)) + " vcm "
        + " ".join(f"bot_p{k}" for k in range(9)) + " " + " ".join(f"bot_n{k}" for k in range(9)) + " avdd 0 dacsw",
        "xcomparator top_p top_n clk q qb avdd 0 comparator",
        "* the bench's register: decision k is taken in the middle of phase k, and decisions 0 to 8 move",
        "* branches 8 to 0; q high (top_p above top_n) takes the p side of the branch to avss",
        "aq [q] [qd] sense",
    ]
    # the branch is enabled by a second strobe after the flip-flop has taken q, so no branch moves the wrong
    # way while the flip-flop still shows its previous state
    for k in range(DECISIONS):
        at = SAMPLE_NS + 2 + PHASE_NS * k + PHASE_NS / 2 - 0.5
        lines.append(f"vs{k} s{k} 0 pwl(0 0 {at:g}n 0 {at + 0.1:g}n 1.2)")
        lines.append(f"ve{k} e{k} 0 pwl(0 0 {at + 0.2:g}n 0 {at + 0.3:g}n 1.2)")
    strobes = [f"s{k}" for k in range(DECISIONS)] + [f"e{k}" for k in range(DECISIONS)]
    digital = [f"sd{k}" for k in range(DECISIONS)] + [f"ed{k}" for k in range(DECISIONS)]
    lines.append(f"as [{' '.join(strobes)}] [{' '.join(digital)}] sense")
    for k in range(DECISIONS):
        lines.append(f"ad{k} qd sd{k} null null d{k} db{k} flop")
    for k in range(DECISIONS - 1):
        branch = 8 - k
        lines += [f"alo{branch} [d{k} ed{k}] lod{branch} both", f"ahi{branch} [db{k} ed{k}] hid{branch} both"]
    drives = " ".join(f"hid{b}" for b in range(9)) + " " + " ".join(f"lod{b}" for b in range(9))
    pins = " ".join(f"hi{b}" for b in range(9)) + " " + " ".join(f"lo{b}" for b in range(9))
    lines += [
        f"adrive [{drives}] [{pins}] drive",
        f"aread [{' '.join(f'd{k}' for k in range(DECISIONS))}] [{' '.join(f'bit{k}' for k in range(DECISIONS))}] drive",
        ".model sense adc_bridge(in_low=0.5 in_high=0.7)",
        ".model flop d_dff(ic=0 clk_delay=20p set_delay=20p reset_delay=20p)",
        ".model both d_and(rise_delay=20p fall_delay=20p)",
        ".model drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        f".ic v(top_p)=0.6 v(top_n)=0.6 v(lowtop_p)={lowtop[0]:g} v(lowtop_n)={lowtop[1]:g}",
        ".control",
        "set noaskquit",
    ]
    end = SAMPLE_NS + 2 + PHASE_NS * DECISIONS
    lines.append(f"tran 1n {end:g}n" if step_ps is None else f"tran 0.01n {end:g}n 0 {step_ps:g}p")
    lines.append("let diff = v(top_p) - v(top_n)")
    for k in range(DECISIONS):
        lines.append(f"meas tran decision{k} find v(bit{k}) at={end - 1:g}n")
        lines.append(f"meas tran residue{k} find diff at={SAMPLE_NS + 2 + PHASE_NS * k - 0.05:g}n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def convert(corner, folder, step_ps=None, vdiff=VDIFF_V, lowtop=(0.6, 0.6), root="."):
    """Decisions of one conversion and the wall time of its ngspice run."""
    entry = decks.corner(corner, Path(root) / "signoff" / "sar10.limits.toml")
    bench = Path(folder) / "conversion.sp"
    bench.parent.mkdir(parents=True, exist_ok=True)
    bench.write_text(deck(step_ps, vdiff, lowtop))
    text, netlists = decks.assemble(bench, entry, CELLS, root, schematic=("dacsw",))
    (Path(folder) / "cells.spice").write_text(netlists)
    start = time.monotonic()
    output = spice.run(text, folder, "run", timeout=3600)
    seconds = time.monotonic() - start
    found = decks.printed(output)
    missing = [k for k in range(DECISIONS) if f"decision{k}" not in found]
    if missing:
        raise spice.SpiceError(f"{folder}: no decision {missing[0]} in the output")
    missing = [k for k in range(DECISIONS) if f"residue{k}" not in found]
    if missing:
        raise spice.SpiceError(f"{folder}: no residue {missing[0]} in the output")
    bits = [1 if found[f"decision{k}"] > 0.6 else 0 for k in range(DECISIONS)]
    return bits, [found[f"residue{k}"] for k in range(DECISIONS)], seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wetcap.timing", description="Times one transistor-level conversion.")
    parser.add_argument("corner")
    parser.add_argument("--out", default="build/timing")
    parser.add_argument("--steps", default=",".join("auto" if step is None else str(step) for step in STEPS_PS),
                        help="maximum steps in ps, auto for ngspice's own (default %(default)s)")
    parser.add_argument("--lowtop", default="0.6,0.6", help="starting voltages of the low-side top plates")
    arguments = parser.parse_args(argv)
    lowtop = tuple(float(value) for value in arguments.lowtop.split(","))
    try:
        for name in CELLS:
            path, reason = decks.chosen(name, schematic=name == "dacsw")
            print(f"netlist {name}: {path} ({reason})")
    except decks.DeckError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    reference = None
    for text in arguments.steps.split(","):
        step = None if text == "auto" else float(text)
        folder = Path(arguments.out) / f"{arguments.corner}_{text}_{arguments.lowtop.replace(',', '_')}"
        try:
            bits, residues, seconds = convert(arguments.corner, folder, step, lowtop=lowtop)
        except spice.SpiceError as error:
            print(f"timing: {error}", file=sys.stderr)
            return 1
        reference = reference or (bits, residues)
        code = int("".join(map(str, bits)), 2)
        same = "same" if bits == reference[0] else "differs"
        # the residue at each comparison against the first run, in mV
        moved = max(abs(a - b) for a, b in zip(residues, reference[1])) * 1e3
        print(f"{arguments.corner} step {text:>4} ps  {seconds:7.1f} s  code {code:4d}  "
              f"{''.join(map(str, bits))}  {same}  residues within {moved:.3f} mV", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
