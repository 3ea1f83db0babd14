import json
import math
import os
import re
import shutil
import subprocess
import tomllib
import zipfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice
from .files import replace
from .kit import KitError, kit_root, model_dir

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS_UM = (0.13, 0.18, 0.26, 0.36, 0.5, 0.72, 1.0, 1.5, 2.0)
VDS = (0.15, 0.3, 0.6, 0.9)
WIDTH_UM = 5.0
VGS_STEP = 0.005
NGSPICE_TIMEOUT = 300
BOLTZMANN = 1.380649e-23

# quantities read from the PSP instance at every point
RAW = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cjd", "cdd", "sid", "fknee", "vth")
# PSP already reports the pmos in its own frame, positive, and abs() keeps the tables in magnitudes regardless
MAGNITUDES = ("ids", "gm", "gds", "vth")
COLUMNS = ("gm_id", "id_w", "ft", "gds_gm", "cgg_w", "vgs", "gamma", "fknee", "cdd_w", "vth")
LIBRARIES = ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib")
TOLERANCE = 1e-9


class TablesError(Exception):
    pass


def read_corners(limits="signoff/sar10.limits.toml"):
    """Corners of the limits file, each with res and cap set to typ where the file leaves them out."""
    try:
        with open(limits, "rb") as handle:
            entries = tomllib.load(handle).get("corner", [])
    except OSError as error:
        raise TablesError(f"cannot read {limits}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TablesError(f"{limits}: {error}") from None

    found = []
    for entry in entries:
        try:
            corner = {
                "name": str(entry["name"]),
                "process": str(entry["process"]),
                "vdd": float(entry["vdd"]),
                "temp": float(entry["temp"]),
                "res": str(entry.get("res", "typ")),
                "cap": str(entry.get("cap", "typ")),
            }
        except (KeyError, TypeError, ValueError) as error:
            raise TablesError(f"{limits}: corner {entry.get('name', '?')} lacks or garbles {error}") from None
        if corner["vdd"] <= 0:
            raise TablesError(f"{limits}: corner {corner['name']} has vdd = {corner['vdd']}")
        found.append(corner)
    if not found:
        raise TablesError(f"{limits} has no [[corner]] entries")
    return found


def corner_table(limits="signoff/sar10.limits.toml", error=TablesError):
    """Corners of the limits file by name; a module passes its own error class to be raised when they cannot be read."""
    try:
        return {corner["name"]: corner for corner in read_corners(limits)}
    except TablesError as problem:
        raise error(str(problem)) from None


def gate_voltages(vdd):
    count = math.floor(vdd / VGS_STEP + 1e-6)
    return np.arange(count + 1) * VGS_STEP


def instance(model, length_index, vds_index):
    return f"x{model[-4]}{length_index}_{vds_index}"


def vector(model, name, quantity):
    return f"@n.{name}.n{model}[{quantity}]"


def output(model, length_index, vds_index):
    return f"{instance(model, length_index, vds_index)}.txt"


def devices():
    for model in MODELS:
        for length_index, length in enumerate(LENGTHS_UM):
            for vds_index, vds in enumerate(VDS):
                yield model, length_index, vds_index, length, vds


def sweep_header(what, corner, models):
    """Title, models of the corner, temperature, the gate sweep source and the supply of a sweep deck."""
    return [
        f"* {what} of {' and '.join(MODELS)} at corner {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".temp {corner['temp']:g}",
        "vg gn 0 dc 0",
        f"vsup sup 0 dc {corner['vdd']:g}",
    ]


def deck(corner, models, drawn=False):
    """ngspice deck of one corner: every length and drain voltage of both models on one gate sweep. drawn sweeps
    the devices as an extraction gives them (pre_layout=0), with the smaller overlaps that the kit takes when the
    layout's own wiring is in the netlist."""
    vdd = corner["vdd"]
    setting = " pre_layout=0" if drawn else ""
    top = gate_voltages(vdd)[-1]
    lines = [
        *sweep_header("gm/id sweep", corner, models),
        "* the pmos gate sits vg below the supply, so one sweep sets vsg = vgs",
        "egp sup gp gn 0 1",
    ]
    for model, length_index, vds_index, length, vds in devices():
        name = instance(model, length_index, vds_index)
        drain = f"d{name[1:]}"
        if model.endswith("nmos"):
            lines += [f"{name} {drain} gn 0 0 {model} w={WIDTH_UM:g}u l={length:g}u ng=1{setting}",
                      f"v{drain} {drain} 0 dc {vds:g}"]
        else:
            lines += [f"{name} {drain} gp sup sup {model} w={WIDTH_UM:g}u l={length:g}u ng=1{setting}",
                      f"v{drain} sup {drain} dc {vds:g}"]

    # one wrdata file per device keeps the control lines short
    saves, writes = [], []
    for model, length_index, vds_index, _, _ in devices():
        vectors = " ".join(vector(model, instance(model, length_index, vds_index), quantity) for quantity in RAW)
        saves.append(f"save {vectors}")
        writes.append(f"wrdata {output(model, length_index, vds_index)} {vectors}")
    lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", *saves,
              f"dc vg 0 {top:.4f} {VGS_STEP}", *writes, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def check_kit(kit, models):
    """Kit root, model folder and .spiceinit, each checked before anything runs."""
    try:
        root = kit_root(kit)
    except KitError as error:
        raise TablesError(str(error)) from None
    models = Path(models) if models is not None else model_dir(kit)
    if not models.is_dir():
        raise TablesError(f"model folder {models} of kit {kit} not found")
    for library in LIBRARIES:
        if not (models / library).is_file():
            raise TablesError(f"model file {models / library} not found")
    spiceinit = root / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise TablesError(f"{spiceinit} not found (ngspice loads the PSP model through it)")
    return root, models.resolve(), spiceinit


def check_sections(corner, models):
    """Every .lib section the corner names exists in the model files."""
    for library, section in (("cornerMOSlv.lib", f"mos_{corner['process']}"),
                             ("cornerRES.lib", f"res_{corner['res']}"),
                             ("cornerCAP.lib", f"cap_{corner['cap']}")):
        text = (models / library).read_text(errors="replace")
        if not re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$", text, re.M | re.I):
            raise TablesError(f"corner {corner['name']}: no section {section} in {models / library}")


def run(corner, folder, root, models, spiceinit, kit, drawn=False):
    """Runs one corner's deck in its own folder and returns the raw sweep of each model."""
    name = corner["name"]
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write(spice.ONE_THREAD)
    (folder / "deck.sp").write_text(deck(corner, models, drawn))

    environment = {**os.environ, "PDK_ROOT": str(root.parent), "PDK": kit, "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT, env=environment)
    except FileNotFoundError:
        raise TablesError(f"corner {name}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise TablesError(f"corner {name}: ngspice did not finish within {NGSPICE_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        raise TablesError(f"corner {name}: ngspice failed (exit {result.returncode}): "
                          f"{errors[0] if errors else 'see ' + str(folder / 'deck.log')}")

    voltages = gate_voltages(corner["vdd"])
    return {model: read_model(folder, model, voltages, name) for model in MODELS}


def read_model(folder, model, voltages, corner_name):
    shape = (len(VDS), len(LENGTHS_UM), len(voltages))
    raw = {quantity: np.empty(shape) for quantity in RAW}
    for length_index in range(len(LENGTHS_UM)):
        for vds_index in range(len(VDS)):
            path = folder / output(model, length_index, vds_index)
            found = read_output(path, model, instance(model, length_index, vds_index), voltages, corner_name)
            for quantity, values in zip(RAW, found):
                raw[quantity][vds_index, length_index] = values
    for quantity in MAGNITUDES:
        raw[quantity] = np.abs(raw[quantity])
    return raw


def read_output(path, model, name, voltages, corner_name, quantities=RAW):
    """Columns of one wrdata file, checked for its header, its gate sweep and finite values."""
    where = f"corner {corner_name}: {path.name}"
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise TablesError(f"{where}: ngspice wrote no output") from None
    expected = ["v-sweep"] + [vector(model, name, quantity) for quantity in quantities]
    if not lines or lines[0].split() != expected:
        raise TablesError(f"{where}: unexpected header {lines[0][:80] if lines else '(empty file)'!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TablesError(f"{where}, line {number}: cannot parse {line.strip()[:80]!r}") from None
        if len(values) != len(expected):
            raise TablesError(f"{where}, line {number}: {len(values)} fields, expected {len(expected)}")
        rows.append(values)
    data = np.array(rows).reshape(-1, len(expected))

    if len(data) != len(voltages):
        raise TablesError(f"{where}: {len(data)} gate voltages, expected {len(voltages)}")
    if not np.allclose(data[:, 0], voltages, atol=1e-6):
        raise TablesError(f"{where}: gate sweep differs from 0 to {voltages[-1]:.3f} V in {VGS_STEP} V steps")
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise TablesError(f"{where}: {expected[column]} is {data[row, column]} at vgs = {voltages[row]:.3f} V")
    return data[:, 1:].T


def columns(raw, voltages, temp):
    """Table columns from the raw sweep, each shaped (vds, length, vgs)."""
    # PSP's cgg leaves out the overlaps, which fug = gm / (2 pi cgg_total) includes
    cgg = raw["cgg"] + raw["cgsol"] + raw["cgdol"]

    # cdd is the intrinsic dQd/dVd. It is a few aF in saturation and dips to -0.015 fF on the pmos, against at
    # least 3.5 fF of cjd + cgdol at 5 um, so it is added as reported.
    return {
        "gm_id": raw["gm"] / raw["ids"],
        "id_w": raw["ids"] / WIDTH_UM,
        "ft": raw["gm"] / (2 * math.pi * cgg),
        "gds_gm": raw["gds"] / raw["gm"],
        "cgg_w": cgg / WIDTH_UM,
        "vgs": np.broadcast_to(voltages, raw["ids"].shape).copy(),
        "gamma": raw["sid"] / (4 * BOLTZMANN * (temp + 273.15) * raw["gm"]),
        "fknee": raw["fknee"],
        "cdd_w": (raw["cjd"] + raw["cgdol"] + raw["cdd"]) / WIDTH_UM,
        "vth": raw["vth"],
    }


def table_arrays(corner, model, raw, root, models):
    voltages = gate_voltages(corner["vdd"])
    derived = columns(raw, voltages, corner["temp"])
    for column, values in derived.items():
        if not np.isfinite(values).all():
            raise TablesError(f"corner {corner['name']}: {model} column {column} is not finite everywhere")
    meta = {
        "corner": corner["name"],
        **{key: corner[key] for key in ("process", "temp", "vdd", "res", "cap")},
        "model": model,
        "model_files": [str(models / library) for library in LIBRARIES],
        "kit_root": str(root),
        "width_um": WIDTH_UM,
        "vgs_step": VGS_STEP,
    }
    arrays = {"vgs_axis": voltages, "lengths": np.array(LENGTHS_UM), "vds": np.array(VDS)}
    arrays.update({f"raw_{quantity}": values for quantity, values in raw.items()})
    arrays.update(derived)
    arrays["meta"] = np.array(json.dumps(meta))
    return arrays


def save(path, arrays):
    def write(temporary):
        with open(temporary, "wb") as handle:
            np.savez(handle, **arrays)

    replace(path, write)


def sweep(corners=None, workers=2, out="build/tables", kit="ihp-sg13g2", limits="signoff/sar10.limits.toml",
          models=None, drawn=False):
    """Sweeps every chosen corner in parallel and saves one table per corner and model; returns the paths."""
    known = read_corners(limits)
    if corners is None:
        chosen = known
    else:
        names = [corner["name"] for corner in known]
        unknown = [name for name in corners if name not in names]
        if unknown:
            raise TablesError(f"corner {', '.join(unknown)} not in {limits} (known: {', '.join(names)})")
        chosen = [corner for corner in known if corner["name"] in corners]
    if workers < 1:
        raise TablesError(f"workers must be at least 1, not {workers}")

    root, models, spiceinit = check_kit(kit, models)
    for corner in chosen:
        check_sections(corner, models)
    if shutil.which("ngspice") is None:
        raise TablesError("ngspice is not on PATH")

    out = Path(out)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {corner["name"]: pool.submit(run, corner, out / "run" / (corner["name"] + suffix(drawn)), root, models,
                                            spiceinit, kit, drawn)
                for corner in chosen}
    failures = []
    results = {}
    for name, job in jobs.items():
        try:
            results[name] = job.result()
        except TablesError as error:
            failures.append(str(error))
    if failures:
        raise TablesError("; ".join(failures))

    # tables are written only once every corner has run, so a failed sweep leaves the previous set whole
    written = {}
    for corner in chosen:
        for model in MODELS:
            written[out / f"{corner['name']}_{model}{suffix(drawn)}.npz"] = table_arrays(
                corner, model, results[corner["name"]][model], root, models)
    for path, arrays in written.items():
        save(path, arrays)
    return list(written)


def arrays_in(path, what="table"):
    """Every array of a saved table, or TablesError naming the file."""
    try:
        with np.load(path, allow_pickle=False) as data:
            return {key: data[key] for key in data.files}
    except OSError as error:
        raise TablesError(f"cannot read {what} {path}: {error}") from None
    except (ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TablesError(f"{what} {path} is damaged: {error}") from None


def suffix(drawn):
    return "_drawn" if drawn else ""


def load(corner, model, folder="build/tables", drawn=False):
    path = Path(folder) / f"{corner}_{model}{suffix(drawn)}.npz"
    return Table(arrays_in(path), path)


def usable_gm_id(gm_id):
    """Slice of a gate sweep that can serve as a gm/id axis.

    At very low vgs the leakage floor makes gm/id rise with vgs before the subthreshold peak, so the axis starts
    at the peak and ends where gm/id stops falling.
    """
    start = int(np.argmax(gm_id))
    falling = np.diff(gm_id[start:]) < 0
    stop = start + 1 + (int(np.argmin(falling)) if not falling.all() else len(falling))
    return slice(start, stop)


def usable_density(id_w):
    """Slice of a gate sweep over which the current density rises, up to the top of the sweep."""
    rising = np.diff(id_w) > 0
    start = len(rising) - int(np.argmin(rising[::-1])) if not rising.all() else 0
    return slice(start, len(id_w))


class Saved:
    """A saved sweep: its metadata and the arrays that a subclass names, each as floats."""

    what = "table"
    axes = ()
    quantities = ()

    def __init__(self, arrays, path=None):
        self.path = path
        try:
            self.meta = json.loads(str(arrays["meta"]))
            self.vgs_axis = np.asarray(arrays["vgs_axis"], float)
            self.lengths = np.asarray(arrays["lengths"], float)
            for attribute, key in self.axes:
                setattr(self, attribute, np.asarray(arrays[key], float))
            self.raw = {quantity: np.asarray(arrays[f"raw_{quantity}"], float) for quantity in self.quantities}
            self.read(arrays)
        except (KeyError, ValueError) as error:
            raise TablesError(f"{self.what} {path} lacks or garbles {error}") from None

    def read(self, arrays):
        pass

    @property
    def name(self):
        return f"{self.meta['corner']} {self.meta['model']}"


class Table(Saved):
    axes = (("vds", "vds"),)
    quantities = RAW

    def read(self, arrays):
        self.columns = {key: np.asarray(arrays[key], float) for key in COLUMNS}
        self.columns.update(self.raw)

    def column(self, name):
        if name not in self.columns:
            raise TablesError(f"{self.name}: no column {name} (known: {', '.join(self.columns)})")
        return self.columns[name]

    def at(self, name, gm_id, l, vds):
        """Column `name` at a gm/id in S/A, length in um and |vds| in V."""
        values = self.column(name)

        def point(vds_index, length_index):
            axis = self.columns["gm_id"][vds_index, length_index]
            usable = usable_gm_id(axis)
            x = axis[usable][::-1]
            if not x[0] <= gm_id <= x[-1]:
                raise TablesError(f"{self.name}: gm/id = {gm_id:g} outside {x[0]:.4g} to {x[-1]:.4g} "
                                  f"at l = {self.lengths[length_index]:g} um, vds = {self.vds[vds_index]:g} V")
            return float(np.interp(gm_id, x, values[vds_index, length_index][usable][::-1]))

        return self._blend(point, l, vds)

    def by_density(self, name, id_per_w, l, vds):
        """Column `name` at a drain current density in A/um, length in um and |vds| in V."""
        values = self.column(name)

        def point(vds_index, length_index):
            axis = self.columns["id_w"][vds_index, length_index]
            usable = usable_density(axis)
            x = axis[usable]
            if not x[0] <= id_per_w <= x[-1]:
                raise TablesError(f"{self.name}: id/w = {id_per_w:g} A/um outside {x[0]:.4g} to {x[-1]:.4g} "
                                  f"at l = {self.lengths[length_index]:g} um, vds = {self.vds[vds_index]:g} V")
            return float(np.interp(id_per_w, x, values[vds_index, length_index][usable]))

        return self._blend(point, l, vds)

    def _blend(self, point, l, vds):
        """Linear interpolation between the swept lengths and drain voltages that bracket l and vds."""
        length_weights = neighbours(self.lengths, l, f"{self.name}: l = {l:g} um", "um")
        vds_weights = neighbours(self.vds, vds, f"{self.name}: vds = {vds:g} V", "V")
        return sum(vds_weight * length_weight * point(vds_index, length_index)
                   for vds_index, vds_weight in vds_weights
                   for length_index, length_weight in length_weights)


def neighbours(axis, value, what, unit):
    """Indices and weights of the swept values that bracket value."""
    if not math.isfinite(value) or not axis[0] * (1 - TOLERANCE) <= value <= axis[-1] * (1 + TOLERANCE):
        raise TablesError(f"{what} outside the swept {axis[0]:g} to {axis[-1]:g} {unit}")
    close = np.flatnonzero(np.abs(axis - value) <= TOLERANCE * abs(value))
    if len(close):
        return [(int(close[0]), 1.0)]
    upper = int(np.searchsorted(axis, value))
    fraction = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
    return [(upper - 1, 1 - fraction), (upper, fraction)]
