import shutil
import subprocess
import tempfile
import time
from pathlib import Path

from . import comparator, dacsw, files, netlist, ron, sampler, sarlogic, selfclk, tables, top
from .layout import cdac, comparator as comparator_layout, dacsw as dacsw_layout, sampler as sampler_layout
from .layout import selfclk as selfclk_layout


class BuildError(Exception):
    pass


# the self-clock's sizing with its extracted wiring is taken as settled below this move of the timing capacitor
SETTLED_UM = 0.05


EXTRACT_CONFIG = """include = "signoff/sar10.limits.toml"

[[cell]]
name = "{cell}"
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"
parasitics = "c"
"""


def extract(layout, schematic, target, limits="signoff/sar10.limits.toml", cell="cdac"):
    """Extracts a cell with signoff in a scratch root of its own, so that builds into other folders, even
    side by side, each extract their own layout."""
    with tempfile.TemporaryDirectory(prefix="wetcap-extract-") as scratch:
        root = Path(scratch)
        for folder in ("signoff", "build/gds", "build/netlist"):
            (root / folder).mkdir(parents=True)
        shutil.copyfile(limits, root / "signoff" / "sar10.limits.toml")
        (root / "signoff" / "extract.toml").write_text(EXTRACT_CONFIG.format(cell=cell))
        shutil.copyfile(layout, root / "build" / "gds" / f"{cell}.gds")
        shutil.copyfile(schematic, root / "build" / "netlist" / f"{cell}.spice")
        try:
            result = subprocess.run(["signoff", "extract", "signoff/extract.toml", cell], cwd=root,
                                    capture_output=True, text=True, timeout=600)
        except FileNotFoundError:
            raise BuildError(f"signoff is not on PATH, and the build extracts {cell} with it") from None
        except subprocess.TimeoutExpired:
            raise BuildError(f"signoff extract {cell} did not finish within 600 s") from None
        extracted = root / "build" / "extracted" / f"{cell}.spice"
        if result.returncode != 0 or not extracted.is_file():
            raise BuildError(f"signoff extract {cell} failed: {(result.stdout + result.stderr).strip()[-400:]}")
        files.replace(target, lambda temporary: shutil.copyfile(extracted, temporary))


def steps(spec, out, workers=2):
    out = Path(out)
    cell = spec.cell

    def gmid_tables():
        tables.sweep(workers=workers, out=out / "tables")
        tables.sweep(workers=workers, out=out / "tables", drawn=True)
        ron.sweep(workers=workers, out=out / "tables")

    # the switches are sized from the array as drawn, so its extraction comes before them
    def cdac_extraction():
        extract(out / "gds" / f"{cell}.gds", out / "netlist" / f"{cell}.spice", out / "extracted" / f"{cell}.spice",
                cell=cell)

    def dacsw_netlist():
        dacsw.write(out, array=out / "extracted" / f"{cell}.spice")

    def dacsw_gds():
        sizes, _, _ = dacsw.read(out / "dacsw" / "design.json")
        dacsw_layout.build_file(sizes, out / "gds" / "dacsw.gds")

    def sampler_netlist():
        sampler.write(out, switches=out / "dacsw" / "design.json")

    def sampler_gds():
        sizes, _ = sampler.read(out / "sampler" / "design.json")
        sampler_layout.build_file(sizes, out / "gds" / "sampler.gds")

    def comparator_netlist():
        comparator.write(out)

    def comparator_gds():
        sizes, _ = comparator.read(out / "comparator" / "design.json")
        comparator_layout.build_file(sizes, out / "gds" / "comparator.gds")

    # the comparator's input loads the array's top plates, so its wiring is extracted as drawn; the extraction stays
    # beside the comparator's record, where no bench takes it in place of the schematic
    def comparator_extraction():
        extract(out / "gds" / "comparator.gds", out / "netlist" / "comparator.spice",
                out / "comparator" / "extracted.spice", cell="comparator")

    # the sizing takes the extracted wiring back, and the comparator is drawn and extracted again, until its sizes
    # stay or three passes have been made
    def comparator_wiring():
        for _ in range(3):
            before, _ = comparator.read(out / "comparator" / "design.json")
            after, _ = comparator.write(out, layout=out / "comparator" / "extracted.spice")
            if after == before:
                return
            comparator_gds()
            comparator_extraction()

    def comparator_input():
        comparator.write_input(out)

    def selfclk_netlist():
        selfclk.write(out)

    def selfclk_gds(sizes=None):
        if sizes is None:
            sizes, _ = selfclk.read(out / "selfclk" / "design.json")
        selfclk_layout.build_file(sizes, out / "gds" / "selfclk.gds")

    def selfclk_extraction():
        extract(out / "gds" / "selfclk.gds", out / "netlist" / "selfclk.spice", out / "selfclk" / "extracted.spice",
                cell="selfclk")

    # the wiring slows the loop's turns as much as the ramps, so the timing capacitor is sized again with the
    # extracted wiring and the clock drawn again, until the capacitor moves by less than SETTLED_UM. The first
    # layout carries the schematic's larger capacitor and more wiring, so a pass may take the smallest capacitor
    # that the model solves and try again; the last pass must meet the slow period. Only the last pass's sizes
    # are predicted at every corner, on the wiring that sized them
    def selfclk_wiring():
        before, _ = selfclk.read(out / "selfclk" / "design.json")
        for _ in range(4):
            wiring = selfclk.layout_wiring(out / "selfclk" / "extracted.spice")
            after = selfclk.write_sizes(out, wiring, closest=True)
            selfclk_gds(after)
            selfclk_extraction()
            if abs(after.cap_um - before.cap_um) < SETTLED_UM:
                break
            before = after
        else:
            raise BuildError(f"the self-clock's timing capacitor moved from {before.cap_um:g} to {after.cap_um:g} "
                             f"um in the fourth pass with its extracted wiring")
        prediction = selfclk.write_prediction(out, after, wiring)
        if not selfclk.checks(prediction)["slow_period_ok"]:
            raise BuildError("the self-clock with its extracted wiring misses the slow period")

    # the register's drivers are sized on the gates that the switch banks, the sampler and the oscillator hang on them
    def sarlogic_netlist():
        sarlogic.write(out)

    def top_netlist():
        top.write(out)

    def cdac_netlist():
        files.write_text(out / "netlist" / f"{cell}.spice", netlist.cdac(spec))

    def cdac_layout():
        layout, _ = cdac.build(spec)
        files.replace(out / "gds" / f"{cell}.gds", lambda path: cdac.write(layout, path))

    # the array's steps are named by its cell, so that `wetcap array` runs them alone for any array specification
    return [
        (f"netlist {cell}", cdac_netlist),
        (f"layout {cell}", cdac_layout),
        ("gm/ID tables", gmid_tables),
        ("comparator", comparator_netlist),
        ("layout comparator", comparator_gds),
        ("extract comparator", comparator_extraction),
        ("comparator wiring", comparator_wiring),
        ("comparator input", comparator_input),
        (f"extract {cell}", cdac_extraction),
        ("dacsw", dacsw_netlist),
        ("layout dacsw", dacsw_gds),
        ("sampler", sampler_netlist),
        ("layout sampler", sampler_gds),
        ("selfclk", selfclk_netlist),
        ("layout selfclk", selfclk_gds),
        ("extract selfclk", selfclk_extraction),
        ("selfclk wiring", selfclk_wiring),
        ("sarlogic", sarlogic_netlist),
        ("sar10", top_netlist),
    ]


def array_steps(spec):
    """Names of the steps that draw, netlist and extract the array alone, leaving every other output untouched."""
    return [f"netlist {spec.cell}", f"layout {spec.cell}", f"extract {spec.cell}"]


def run(spec, out="build", echo=print, workers=2, only=None):
    chosen = steps(spec, out, workers)
    if only is not None:
        names = [name for name, _ in chosen]
        unknown = [name for name in only if name not in names]
        if unknown:
            raise BuildError(f"no build step {', '.join(unknown)} (steps: {', '.join(names)})")
        chosen = [(name, step) for name, step in chosen if name in only]
    total = time.monotonic()
    for name, step in chosen:
        start = time.monotonic()
        step()
        echo(f"{name:<16} {time.monotonic() - start:6.2f} s")
    echo(f"{'build':<16} {time.monotonic() - total:6.2f} s")
