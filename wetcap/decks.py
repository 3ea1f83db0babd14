import re
from pathlib import Path

from . import extracted, spice, tables
from .kit import KitError, model_dir

CELLS = ("sampler", "cdac", "comparator", "dacsw", "selfclk", "sarlogic", "sar10")
# a small-signal source, zero DC and an AC value only
SMALL_SIGNAL = re.compile(r"dc\s+(0+\.?0*|\.0+)\s+ac\s+\S+(\s+\S+)?")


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
        f".lib {models}/cornerMOShv.lib mos_{entry['process']}",
        f".lib {models}/cornerRES.lib res_{entry['res']}",
        f".lib {models}/cornerCAP.lib cap_{entry['cap']}",
        f".temp {entry['temp']:g}",
        f".param vdd={entry['vdd']:g}",
        "",
    ])


def sources(name, root="."):
    """Extracted netlist, schematic and layout of a cell as the build and sign-off write them."""
    if name not in CELLS:
        raise DeckError(f"no cell named {name!r} (cells: {', '.join(CELLS)})")
    root = Path(root) / "build"
    return root / "extracted" / f"{name}.spice", root / "netlist" / f"{name}.spice", root / "gds" / f"{name}.gds"


def chosen(name, root=".", schematic=False):
    """The netlist that a bench takes for a cell, with the reason.

    An extraction is taken only when it is newer than both the schematic and the layout, so a cell redrawn or
    resized since its last extraction is simulated as its schematic and not as the cell it was.
    """
    extracted, drawn, layout = sources(name, root)
    if not drawn.is_file():
        raise DeckError(f"no netlist of {name}: {drawn} is missing")
    if schematic:
        return drawn, "schematic, as the bench asks"
    if not extracted.is_file():
        return drawn, "schematic, no extraction"
    if not layout.is_file():
        return drawn, f"schematic, {extracted} has no layout beside it"
    stamp = extracted.stat().st_mtime_ns
    if stamp <= drawn.stat().st_mtime_ns or stamp <= layout.stat().st_mtime_ns:
        return drawn, f"schematic, {extracted} is older than its schematic or layout"
    return extracted, "extraction"


def cell_path(name, root=".", schematic=False):
    return chosen(name, root, schematic)[0]


def assemble(bench, entry, cells, root=".", schematic=()):
    """A bench deck with its title first and the corner's header below it, and the cells' netlists joined into one
    text that names the netlist of each cell, as sign-off lays out a run folder (run.sp and cells.spice)."""
    text = Path(bench).read_text()
    title, _, body = text.partition("\n")
    parts = []
    for name in cells:
        path, reason = chosen(name, root, name in schematic)
        parts += [f"* {name}: {path} ({reason})", path.read_text()]
    return "\n".join([title, header(entry), ".include cells.spice", body]), "\n".join(parts)


def used(netlists):
    """The cells' netlist lines of an assembled text, as the bench reports them."""
    return [line[2:] for line in netlists.splitlines() if re.match(r"^\* \w+: \S+ \(", line)]


def run(bench, corner_name, cells, folder, root=".", schematic=(), timeout=spice.TIMEOUT):
    """Runs a bench at one corner outside sign-off in a folder laid out as sign-off's, and returns its output
    below a line for each cell's netlist."""
    deck, netlists = assemble(bench, corner(corner_name, Path(root) / "signoff" / "sar10.limits.toml"), cells, root,
                              schematic)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "cells.spice").write_text(netlists)
    output = "\n".join([f"netlist {line}" for line in used(netlists)] + [spice.run(deck, folder, "run", timeout=timeout)])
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


def current_sources(text, source="deck", titled=True):
    """Every independent current source of a SPICE text outside its .control section, as (name, plus, minus,
    value as written). The first line of a titled text is its title."""
    lines = text.splitlines()
    found, control = [], False
    for _, words, _ in extracted.statements(lines[1:] if titled else lines, source, error=DeckError):
        head = words[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif not control and head.startswith("i"):
            if len(words) < 4:
                raise DeckError(f"{source}: current source {words[0]} lacks its nodes or its value")
            found.append((words[0], words[1], words[2], " ".join(words[3:])))
    return found


def ideal_biases(text, source="deck", titled=True):
    """The current sources of a SPICE text that could bias a circuit: every one that carries DC or a waveform, and
    every one on a node named ibias."""
    return [entry for entry in current_sources(text, source, titled)
            if not SMALL_SIGNAL.fullmatch(entry[3].lower())
            or any(node.lower().split(".")[-1] == "ibias" for node in entry[1:3])]
