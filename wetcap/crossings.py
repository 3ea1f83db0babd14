import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decks, post, selfclk, spice

# the self-clock's transistors at a corner of the table with the passives at the other extreme, since the bias
# current follows the resistor and the period the timing capacitor
CROSSINGS = (
    ("ss_cold_bcs", "ss_cold", "bcs"),
    ("ss_hot_bcs", "ss_hot", "bcs"),
    ("ff_cold_wcs", "ff_cold", "wcs"),
    ("ff_hot_wcs", "ff_hot", "wcs"),
)
BENCH = "benches/osc.sp"
COLUMNS = ("f_corner_mhz", "f_pred_mhz", "fpred_err_pct", "fchange_pct", "fchange_ripple_pct", "bias_ua",
           "startup_err_pct")


def entry(name, base, passives, root="."):
    """A corner of the table with its resistor and capacitor corners replaced."""
    found = dict(decks.corner(base, Path(root) / "signoff" / "sar10.limits.toml"))
    found.update(name=name, res=passives, cap=passives)
    return found


def run(name, base, passives, folder, root="."):
    crossing = entry(name, base, passives, root)

    # the clock is sized on its drawn cell, whose wiring sets the period as much as the devices do
    drawn, reason = decks.chosen("selfclk", root)
    if reason != "extraction":
        raise decks.DeckError(f"selfclk: {drawn} is the {reason}; the crossings run on the extracted cell "
                              f"(signoff extract signoff/sar10.toml selfclk)")
    deck, netlists = decks.assemble(Path(root) / BENCH, crossing, ["selfclk"], root)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlists)
    (folder / "run.log").write_text(spice.run(deck, folder, "run", timeout=1800))
    printed = post.osc_printed(folder)

    # the model takes the transistor tables of the base corner, whose name the tables carry, and the passives of
    # the crossing
    sizes, _ = selfclk.read(Path(root) / "build" / "selfclk" / "design.json")
    model = selfclk.Corner({**crossing, "name": base}, Path(root) / "build" / "tables", drawn=True)
    try:
        predicted = selfclk.predict(sizes, model, printed["supply_corner"], wiring=selfclk.layout_wiring(drawn))
        frequency, missing = predicted["frequency_mhz"], None
    except selfclk.SelfclkError as error:
        frequency, missing = None, str(error)
    figures = post.osc_figures(printed, frequency, post.bias_resistor_ohm(sizes, crossing))
    return {"f_corner_mhz": printed["f_corner_mhz"], **figures}, missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wetcap.crossings",
                                     description="The osc bench at the crossings of transistors and passives.")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once, one thread each")
    arguments = parser.parse_args(argv)

    def one(crossing):
        name, base, passives = crossing
        return (name, *run(name, base, passives, Path(arguments.out) / name))

    try:
        with ThreadPoolExecutor(arguments.workers) as pool:
            results = list(pool.map(one, CROSSINGS))
    except (decks.DeckError, post.PostError, selfclk.SelfclkError, spice.SpiceError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"{'crossing':<12} " + " ".join(f"{column:>18}" for column in COLUMNS))
    for name, figures, _ in results:
        print(f"{name:<12} " + " ".join(f"{figures[column]:18.4g}" if column in figures else f"{'none':>18}"
                                        for column in COLUMNS))

    # the simulated figures stand, but a crossing without its prediction leaves the study incomplete
    unpredicted = [(name, missing) for name, _, missing in results if missing]
    for name, missing in unpredicted:
        print(f"crossings: {name} has no prediction: {missing}", file=sys.stderr)
    return 1 if unpredicted else 0


if __name__ == "__main__":
    sys.exit(main())
