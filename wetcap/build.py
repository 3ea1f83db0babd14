import time
from pathlib import Path

from . import comparator, files, netlist, tables
from .layout import cdac, comparator as comparator_layout


def steps(spec, out, workers=2):
    out = Path(out)

    def gmid_tables():
        tables.sweep(workers=workers, out=out / "tables")

    def comparator_netlist():
        comparator.write(out)

    def comparator_gds():
        sizes, _ = comparator.read(out / "comparator" / "design.json")
        comparator_layout.build_file(sizes, out / "gds" / "comparator.gds")

    def cdac_netlist():
        files.write_text(out / "netlist" / "cdac.spice", netlist.cdac(spec))

    def cdac_layout():
        layout, _ = cdac.build(spec)
        files.replace(out / "gds" / "cdac.gds", lambda path: cdac.write(layout, path))

    return [
        ("netlist cdac", cdac_netlist),
        ("layout cdac", cdac_layout),
        ("gm/ID tables", gmid_tables),
        ("comparator", comparator_netlist),
        ("layout comparator", comparator_gds),
    ]


def run(spec, out="build", echo=print, workers=2):
    total = time.monotonic()
    for name, step in steps(spec, out, workers):
        start = time.monotonic()
        step()
        echo(f"{name:<16} {time.monotonic() - start:6.2f} s")
    echo(f"{'build':<16} {time.monotonic() - total:6.2f} s")
