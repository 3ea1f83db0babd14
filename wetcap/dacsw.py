import json
import math
from dataclasses import asdict, dataclass, replace
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq

from . import comparator, extracted, files, network, nodal, ron, tables
from .comparator import junction_ratio
from .parts import Device, snap, subcircuit

NMOS, PMOS = tables.MODELS
BRANCHES = nodal.BRANCH_COUNT
SIDES = nodal.SIDES
ARRAY = "build/extracted/cdac.spice"
COMPARATOR = "build/comparator/design.json"
PORTS = ("conv", *(f"hi{k}" for k in range(BRANCHES)), *(f"lo{k}" for k in range(BRANCHES)), "vcm",
         *(f"bot_{side}{k}" for side in SIDES for k in range(BRANCHES)), "avdd", "avss")

# settling targets at the slowest corner. A branch moves on a falling clk edge and must settle on the top plates
# within the self-clock's low phase, 2.3 ns at ff_hot, which the register and the decode share with the rail
RAIL_TAU_NS = 0.15
VCM_TAU_NS = 0.5
VCM_V = 0.6

# equal widths in the vcm gate: the nmos is the stronger device at tt and ff_cold, the pmos at ss_cold, and equal
# gate areas inject roughly opposite channel charge onto the bottom plate when the gate opens
VCM_P_PER_N = 1.0

# drivers and logic; the decode's nets cross both plates of a branch, and with 0.3 um logic a step took 1.9 ns at
# tt from lo8 to the rail switch's gate
FAN_OUT = 4.0
DRIVER_P_PER_N = 2.0
LOGIC_N_UM = 1.2
LOGIC_P_UM = 2.4

# grid and table limits
MIN_W_UM = 0.15
MIN_L_UM = ron.LENGTHS_UM[0]
MAX_L_UM = ron.LENGTHS_UM[-1]
FINGER_MAX_UM = 2.5

# the kit's PCells draw a finger under 0.3 um without contacts unless it is a multiple of 10 nm, so such widths
# are rounded up to that grid; lengths are rounded to it too, so that a gate's contact is centred on the 5 nm grid
NARROW_UM = 0.3
NARROW_GRID_UM = 0.01

DESIGN_CORNER = "tt"
PASSES = 12

# wiring of each branch's bottom plate in the switch banks (its switch wiring and its bus to the cell's edge) and of
# each switch gate, the worse side, in fF; extracted from the layout drawn at the present targets with the wiring of
# the layout before it, and taken into the sizing
BOTTOM_WIRING_FF = (60.22, 58.07, 57.72, 58.25, 42.27, 42.13, 42.86, 47.40, 52.43)
GATE_WIRING_FF = {
    "rail_n": (24.39, 24.72, 24.90, 24.89, 24.39, 24.87, 24.98, 25.31, 25.82),
    "rail_p": (24.42, 25.04, 25.38, 25.95, 24.43, 25.34, 25.57, 26.39, 27.14),
    "vcm_n": (19.89, 21.35, 22.51, 23.31, 19.94, 21.96, 23.08, 26.13, 28.17),
    "vcm_p": (24.29, 25.54, 27.28, 28.42, 24.35, 26.70, 28.07, 31.33, 33.84),
}


class DacswError(Exception):
    pass


def drawable(width_um):
    if width_um < NARROW_UM - 1e-9:
        return round(math.ceil(width_um / NARROW_GRID_UM - 1e-6) * NARROW_GRID_UM, 6)
    return snap(width_um)


def fingers(width_um):
    return max(1, math.ceil(width_um / FINGER_MAX_UM - 1e-9))


@dataclass(frozen=True)
class Switch:
    w_um: float
    l_um: float = MIN_L_UM

    @property
    def fingers(self):
        return fingers(self.w_um)

    @property
    def finger_um(self):
        return self.w_um / self.fingers

    @property
    def lengthened(self):
        return self.l_um > MIN_L_UM + 1e-9


@dataclass(frozen=True)
class Branch:
    """Switches of one bottom plate, the same on both sides, and the nmos widths of the inverters driving them."""

    rail_n: Switch
    rail_p: Switch
    vcm_n: Switch
    vcm_p: Switch
    drive_rail_n_um: float = MIN_W_UM
    drive_rail_p_um: float = MIN_W_UM
    drive_vcm_n_um: float = MIN_W_UM
    drive_vcm_p_um: float = MIN_W_UM


class Loads(NamedTuple):
    """Capacitance in farads of each bottom plate from the array, converting and tracking, and the comparator's input
    capacitance on the high-side top plate that the converting loads include."""

    converting: tuple
    tracking: tuple
    comparator: float


class Corner:
    """On-resistance tables of one corner at its own supply."""

    def __init__(self, corner, folder="build/tables"):
        self.name = corner["name"]
        self.vdd = corner["vdd"]
        self.nmos, self.pmos = (self.table(model, folder) for model in (NMOS, PMOS))

    def table(self, model, folder):
        try:
            return ron.load(self.name, model, folder)
        except tables.TablesError as error:
            raise DacswError(f"{error} (the on-resistance tables come from wetcap.ron.sweep)") from None

    # quantities of a switch from the table of its finger width
    @staticmethod
    def ohm(table, switch, vgs, vsb):
        return table.ohm(switch.finger_um, vgs, vsb, switch.l_um) / switch.fingers

    @staticmethod
    def gate_f(table, switch, vgs, vsb):
        return table.gate_f(switch.finger_um, vgs, vsb, switch.l_um) * switch.fingers

    @staticmethod
    def junction_f(table, switch, vsb):
        separate = table.junction_f(switch.finger_um, 0.0, vsb, switch.l_um) * switch.fingers
        return separate * junction_ratio(switch.fingers)

    def rail_n_ohm(self, switch):
        return self.ohm(self.nmos, switch, self.vdd, 0.0)

    def rail_p_ohm(self, switch):
        return self.ohm(self.pmos, switch, self.vdd, 0.0)

    def vcm_ohm(self, n, p):
        low = VCM_V
        high = self.vdd - VCM_V
        return 1 / (1 / self.ohm(self.nmos, n, high, low) + 1 / self.ohm(self.pmos, p, low, high))

    def junctions(self, branch, level):
        """Drain junctions and gate overlaps of the four switches on a bottom plate that sits at level volts.

        The overlap is taken as half the gate capacitance of the device held off; with 47 um of vcm gate on
        branch 8 it adds about 5 % to that plate.
        """
        top = ron.SOURCE_BIAS[-1]
        below_nwell = min(max(self.vdd - level, 0.0), top)
        above_substrate = min(max(level, 0.0), top)
        junctions = (sum(self.junction_f(self.nmos, switch, above_substrate) for switch in (branch.rail_n, branch.vcm_n))
                     + sum(self.junction_f(self.pmos, switch, below_nwell) for switch in (branch.rail_p, branch.vcm_p)))
        overlaps = (sum(self.gate_f(self.nmos, switch, 0.0, 0.0) for switch in (branch.rail_n, branch.vcm_n))
                    + sum(self.gate_f(self.pmos, switch, 0.0, 0.0) for switch in (branch.rail_p, branch.vcm_p))) / 2
        return junctions + overlaps


def corner_table(limits="signoff/sar10.limits.toml"):
    return tables.corner_table(limits, DacswError)


def corners(folder="build/tables", limits="signoff/sar10.limits.toml"):
    return {name: Corner(corner, folder) for name, corner in corner_table(limits).items()}


# loads from the extracted array

def driven_f(half, branch, comparator_f):
    """Capacitance that one bottom plate drives with the other bottom plates at rails and both top plates floating,
    the comparator's input capacitance on the high-side top plate."""
    matrix = network.nodal_matrix(half.capacitors, [half.bottoms[branch], half.low, half.high])

    # the comparator input hangs on the high-side top plate, the sampling switch is open
    matrix[2, 2] += comparator_f
    return float(matrix[0, 0] - matrix[0, 1:] @ np.linalg.solve(matrix[1:, 1:], matrix[1:, 0]))


def comparator_load(path=COMPARATOR, corner=DESIGN_CORNER):
    """The comparator's input capacitance from its record, at the corner of the array's loads."""
    try:
        return comparator.input_f(path, corner)
    except comparator.ComparatorError as error:
        raise DacswError(str(error)) from None


def array_loads(path, comparator_f, wiring_ff=BOTTOM_WIRING_FF):
    """Worse side of each branch at tt, with the comparator's input capacitance at tt on the high-side top plate,
    and the bottom plate's wiring in the switch banks."""
    try:
        halves = nodal.sides(path, one_bridge=False)
    except (extracted.NetlistError, nodal.NodalError) as error:
        raise DacswError(f"split array: {error}") from None
    if halves[0].split.branches != BRANCHES:
        raise DacswError(f"split array: {halves[0].split.branches} branches a side, the switch banks drive {BRANCHES}")
    if len(wiring_ff) != BRANCHES:
        raise DacswError(f"bottom-plate wiring of {len(wiring_ff)} branches given, the switch banks drive {BRANCHES}")
    wiring = [value * 1e-15 for value in wiring_ff]
    converting = tuple(max(driven_f(half, k, comparator_f) for half in halves) + wiring[k] for k in range(BRANCHES))
    tracking = tuple(max(half.bottom_plates()[k].total for half in halves) + wiring[k] for k in range(BRANCHES))
    return Loads(converting, tracking, comparator_f)


# time constants of one branch at one corner

def load_f(branch, array_f, corner, level):
    return array_f + corner.junctions(branch, level)


def taus(branch, array_f, corner, tracking_f=None):
    """Step up through the pmos, step down through the nmos and return to vcm, in seconds."""
    found = {
        "up": corner.rail_p_ohm(branch.rail_p) * load_f(branch, array_f, corner, corner.vdd),
        "down": corner.rail_n_ohm(branch.rail_n) * load_f(branch, array_f, corner, 0.0),
        "vcm": corner.vcm_ohm(branch.vcm_n, branch.vcm_p) * load_f(branch, array_f, corner, VCM_V),
    }
    if tracking_f is not None:
        found["track"] = corner.vcm_ohm(branch.vcm_n, branch.vcm_p) * load_f(branch, tracking_f, corner, VCM_V)
    return found


def slowest(branch, array_f, everywhere, event):
    return max(taus(branch, array_f, corner)[event] for corner in everywhere.values())


# sizing

def fit(trial, tau, target):
    """Switch of the kit's minimum length whose worst time constant is the target, or of the minimum width and a
    longer length where the minimum width would already be faster."""

    def excess_l(length):
        return math.log(tau(trial(Switch(MIN_W_UM, length))) / target)

    if excess_l(MIN_L_UM) < 0:
        if excess_l(MAX_L_UM) < 0:
            raise DacswError(f"a {MIN_W_UM:g} um switch is faster than {target * 1e9:g} ns even at "
                             f"l = {MAX_L_UM:g} um, the longest in the on-resistance tables")
        return Switch(MIN_W_UM, snap(brentq(excess_l, MIN_L_UM, MAX_L_UM, xtol=1e-5), NARROW_GRID_UM))

    def excess_w(width):
        return math.log(tau(trial(Switch(width))) / target)

    try:
        return Switch(drawable(brentq(excess_w, MIN_W_UM, 500.0, xtol=1e-5)))
    except ValueError:
        raise DacswError(f"no width up to 500 um gives {target * 1e9:g} ns") from None


def size_branch(array_f, everywhere):
    # each switch loads the others with its drain junction, so size them in turn until none moves
    branch = Branch(Switch(MIN_W_UM), Switch(MIN_W_UM), Switch(MIN_W_UM), Switch(MIN_W_UM))
    rail, vcm = RAIL_TAU_NS * 1e-9, VCM_TAU_NS * 1e-9
    for _ in range(PASSES):
        previous = branch
        branch = replace(branch, rail_n=fit(lambda s: replace(branch, rail_n=s),
                                            lambda b: slowest(b, array_f, everywhere, "down"), rail))
        branch = replace(branch, rail_p=fit(lambda s: replace(branch, rail_p=s),
                                            lambda b: slowest(b, array_f, everywhere, "up"), rail))

        def paired(switch):
            return replace(branch, vcm_n=switch, vcm_p=replace(switch, w_um=drawable(VCM_P_PER_N * switch.w_um)))

        vcm_n = fit(paired, lambda b: slowest(b, array_f, everywhere, "vcm"), vcm)
        branch = paired(vcm_n)
        if branch == previous:
            return branch
    raise DacswError(f"the switch sizes did not settle in {PASSES} passes")


def driver_um(gate_f, corner):
    """nmos width of the inverter whose input capacitance is the switch gate's divided by the fan-out."""
    target = gate_f / FAN_OUT

    def excess(width):
        n = Switch(width)
        p = Switch(drawable(DRIVER_P_PER_N * width))
        return corner.gate_f(corner.nmos, n, corner.vdd, 0.0) + corner.gate_f(corner.pmos, p, corner.vdd, 0.0) - target

    if excess(MIN_W_UM) >= 0:
        return MIN_W_UM
    return drawable(brentq(excess, MIN_W_UM, 500.0, xtol=1e-5))


def with_drivers(branch, corner, wiring_ff=None):
    """The branch with the drivers of its switch gates, each gate with its wiring in fF where given."""
    vdd = corner.vdd
    wiring_ff = wiring_ff or {}
    gates = {
        "rail_n": corner.gate_f(corner.nmos, branch.rail_n, vdd, 0.0),
        "rail_p": corner.gate_f(corner.pmos, branch.rail_p, vdd, 0.0),
        "vcm_n": corner.gate_f(corner.nmos, branch.vcm_n, vdd - VCM_V, VCM_V),
        "vcm_p": corner.gate_f(corner.pmos, branch.vcm_p, VCM_V, vdd - VCM_V),
    }
    return replace(branch, **{f"drive_{name}_um": driver_um(farads + wiring_ff.get(name, 0.0) * 1e-15, corner)
                              for name, farads in gates.items()})


def size(loads, everywhere, design=DESIGN_CORNER, gate_wiring_ff=GATE_WIRING_FF):
    if design not in everywhere:
        raise DacswError(f"no corner named {design}")
    try:
        return tuple(with_drivers(size_branch(array_f, everywhere), everywhere[design],
                                  {name: values[k] for name, values in gate_wiring_ff.items()})
                     for k, array_f in enumerate(loads.converting))
    except tables.TablesError as error:
        raise DacswError(str(error)) from None


def predict(sizes, loads, corner):
    """Time constants of every branch at one corner from that corner's own tables, in ns, with the loads in fF.

    track is the Ru Cu term of Eq. (10), the vcm gate on a bottom plate whose top plate is held by the sampling switch.
    """
    found = {"vdd": corner.vdd}
    rows = [taus(branch, array_f, corner, tracking_f)
            for branch, array_f, tracking_f in zip(sizes, loads.converting, loads.tracking)]
    for event in ("up", "down", "vcm", "track"):
        found[f"tau_{event}_ns"] = [row[event] * 1e9 for row in rows]
    for event, level in (("up", corner.vdd), ("down", 0.0), ("vcm", VCM_V)):
        found[f"load_{event}_ff"] = [load_f(branch, array_f, corner, level) * 1e15
                                     for branch, array_f in zip(sizes, loads.converting)]
    found["ru_cu_ns"] = max(found["tau_track_ns"])
    return found


def network_prediction(sizes, array_netlist, corner, cap, comparator_f, top_wiring_f, fit, branch=BRANCHES - 1):
    """Tails of one branch's bottom plate in ns, down through its rail nmos on the p side and up through its rail
    pmos on the n side, in the network of the array as drawn at a capacitance corner. The other bottom plates are
    held at vcm through their vcm gates, every plate carries its junctions and its wiring in the switch banks, and
    the top plates float with the comparator's input and the sampler's wiring on the high-side one.

    Eq. (11) takes the other plates as held at once. Where the vcm gates are slower than the rail switch (ss_cold)
    the plate first drives the series of the array with the plates that are not held yet, then their whole load."""
    found = {}
    try:
        ohms = [corner.vcm_ohm(plate.vcm_n, plate.vcm_p) for plate in sizes]
    except tables.TablesError as error:
        raise DacswError(f"branch {branch}: {error}") from None
    for event, side, level in (("down", "p", 0.0), ("up", "n", corner.vdd)):
        try:
            _, matrix = network.capacitance(array_netlist, side, cap)
            loads = [corner.junctions(plate, level if index == branch else VCM_V) + BOTTOM_WIRING_FF[index] * 1e-15
                     for index, plate in enumerate(sizes)]
            rail = (corner.rail_n_ohm(sizes[branch].rail_n) if event == "down"
                    else corner.rail_p_ohm(sizes[branch].rail_p))
            found[f"{event}_ns"] = network.branch_tau(matrix, branch, rail, ohms, loads,
                                                      comparator_f + top_wiring_f, fit) * 1e9
        except (network.NetworkError, tables.TablesError) as error:
            raise DacswError(f"branch {branch} {event}: {error}") from None
    return found


# gates and netlist

def inverter(name, out, source, n_um, p_um):
    return [Device(f"{name}P", PMOS, (out, source, "avdd", "avdd"), p_um, MIN_L_UM, fingers(p_um)),
            Device(f"{name}N", NMOS, (out, source, "avss", "avss"), n_um, MIN_L_UM, fingers(n_um))]


def nand(name, out, inputs):
    members = [Device(f"{name}P{index + 1}", PMOS, (out, gate, "avdd", "avdd"), LOGIC_P_UM, MIN_L_UM)
               for index, gate in enumerate(inputs)]
    chain = [out] + [f"{out}_{index + 1}" for index in range(len(inputs) - 1)] + ["avss"]
    members += [Device(f"{name}N{index + 1}", NMOS, (chain[index], gate, chain[index + 1], "avss"), LOGIC_N_UM,
                       MIN_L_UM) for index, gate in enumerate(inputs)]
    return members


def nor(name, out, inputs):
    chain = ["avdd"] + [f"{out}_{index + 1}" for index in range(len(inputs) - 1)] + [out]
    members = [Device(f"{name}P{index + 1}", PMOS, (chain[index + 1], gate, chain[index], "avdd"), LOGIC_P_UM, MIN_L_UM)
               for index, gate in enumerate(inputs)]
    members += [Device(f"{name}N{index + 1}", NMOS, (out, gate, "avss", "avss"), LOGIC_N_UM, MIN_L_UM)
                for index, gate in enumerate(inputs)]
    return members


def switch_device(name, model, nets, switch):
    return Device(name, model, nets, switch.w_um, switch.l_um, switch.fingers)


def stages(n_um, inverting=True):
    """nmos widths of a tapered chain from a logic gate to a driver of n_um, an odd count of stages where the chain
    inverts as one inverter does and an even count where it does not, the count whose step is nearest FAN_OUT."""
    ratio = n_um / LOGIC_N_UM
    count = 1 if inverting else 2
    while ratio > 1 and abs(math.log(ratio) / (count + 2) - math.log(FAN_OUT)) < abs(math.log(ratio) / count
                                                                                    - math.log(FAN_OUT)):
        count += 2
    step = ratio ** (1 / count)
    return [max(MIN_W_UM, drawable(LOGIC_N_UM * step ** (index + 1))) for index in range(count - 1)] + [n_um]


def driver(name, out, source, n_um, inverting=True):
    """The switch gate's driver behind its taper from the logic."""
    widths = stages(n_um, inverting)
    nets = [source] + [f"{out}_t{index + 1}" for index in range(len(widths) - 1)] + [out]
    members = []
    for index, width in enumerate(widths):
        suffix = "" if index == len(widths) - 1 else f"T{index + 1}"
        members += inverter(f"{name}{suffix}", nets[index + 1], nets[index], width,
                            max(MIN_W_UM, drawable(DRIVER_P_PER_N * width)))
    return members


def decode(k):
    """Gates shared by both sides of branch k: up drives bot_p to avdd and bot_n to avss, dn the reverse."""
    return [
        *inverter(f"XH{k}", f"hib{k}", f"hi{k}", LOGIC_N_UM, LOGIC_P_UM),
        *inverter(f"XL{k}", f"lob{k}", f"lo{k}", LOGIC_N_UM, LOGIC_P_UM),
        *nand(f"XU{k}", f"upb{k}", ("conv", f"hi{k}", f"lob{k}")),
        *nand(f"XD{k}", f"dnb{k}", ("conv", f"lo{k}", f"hib{k}")),
        *inverter(f"XUI{k}", f"up{k}", f"upb{k}", LOGIC_N_UM, LOGIC_P_UM),
        *inverter(f"XDI{k}", f"dn{k}", f"dnb{k}", LOGIC_N_UM, LOGIC_P_UM),
        *nand(f"XR{k}", f"rail{k}", (f"upb{k}", f"dnb{k}")),
    ]


def plate(k, side, branch):
    """Switches and drivers of one bottom plate. Each rail switch turns on only once the other rail switch's gate has
    turned it off, so the two never conduct together."""
    s = side.upper()
    plate_net = f"bot_{side}{k}"
    pull_up, pull_down = (f"upb{k}", f"dn{k}") if side == "p" else (f"dnb{k}", f"up{k}")
    gate_p, gate_n = f"gp{side}{k}", f"gn{side}{k}"
    return [
        *nor(f"XPU{s}{k}", f"pu{side}{k}", (pull_up, gate_n)),
        *driver(f"XDP{s}{k}", gate_p, f"pu{side}{k}", branch.drive_rail_p_um),
        *nand(f"XPD{s}{k}", f"pd{side}{k}", (pull_down, gate_p)),
        *driver(f"XDN{s}{k}", gate_n, f"pd{side}{k}", branch.drive_rail_n_um),
        *driver(f"XDM{s}{k}", f"gm{side}{k}", f"rail{k}", branch.drive_vcm_n_um),
        *driver(f"XDMB{s}{k}", f"gmb{side}{k}", f"rail{k}", branch.drive_vcm_p_um, inverting=False),
        switch_device(f"XSP{s}{k}", PMOS, (plate_net, gate_p, "avdd", "avdd"), branch.rail_p),
        switch_device(f"XSN{s}{k}", NMOS, (plate_net, gate_n, "avss", "avss"), branch.rail_n),
        switch_device(f"XSMN{s}{k}", NMOS, (plate_net, f"gm{side}{k}", "vcm", "avss"), branch.vcm_n),
        switch_device(f"XSMP{s}{k}", PMOS, (plate_net, f"gmb{side}{k}", "vcm", "avdd"), branch.vcm_p),
    ]


def devices(sizes):
    groups = []
    for k, branch in enumerate(sizes):
        groups.append((f"branch {k} decode", decode(k)))
        for side in SIDES:
            groups.append((f"bot_{side}{k}", plate(k, side, branch)))
    return groups


def netlist(sizes, source="wetcap"):
    return subcircuit("dacsw", PORTS, [
        f"dacsw: bottom-plate switch banks written by {source} from the on-resistance tables and the split array",
        f"rails {RAIL_TAU_NS:g} ns and vcm {VCM_TAU_NS:g} ns on every branch at the slowest corner",
    ], devices(sizes))


# files

def design(array=ARRAY, folder="build/tables", limits="signoff/sar10.limits.toml", comparator_path=COMPARATOR):
    everywhere = corners(folder, limits)
    loads = array_loads(array, comparator_load(comparator_path))
    sizes = size(loads, everywhere)
    try:
        predictions = {name: predict(sizes, loads, corner) for name, corner in everywhere.items()}
    except tables.TablesError as error:
        raise DacswError(str(error)) from None
    return sizes, loads, predictions


def write(out="build", array=ARRAY, folder=None, limits="signoff/sar10.limits.toml", comparator_path=None):
    out = Path(out)
    sizes, loads, predictions = design(array, folder or out / "tables", limits,
                                       comparator_path or out / "comparator" / "design.json")
    files.write_text(out / "netlist" / "dacsw.spice", netlist(sizes))
    record = {
        "sizes": [asdict(branch) for branch in sizes],
        "load": {"bottom_wiring_ff": list(BOTTOM_WIRING_FF), "gate_wiring_ff": GATE_WIRING_FF,
                 "converting_ff": [value * 1e15 for value in loads.converting],
                 "tracking_ff": [value * 1e15 for value in loads.tracking],
                 "comparator_ff": loads.comparator * 1e15},
        "prediction": predictions,
    }
    files.write_text(out / "dacsw" / "design.json", json.dumps(record, indent=1) + "\n")
    return sizes, loads, predictions


def read(path="build/dacsw/design.json"):
    try:
        record = json.loads(Path(path).read_text())
        sizes = tuple(
            Branch(**{key: Switch(**value) if isinstance(value, dict) else value for key, value in entry.items()})
            for entry in record["sizes"])
        loads = Loads(tuple(value * 1e-15 for value in record["load"]["converting_ff"]),
                      tuple(value * 1e-15 for value in record["load"]["tracking_ff"]),
                      float(record["load"]["comparator_ff"]) * 1e-15)
        return sizes, loads, record["prediction"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DacswError(f"{path}: cannot read the switch-bank design ({error})") from None
