import time
from pathlib import Path

from . import files, netlist
from .layout import cdac


def steps(spec, out):
    out = Path(out)

    def cdac_netlist():
        files.write_text(out / "netlist" / "cdac.spice", netlist.cdac(spec))

    def cdac_layout():
        layout, _ = cdac.build(spec)
        files.replace(out / "gds" / "cdac.gds", lambda path: cdac.write(layout, path))

    return [
        ("netlist cdac", cdac_netlist),
        ("layout cdac", cdac_layout),
    ]


def run(spec, out="build", echo=print):
    total = time.monotonic()
    for name, step in steps(spec, out):
        start = time.monotonic()
        step()
        echo(f"{name:<16} {time.monotonic() - start:6.2f} s")
    echo(f"{'build':<16} {time.monotonic() - total:6.2f} s")
