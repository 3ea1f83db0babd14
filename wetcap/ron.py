import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice, tables

LENGTHS_UM = (0.13, 0.18, 0.26, 0.36, 0.5)
WIDTHS_UM = (0.15, 0.3, 0.6, 1.2, 2.5, 5.0)
SOURCE_BIAS = (0.0, 0.3, 0.6, 0.9, 1.2)
VDS = 0.01
LEAK_VDS = (0.3, 0.6, 0.9)
LEAK_LIFT = (0.0, 0.1, 0.2, 0.3)
GATE_TOP = 1.3
RAW = ("ids", "cgg", "cgsol", "cgdol", "cjd", "cjs")


def gate_voltages():
    count = round(GATE_TOP / tables.VGS_STEP)
    return np.arange(count + 1) * tables.VGS_STEP


def instance(model, length_index, width_index, bias_index):
    return f"x{model[-4]}{length_index}_{width_index}_{bias_index}"


def leak_instance(model, length_index, width_index, lift_index, drain_index):
    return f"x{model[-4]}leak{length_index}_{width_index}_{lift_index}_{drain_index}"


def devices():
    for model in tables.MODELS:
        for length_index, length in enumerate(LENGTHS_UM):
            for width_index, width in enumerate(WIDTHS_UM):
                for bias_index, bias in enumerate(SOURCE_BIAS):
                    yield model, (length_index, width_index, bias_index), length, width, bias, VDS, instance


def leak_devices():
    for model in tables.MODELS:
        for length_index, length in enumerate(LENGTHS_UM):
            for width_index, width in enumerate(WIDTHS_UM):
                for lift_index, lift in enumerate(LEAK_LIFT):
                    for drain_index, drain in enumerate(LEAK_VDS):
                        yield model, (length_index, width_index, lift_index, drain_index), length, width, lift, drain


def deck(corner, models):
    """Deck of one corner: every device near vds = 0 with its source lifted off its bulk, and the off
    devices at a few drain voltages, all on one gate sweep."""
    lines = tables.sweep_header("on-resistance sweep", corner, models)
    for bias_index, bias in enumerate(SOURCE_BIAS):
        lines += [
            f"vsn{bias_index} sn{bias_index} 0 dc {bias:g}",
            f"egn{bias_index} gn{bias_index} sn{bias_index} gn 0 1",
            f"vsp{bias_index} sup sp{bias_index} dc {bias:g}",
            f"egp{bias_index} sp{bias_index} gp{bias_index} gn 0 1",
        ]
    # off devices: the gate at its bulk's rail and the source lifted off it, so vgs = -lift
    for lift_index, lift in enumerate(LEAK_LIFT):
        lines += [f"vln{lift_index} ln{lift_index} 0 dc {lift:g}", f"vlp{lift_index} sup lp{lift_index} dc {lift:g}"]

    def device(model, name, gate, source, width, length, vds):
        drain = f"d{name[1:]}"
        if model.endswith("nmos"):
            return [f"{name} {drain} {gate} {source} 0 {model} w={width:g}u l={length:g}u ng=1",
                    f"v{drain} {drain} {source} dc {vds:g}"]
        return [f"{name} {drain} {gate} {source} sup {model} w={width:g}u l={length:g}u ng=1",
                f"v{drain} {source} {drain} dc {vds:g}"]

    saves, writes = [], []
    for model, index, length, width, _, vds, _ in devices():
        name = instance(model, *index)
        kind = "n" if model.endswith("nmos") else "p"
        lines += device(model, name, f"g{kind}{index[2]}", f"s{kind}{index[2]}", width, length, vds)
        vectors = " ".join(tables.vector(model, name, quantity) for quantity in RAW)
        saves.append(f"save {vectors}")
        writes.append(f"wrdata {name}.txt {vectors}")
    for model, index, length, width, _, vds in leak_devices():
        name = leak_instance(model, *index)
        nmos = model.endswith("nmos")
        lines += device(model, name, "0" if nmos else "sup", f"l{'n' if nmos else 'p'}{index[2]}", width, length, vds)
        vector = tables.vector(model, name, "ids")
        saves.append(f"save {vector}")
        writes.append(f"wrdata {name}.txt {vector}")
    lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", *saves,
              f"dc vg 0 {GATE_TOP:.4f} {tables.VGS_STEP}", *writes, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read(folder, model, corner_name):
    voltages = gate_voltages()
    shape = (len(SOURCE_BIAS), len(LENGTHS_UM), len(WIDTHS_UM), len(voltages))
    raw = {quantity: np.empty(shape) for quantity in RAW}
    raw["leak"] = np.empty((len(LEAK_LIFT), len(LEAK_VDS), len(LENGTHS_UM), len(WIDTHS_UM)))
    for this, (length_index, width_index, bias_index), *_ in devices():
        if this != model:
            continue
        name = instance(model, length_index, width_index, bias_index)
        found = tables.read_output(Path(folder) / f"{name}.txt", model, name, voltages, corner_name, RAW)
        for quantity, values in zip(RAW, found):
            raw[quantity][bias_index, length_index, width_index] = values
    for this, (length_index, width_index, lift_index, drain_index), *_ in leak_devices():
        if this != model:
            continue
        name = leak_instance(model, length_index, width_index, lift_index, drain_index)
        found = tables.read_output(Path(folder) / f"{name}.txt", model, name, voltages, corner_name, ("ids",))
        raw["leak"][lift_index, drain_index, length_index, width_index] = found[0][0]
    raw["ids"] = np.abs(raw["ids"])
    raw["leak"] = np.abs(raw["leak"])
    return raw


def run(corner, folder, models, kit):
    spice.run(deck(corner, models), folder, "ron", kit=kit, timeout=tables.NGSPICE_TIMEOUT)
    return {model: read(folder, model, corner["name"]) for model in tables.MODELS}


def arrays_of(corner, model, raw):
    meta = {"corner": corner["name"], **{key: corner[key] for key in ("process", "temp", "vdd", "res", "cap")},
            "model": model, "vds": VDS}
    arrays = {"vgs_axis": gate_voltages(), "lengths": np.array(LENGTHS_UM), "widths": np.array(WIDTHS_UM),
              "source_bias": np.array(SOURCE_BIAS), "leak_vds": np.array(LEAK_VDS), "leak_lift": np.array(LEAK_LIFT)}
    arrays.update({f"raw_{quantity}": values for quantity, values in raw.items()})
    arrays["meta"] = np.array(json.dumps(meta))
    return arrays


def sweep(workers=2, out="build/tables", kit="ihp-sg13g2", limits="signoff/sar10.limits.toml", models=None):
    """On-resistance tables of every corner, saved as <corner>_<model>_ron.npz beside the gm/ID tables."""
    chosen = tables.read_corners(limits)
    _, models, _ = tables.check_kit(kit, models)
    for corner in chosen:
        tables.check_sections(corner, models)
    out = Path(out)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        jobs = {corner["name"]: pool.submit(run, corner, out / "run" / f"{corner['name']}_ron", models, kit)
                for corner in chosen}
    failures, results = [], {}
    for name, job in jobs.items():
        try:
            results[name] = job.result()
        except (spice.SpiceError, tables.TablesError) as error:
            failures.append(f"corner {name}: {error}")
    if failures:
        raise tables.TablesError("; ".join(failures))

    written = {}
    for corner in chosen:
        for model in tables.MODELS:
            written[out / f"{corner['name']}_{model}_ron.npz"] = arrays_of(corner, model, results[corner["name"]][model])
    for path, arrays in written.items():
        tables.save(path, arrays)
    return list(written)


class Ron(tables.Saved):
    what = "on-resistance table"
    axes = (("widths", "widths"), ("bias", "source_bias"), ("leak_vds", "leak_vds"), ("leak_lift", "leak_lift"))
    quantities = (*RAW, "leak")

    def _widths(self, width_um):
        """Neighbouring swept widths, interpolated in log width; the narrow-width effect makes a 0.5 um device
        a third more resistive per width than a 5 um one."""
        if not width_um > 0 or not math.isfinite(width_um):
            raise tables.TablesError(f"{self.name}: width must be positive, got {width_um!r}")
        # past the widest sweep a device is wide, and its quantities per width stay those of the widest;
        # logs taken from 0.1 um keep the axis positive, as tables.neighbours expects
        logs = np.log(self.widths / 0.1)
        within = min(width_um, self.widths[-1])
        return tables.neighbours(logs, math.log(within / 0.1), f"{self.name}: w = {width_um:g} um", "log(w / 0.1 um)")

    def _per_width(self, grid, vgs, first_axis, first, l, width_um):
        """A quantity per um of width, from a grid shaped (first axis, length, width, vgs)."""
        if not self.vgs_axis[0] - 1e-9 <= vgs <= self.vgs_axis[-1] + 1e-9:
            raise tables.TablesError(f"{self.name}: vgs = {vgs:g} V outside 0 to {self.vgs_axis[-1]:g} V")
        lengths = tables.neighbours(self.lengths, l, f"{self.name}: l = {l:g} um", "um")
        return sum(first_weight * length_weight * width_weight
                   * float(np.interp(vgs, self.vgs_axis, grid[first_index, length_index, width_index]))
                   / self.widths[width_index]
                   for first_index, first_weight in first
                   for length_index, length_weight in lengths
                   for width_index, width_weight in self._widths(width_um))

    def _at(self, grid, width_um, vgs, vsb, l):
        bias = tables.neighbours(self.bias, vsb, f"{self.name}: vsb = {vsb:g} V", "V")
        return self._per_width(grid, vgs, self.bias, bias, l, width_um) * width_um

    def ohm(self, width_um, vgs, vsb, l):
        """On-resistance of a device of this width at a gate drive vgs, its source vsb off its bulk."""
        conductance = self._at(self.raw["ids"], width_um, vgs, vsb, l) / VDS
        if not conductance > 0 or not math.isfinite(conductance):
            raise tables.TablesError(f"{self.name}: no conduction at vgs = {vgs:g} V, vsb = {vsb:g} V")
        return 1 / conductance

    def gate_f(self, width_um, vgs, vsb, l):
        """Gate capacitance with overlaps."""
        return self._at(self.raw["cgg"] + self.raw["cgsol"] + self.raw["cgdol"], width_um, vgs, vsb, l)

    def junction_f(self, width_um, vgs, vsb, l):
        """Drain junction capacitance."""
        return self._at(self.raw["cjd"], width_um, vgs, vsb, l)

    def leakage_a(self, width_um, vds, l, lift=0.0):
        """Drain current of a device held off, its gate at its bulk's rail and its source lifted by lift."""
        lifts = tables.neighbours(self.leak_lift, lift, f"{self.name}: source lifted {lift:g} V", "V")
        drains = tables.neighbours(self.leak_vds, vds, f"{self.name}: leakage at vds = {vds:g} V", "V")
        lengths = tables.neighbours(self.lengths, l, f"{self.name}: l = {l:g} um", "um")
        # the current falls by decades over the lift, so it is interpolated in its logarithm
        log_current = sum(lift_weight * drain_weight * length_weight * width_weight
                          * math.log(self.raw["leak"][lift_index, drain_index, length_index, width_index]
                                     / self.widths[width_index])
                          for lift_index, lift_weight in lifts
                          for drain_index, drain_weight in drains
                          for length_index, length_weight in lengths
                          for width_index, width_weight in self._widths(width_um))
        return math.exp(log_current) * width_um


def load(corner, model, folder="build/tables"):
    path = Path(folder) / f"{corner}_{model}_ron.npz"
    return Ron(tables.arrays_in(path, "on-resistance table"), path)
