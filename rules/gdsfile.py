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
