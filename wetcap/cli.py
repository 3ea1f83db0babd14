import argparse
import sys
from pathlib import Path

import numpy as np

from . import bridge, build, comparator, decks, dnl, extracted, kit, mismatch, nodal, paper, sampler, sarlogic, selfclk, spec, tables, top


ERRORS = (spec.SpecError, kit.KitError, extracted.NetlistError, nodal.NodalError, mismatch.MismatchError,
          bridge.BridgeError, dnl.BenchError, tables.TablesError, comparator.ComparatorError, build.BuildError,
          sampler.SamplerError, sarlogic.SarlogicError, selfclk.SelfclkError, top.TopError, decks.DeckError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wetcap", description="Sizes, draws and netlists the split-capacitor SAR ADC.")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="write every netlist and layout of a converter")
    make.add_argument("spec", help="converter specification, e.g. specs/sar10.toml")
    make.add_argument("--out", default="build", help="output folder (default build)")
    make.add_argument("--workers", type=int, default=2, help="ngspice runs at once for the gm/ID tables (default 2)")
    make.add_argument("--only", help="the named steps alone, separated by commas (e.g. 'netlist cdac,layout cdac')")
    drawn = commands.add_parser("array", help="netlist, layout and extraction of one array specification alone, into "
                                              "OUT/netlist/CELL.spice, OUT/gds/CELL.gds and OUT/extracted/CELL.spice")
    drawn.add_argument("spec", help="array specification, e.g. specs/cdac_100ff.toml")
    drawn.add_argument("--out", default="build", help="output folder (default build)")
    drawn.add_argument("--no-extract", action="store_true", help="netlist and layout only")
    sweep = commands.add_parser("tables", help="sweep the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at every corner")
    sweep.add_argument("--out", default="build/tables", help="table folder (default build/tables)")
    sweep.add_argument("--workers", type=int, default=2, help="ngspice runs at once, one thread each (default 2)")
    sizing = commands.add_parser("comparator", help="size the comparator from the gm/ID tables and print its prediction")
    sizing.add_argument("--tables", default="build/tables", help="table folder (default build/tables)")
    parasitic = commands.add_parser("parasitic", help="wiring capacitance of a net to ground in an extracted netlist")
    parasitic.add_argument("netlist", help="extracted netlist, e.g. build/extracted/cdac.spice")
    parasitic.add_argument("net", nargs="+", help="net names, e.g. lowtop_p")
    weights = commands.add_parser("weights", help="branch weights, bridge and DNL of the split array in an extracted netlist")
    weights.add_argument("netlist", help="extracted netlist, e.g. build/extracted/cdac.spice")
    weights.add_argument("--side", choices=nodal.SIDES, help="print the tables of one side only (default both)")
    weights.add_argument("--spec", help="specification whose bit split the netlist must have (default: the split read from the netlist)")
    unit = commands.add_parser("unit", help="unit capacitor from a Monte Carlo of the kit's cap_cmim mismatch")
    unit.add_argument("spec", help="converter specification, e.g. specs/sar10.toml")
    correction = commands.add_parser("bridge", help="set the bridge from at most three extractions at tt of the array "
                                                    "with the sampler on its low-side top plates")
    correction.add_argument("spec", help="converter specification, e.g. specs/sar10.toml")
    correction.add_argument("--write", action="store_true", help="write the result into the specification and build it")
    carries = commands.add_parser("carries", help="DNL at every xxxxx1111 code of an extracted array loaded by the sampler "
                                                  "and the comparator as the converter loads it, in ngspice at tt")
    carries.add_argument("netlists", nargs="+", help="netlists that define cdac, sampler and comparator, e.g. "
                                                     "build/extracted/cdac.spice build/extracted/sampler.spice "
                                                     "build/extracted/comparator.spice")
    carries.add_argument("--out", default="build/carries", help="run folder (default build/carries)")
    arguments = parser.parse_args(argv)

    handlers = {
        "build": lambda: _build(arguments.spec, arguments.out, arguments.workers, arguments.only),
        "array": lambda: _array(arguments.spec, arguments.out, not arguments.no_extract),
        "tables": lambda: _tables(arguments.out, arguments.workers),
        "comparator": lambda: _comparator(arguments.tables),
        "parasitic": lambda: _parasitic(arguments.netlist, arguments.net),
        "weights": lambda: _weights(arguments.netlist, arguments.side, arguments.spec),
        "unit": lambda: _unit(spec.load(arguments.spec)),
        "bridge": lambda: _bridge(arguments.spec, arguments.write),
        "carries": lambda: _carries(arguments.netlists, arguments.out),
    }
    try:
        return handlers[arguments.command]() or 0
    except ERRORS as error:
        print(f"wetcap: {error}", file=sys.stderr)
        return 2


def _build(path, out, workers, only=None):
    converter = spec.load(path)
    print(f"{'spec':<16} {converter.name} from {path}")
    build.run(converter, out, workers=workers, only=only.split(",") if only else None)


def _array(path, out, extract=True):
    converter = spec.load(path)
    print(f"{'spec':<16} {converter.cell} from {path}")
    chosen = build.array_steps(converter)
    build.run(converter, out, only=chosen if extract else chosen[:2])


def _tables(out, workers):
    for drawn in (False, True):
        for path in tables.sweep(workers=workers, out=out, drawn=drawn):
            print(path)


PREDICTION = (("bias_ua", "bias uA", "{:.2f}"), ("tail_ua", "tail uA", "{:.1f}"), ("gm_us", "gm uS", "{:.0f}"), ("gain", "gain", "{:.2f}"),
              ("out_cm_v", "out V", "{:.3f}"), ("load_ff", "load fF", "{:.1f}"), ("tau_preamp_ns", "tau ns", "{:.3f}"),
              ("preamp_noise_mv", "pre mV", "{:.3f}"), ("latch_node_ff", "node fF", "{:.1f}"),
              ("latch_noise_mv", "latch mV", "{:.3f}"), ("noise_mv", "noise mV", "{:.3f}"),
              ("tau_regen_ps", "regen ps", "{:.1f}"), ("eq15_margin_decades", "Eq15 dec", "{:.1f}"))


def _comparator(folder):
    sizes, predictions = comparator.design(folder)
    for name, value in vars(sizes).items():
        print(f"{name:<16} {value}")
    print(f"{'corner':<8}" + "".join(f"{title:>10}" for _, title, _ in PREDICTION))
    for corner, values in predictions.items():
        print(f"{corner:<8}" + "".join(f"{form.format(values[key]):>10}" for key, _, form in PREDICTION))


def _parasitic(path, nets):
    for net in nets:
        print(f"{net} = {extracted.to_ground(path, net) * 1e15:.2f} fF")


def _bridge(path, write):
    converter = spec.load(path)
    print(f"{'extraction':>10} {'parasitic fF':>12} {'drawn fF':>9} {'sampler fF':>10} {'exact fF':>9}")
    chosen, steps, settled = bridge.correct(converter, bridge.extract_exact)
    for number, step in enumerate(steps, 1):
        print(f"{number:>10} {step.parasitic_ff:>12.2f} {step.drawn_ff:>9.4f} {step.sampler_ff:>10.3f} {step.exact_ff:>9.4f}")
    grid = bridge.grid_step_ff(chosen)
    if settled:
        print(f"settled: the next bridge moves less than one grid step ({grid:.4f} fF)")
    else:
        print(f"not settled after {len(steps)} extractions; the last value has not been extracted")
    print(f"bridge_parasitic_ff = {chosen.bridge_parasitic_ff:.2f}")
    if write:
        bridge.write(path, chosen.bridge_parasitic_ff)
        build.run(spec.load(path), "build", echo=lambda line: None)
        print(f"written to {path} and built")


def _carries(paths, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    texts = []
    for path in paths:
        try:
            texts.append(Path(path).read_text())
        except OSError as error:
            raise dnl.BenchError(f"{path}: cannot be read ({error.strerror})") from None
    cells = out / "cells.spice"
    cells.write_text("\n".join(texts))
    entry = decks.corner("tt")
    header = out / "header.spice"
    header.write_text(decks.header(entry))
    split = dnl.netlist_split(dnl.array_of(cells, out))
    pattern = dnl.carry_pattern(split)
    found = dnl.carries(cells, out, header, entry["vdd"], split)
    past = {code: value for code, value in found.items() if abs(value) > dnl.CARRY_LIMIT_LSB}
    code, value = max(found.items(), key=lambda item: abs(item[1]))
    print(f"largest |DNL| at an {pattern} code: {value:+.4f} LSB at code {code}")
    if not past:
        print(f"no {pattern} code past {dnl.CARRY_LIMIT_LSB} LSB")
        return 0
    if len(past) == len(found):
        print(f"|DNL| past {dnl.CARRY_LIMIT_LSB} LSB at every one of the {len(found)} {pattern} codes")
    else:
        print(f"|DNL| past {dnl.CARRY_LIMIT_LSB} LSB at {len(past)} of the {len(found)} {pattern} codes: "
              + ", ".join(str(code) for code in sorted(past)))
    return 1


def _weights(path, only, spec_path=None):
    given = None if spec_path is None else paper.Split.of(spec.load(spec_path))
    halves = nodal.sides(path, split=given)
    split = nodal.split_of(halves)
    source = "the netlist" if given is None else f"the netlist and {spec_path}"
    print(f"split {split} (low + high bits), read from {source}")
    print()
    for half in halves:
        if only and half.side != only:
            continue
        print(f"side {half.side}")
        print(f"{'branch':>6} {'units':>5}  {'top net':<9} {'fF/unit':>8}  {'other top fF':>12}")
        for row in half.per_unit():
            print(f"{row.branch:>6} {row.units:>5}  {row.top:<9} {row.per_unit * 1e15:>8.4f}  {row.other_top * 1e15:>12.4f}")

        print("bus coupling above 0.1 fF")
        for coupling in half.bus_coupling():
            if coupling.farads > 0.1e-15:
                print(f"  {coupling.first}-{coupling.second:<8} {coupling.farads * 1e15:>8.3f} fF {coupling.ratio * 100:>7.2f} %")

        print(f"{'bottom plate fF':<15} {'device':>9} {'ground':>8} {'bottoms':>8} {'tops':>8} {'other':>8} {'total':>9}")
        for plate in half.bottom_plates():
            columns = (plate.device, plate.ground, plate.bottoms, plate.tops, plate.other)
            print(f"{half.bottoms[plate.branch]:<15} {columns[0] * 1e15:>9.3f}"
                  + "".join(f" {value * 1e15:>8.3f}" for value in columns[1:]) + f" {plate.total * 1e15:>9.3f}")
        print()

    exact = nodal.exact_bridge(halves)
    drawn = nodal.linearity(nodal.differential_weights(halves), split.branches)
    binary = nodal.linearity(nodal.differential_weights(halves, exact), split.branches)
    print("differential")
    print("bridge drawn " + ", ".join(f"{half.bridge * 1e15:.4f} fF on {half.side}" for half in halves))
    print(f"bridge exact {exact * 1e15:.4f} fF on both")
    for name, result in (("drawn bridge", drawn), ("exact bridge", binary)):
        (dnl_code, dnl), (inl_code, inl) = result.worst_dnl, result.worst_inl
        print(f"{name}: largest |DNL| {dnl:+.3f} LSB at code {dnl_code}, largest |INL| {inl:+.3f} LSB at code {inl_code}")


def _unit(converter):
    if paper.Split.of(converter) != mismatch.SPLIT:
        raise mismatch.MismatchError(f"{converter.path}: the unit study is drawn for the {mismatch.SPLIT} split, "
                                     f"the specification is {paper.Split.of(converter)}")
    runs = {}

    def run(unit_ff):
        if unit_ff not in runs:
            runs[unit_ff] = mismatch.monte_carlo(unit_ff, converter.grid_um, kit=converter.kit)
        return runs[unit_ff]

    choice = mismatch.choose(lambda unit_ff: run(unit_ff).worst_dnl)
    seeds = mismatch.SEEDS
    print(f"seeds {seeds[0]} to {seeds[-1]}, top-plate wiring {mismatch.LOW_PARASITIC_FF} fF low side "
          f"and {mismatch.HIGH_PARASITIC_FF} fF high side, exact bridge")
    print(f"{'Cu fF':>6} {'side um':>8} {'drawn fF':>9} {'sigma %':>8}   {'|DNL| median':>12} {'90th':>6} {'worst':>6}   {'worst |INL|':>11}")
    for unit_ff in sorted({*mismatch.TABLE_FF, choice.unit_ff}):
        result = run(unit_ff)
        largest = result.largest_dnl
        print(f"{unit_ff:>6} {result.drawn.side_um:>8.3f} {result.drawn.unit_ff:>9.3f} {result.drawn.sigma * 100:>8.4f}   "
              f"{np.median(largest):>12.3f} {np.percentile(largest, 90):>6.3f} {result.worst_dnl:>6.3f}   {result.worst_inl:>11.3f}")

    chosen = run(choice.unit_ff)
    worst = max(chosen.samples, key=lambda sample: abs(sample.dnl))
    print(f"chosen Cu = {choice.unit_ff} fF, smallest from {mismatch.GRID_FF[0]} to {mismatch.GRID_FF[-1]} fF in 1 fF steps "
          f"with a worst |DNL| of at most {mismatch.TARGET_LSB} LSB: {choice.worst_lsb:.4f} LSB (seed {worst.seed}, code {worst.dnl_code})")
    if choice.below_ff is not None:
        print(f"next grid point down, {choice.below_ff} fF: {choice.below_lsb:.4f} LSB")
    print(f"kT/C of 32 drawn units at 125 C, differential: {mismatch.sampling_noise_v(chosen.drawn.unit_ff) * 1e3:.4f} mV rms "
          f"({mismatch.sampling_noise_v(60) * 1e3:.4f} mV at 60 fF)")
    print(f"Eq. (8) at the drawn {chosen.drawn.unit_ff:.3f} fF with {mismatch.LOW_PARASITIC_FF} fF on the low side: "
          f"{paper.split_dnl(chosen.drawn.unit_ff, mismatch.LOW_PARASITIC_FF):.4f} LSB without the bridge correction")


if __name__ == "__main__":
    sys.exit(main())
