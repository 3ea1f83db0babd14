from pathlib import Path

import klayout.db as db

# first record of every GDS stream
GDS_HEADER = b"\x00\x06\x00\x02"


def load(path, name, error):
    """The layout of a GDS file and its named cell, or its only top cell; anything else raises error."""
    path = Path(path)
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None
    if header != GDS_HEADER:
        raise error(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"cannot read {path}: {str(failure).splitlines()[0]}") from None

    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise error(f"{path} has no cell {name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise error(f"{path} has {len(tops)} top cells, name one on the command line")
        cell = tops[0]

    # a cell that is referenced but never defined reads as empty, and its shapes would be missed
    ghosts = sorted(layout.cell(index).name for index in cell.called_cells() if layout.cell(index).is_ghost_cell())
    if ghosts:
        raise error(f"{path} references cells it does not define: {', '.join(ghosts)}")
    return layout, cell


def measured(argv, script, error, measure):
    """Load the GDS file and cell that a rule script's command line names and measure them.

    Return (layout, cell, results), or None after printing why nothing could be measured: a wrong command line,
    an input that load refuses, a measurement that raises error, or a KLayout failure."""
    if len(argv) not in (2, 3):
        print(f"usage: {script}.py GDS [CELL]")
        return None
    try:
        layout, cell = load(argv[1], argv[2] if len(argv) == 3 else None, error)
        return layout, cell, measure(layout, cell)
    except error as failure:
        print(f"{script}: {failure}")
    except RuntimeError as failure:
        print(f"{script}: cannot measure {argv[1]}: {str(failure).splitlines()[0]}")
    return None
