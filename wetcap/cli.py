import argparse
import sys

from . import build, extracted, kit, nodal, spec


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wetcap", description="Sizes, draws and netlists the split-capacitor SAR ADC.")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="write every netlist and layout of a converter")
    make.add_argument("spec", help="converter specification, e.g. specs/sar10.toml")
    make.add_argument("--out", default="build", help="output folder (default build)")
    parasitic = commands.add_parser("parasitic", help="wiring capacitance of a net to ground in an extracted netlist")
    parasitic.add_argument("netlist", help="extracted netlist, e.g. build/extracted/cdac.spice")
    parasitic.add_argument("net", nargs="+", help="net names, e.g. lowtop_p")
    weights = commands.add_parser("weights", help="branch weights, bridge and DNL of the split array in an extracted netlist")
    weights.add_argument("netlist", help="extracted netlist, e.g. build/extracted/cdac.spice")
    weights.add_argument("--side", choices=nodal.SIDES, help="print the tables of one side only (default both)")
    arguments = parser.parse_args(argv)

    if arguments.command == "weights":
        try:
            _weights(arguments.netlist, arguments.side)
        except (extracted.NetlistError, nodal.NodalError, kit.KitError) as error:
            print(f"wetcap: {error}", file=sys.stderr)
            return 2
        return 0

    if arguments.command == "parasitic":
        try:
            for net in arguments.net:
                print(f"{net} = {extracted.to_ground(arguments.netlist, net) * 1e15:.2f} fF")
        except extracted.NetlistError as error:
            print(f"wetcap: {error}", file=sys.stderr)
            return 2
        return 0


    try:
        converter = spec.load(arguments.spec)
        print(f"{'spec':<16} {converter.name} from {arguments.spec}")
        build.run(converter, arguments.out)
    except (spec.SpecError, kit.KitError) as error:
        print(f"wetcap: {error}", file=sys.stderr)
        return 2
    return 0


def _weights(path, only):
    halves = nodal.sides(path)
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
    drawn = nodal.linearity(nodal.differential_weights(halves))
    binary = nodal.linearity(nodal.differential_weights(halves, exact))
    print("differential")
    print("bridge drawn " + ", ".join(f"{half.bridge * 1e15:.4f} fF on {half.side}" for half in halves))
    print(f"bridge exact {exact * 1e15:.4f} fF on both")
    for name, result in (("drawn bridge", drawn), ("exact bridge", binary)):
        (dnl_code, dnl), (inl_code, inl) = result.worst_dnl, result.worst_inl
        print(f"{name}: largest |DNL| {dnl:+.3f} LSB at code {dnl_code}, largest |INL| {inl:+.3f} LSB at code {inl_code}")


if __name__ == "__main__":
    sys.exit(main())
