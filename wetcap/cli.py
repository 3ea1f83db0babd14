import argparse
import sys

from . import build, extracted, kit, spec


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wetcap", description="Sizes, draws and netlists the split-capacitor SAR ADC.")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="write every netlist and layout of a converter")
    make.add_argument("spec", help="converter specification, e.g. specs/sar10.toml")
    make.add_argument("--out", default="build", help="output folder (default build)")
    parasitic = commands.add_parser("parasitic", help="wiring capacitance of a net to ground in an extracted netlist")
    parasitic.add_argument("netlist", help="extracted netlist, e.g. build/extracted/cdac.spice")
    parasitic.add_argument("net", nargs="+", help="net names, e.g. lowtop_p")
    arguments = parser.parse_args(argv)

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


if __name__ == "__main__":
    sys.exit(main())
