import re
from pathlib import Path

from . import spice, tables
from .kit import KitError, model_dir

CELLS = {
    "sampler": ("build/extracted/sampler.spice", "build/netlist/sampler.spice"),
    "cdac": ("build/extracted/cdac.spice", "build/netlist/cdac.spice"),
    "comparator": ("build/extracted/comparator.spice", "build/netlist/comparator.spice"),
    "dacsw": ("build/extracted/dacsw.spice", "build/netlist/dacsw.spice"),
}


class DeckError(Exception):
    pass


def corner(name, limits="signoff/sar10.limits.toml"):
    for entry in tables.read_corners(limits):
        if entry["name"] == name:
            return entry
    raise DeckError(f"no corner named {name!r} in {limits}")


def header(entry, kit="ihp-sg13g2"):
    """Models, temperature and supply of a corner, as sign-off puts them above a bench."""
    try:
        models = model_dir(kit)
    except KitError as error:
        raise DeckError(str(error)) from None
    return "\n".join([
        f"* {entry['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{entry['process']}",
        f".lib {models}/cornerRES.lib res_{entry['res']}",
        f".lib {models}/cornerCAP.lib cap_{entry['cap']}",
        f".temp {entry['temp']:g}",
        f".param vdd={entry['vdd']:g}",
        "",
    ])


def cell_path(name, root=".", schematic=False):
    """The extracted netlist of a cell where there is one, else its schematic."""
    extracted, drawn = (Path(root) / path for path in CELLS[name])
    if not schematic and extracted.is_file():
        return extracted
    if drawn.is_file():
        return drawn
    raise DeckError(f"no netlist of {name}: neither {extracted} nor {drawn}")


def assemble(bench, entry, cells, root=".", schematic=()):
    """A bench deck with its title first and the corner's header below it, and the cells' netlists joined into one
    text, as sign-off lays out a run folder (run.sp and cells.spice)."""
    text = Path(bench).read_text()
    title, _, body = text.partition("\n")
    netlists = "\n".join(cell_path(name, root, name in schematic).read_text() for name in cells)
    return "\n".join([title, header(entry), ".include cells.spice", body]), netlists


def run(bench, corner_name, cells, folder, root=".", schematic=(), timeout=spice.TIMEOUT):
    """Runs a bench at one corner outside sign-off in a folder laid out as sign-off's, and returns its output."""
    deck, netlists = assemble(bench, corner(corner_name, Path(root) / "signoff" / "sar10.limits.toml"), cells, root,
                              schematic)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "cells.spice").write_text(netlists)
    output = spice.run(deck, folder, "run", timeout=timeout)
    (Path(folder) / "run.log").write_text(output)
    return output


def printed(text):
    """Every 'name = number' line of an ngspice output."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found
