import dataclasses
import functools
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import comparator, dacsw, extracted, files, fullscale, kit, network, nodal, ron, tables
from .parts import Device, snap, subcircuit

BOLTZMANN = 1.380649e-23
PORTS = ("vip", "vin", "top_p", "top_n", "lowtop_p", "lowtop_n", "vcm", "trk", "avdd", "avss")
SIDES = (("p", "vip"), ("n", "vin"))
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

VCM_V = 0.6
TRACK_NS = 50.0
SETTLE_LSB = 0.25
CONVERSION_NS = 150.0
DROOP_LSB = 0.25
SETTLE_SHARE = 0.8
DROOP_SHARE = 0.8
CODES = 1024
BACKOFF_DB = 0.5
SWITCH_L_UM = 0.13
MIN_W_UM = 0.15

BOOST_SHARE = 0.85
DELAY_L_UM = 1.0
# z is held at y only while the switch is off; a weak device, because it fights the pull-down of z for a moment
# as the switch turns on and drains the boost capacitor through it
ZP_L_UM = 0.5
# wiring of g and y to nodes outside them, as extracted from the layout of 0797239 (12.5 fF and 7.7 fF), taken into
# the sizing ahead of the layout; the bench's prediction reads the extraction that it runs on
ISLAND_WIRING_F = (12.5e-15, 7.7e-15)
RESET_CONSTANTS = 10

# fixed widths of the bootstrap network, in um
BOOT_W = {"xi": 1.0, "x0": 0.5, "yc": 0.5, "gy": 1.0, "zp": 0.3, "zn": 0.6, "zg": 0.3,
          "g1": 1.0, "g0": 1.0, "np": 0.3, "mid": 1.0}
INVERTER_W = {"n": 0.5, "p": 1.0}


class SamplerError(Exception):
    pass


@dataclass(frozen=True)
class Sizes:
    switch_w_um: float
    boost_side_um: float
    reset_n_w_um: float
    reset_p_w_um: float

    # the two series halves of the T switch each take twice the width of the one switch they replace
    @property
    def half_w_um(self):
        return snap(2 * self.switch_w_um)


@dataclass(frozen=True)
class Array:
    """Capacitance of one side's top plates, from the extracted array and the comparator's input."""
    track: float
    hold: float
    lowtop: float
    bridge: float

    @classmethod
    def read(cls, path, comparator_f, side="p", cap="typ"):
        """The top plates of one side with the MIM at a capacitance corner, the wiring having none, and the
        comparator's input capacitance on the high-side top plate."""
        try:
            parsed = extracted.netlist(path, cap)
        except extracted.NetlistError as error:
            raise SamplerError(str(error)) from None
        capacitors = parsed.wiring + parsed.devices
        top, low = f"top_{side}", f"lowtop_{side}"

        def touching(net):
            return sum(value for a, b, value in capacitors if net in (a, b) and a != b)

        bridge = sum(value for a, b, value in capacitors if {a, b} == {top, low})
        if not bridge:
            raise SamplerError(f"{path}: no capacitance between {top} and {low}")
        track = touching(top) + comparator_f
        lowtop = touching(low)
        hold = track - bridge + bridge * (lowtop - bridge) / lowtop
        return cls(track, hold, lowtop, bridge)


class Corner:
    def __init__(self, entry, folder="build/tables"):
        self.name = entry["name"]
        self.vdd = entry["vdd"]
        self.temp = entry["temp"]
        self.cap = entry["cap"]
        self.nmos = ron.load(self.name, NMOS, folder)
        self.pmos = ron.load(self.name, PMOS, folder)


def corners(folder="build/tables", limits="signoff/sar10.limits.toml"):
    return {entry["name"]: Corner(entry, folder) for entry in tables.read_corners(limits)}


def amplitude(corner, gain):
    """Peak of one side's input about vcm, 0.5 dB below the corner's full scale."""
    return fullscale.peak(2 * gain * corner.vdd, BACKOFF_DB) / 2


def lsb(corner, gain):
    return 2 * gain * corner.vdd / CODES


@dataclass(frozen=True)
class Island:
    """Capacitance on the boosted gate (g) and the top of the boost capacitor (y), besides the capacitor itself.

    The parts to fixed nodes start from 0 V on g and from vdd on y when the switch turns on, and the parts to
    the channels, x and z follow the input, so the boost falls as the input rises.
    """
    fixed_g: float
    fixed_y: float
    following: float

    def boost(self, cb, vdd, vin):
        charge = (cb + self.fixed_y) * vdd - (self.following + self.fixed_g + self.fixed_y) * vin
        return charge / (cb + self.fixed_g + self.fixed_y + self.following)


def island(sizes, corner, wiring=ISLAND_WIRING_F):
    n, p = corner.nmos, corner.pmos
    vgs = corner.vdd
    following = sum(n.gate_f(width, vgs, VCM_V, SWITCH_L_UM)
                    for width in (sizes.half_w_um, sizes.half_w_um, BOOT_W["xi"], BOOT_W["zg"]))
    following += p.gate_f(BOOT_W["gy"], vgs, 0.0, SWITCH_L_UM)
    following += p.junction_f(BOOT_W["zp"], 0.0, 0.0, ZP_L_UM) + p.gate_f(BOOT_W["zp"], 0.0, 0.0, ZP_L_UM) / 2
    fixed_g = n.junction_f(BOOT_W["g1"], 0.0, 0.0, SWITCH_L_UM) + n.gate_f(BOOT_W["g1"], 0.0, 0.0, SWITCH_L_UM) / 2
    fixed_y = p.junction_f(BOOT_W["yc"], 0.0, 0.0, SWITCH_L_UM) + p.gate_f(BOOT_W["yc"], 0.0, 0.0, SWITCH_L_UM) / 2
    return Island(fixed_g + wiring[0], fixed_y + wiring[1], following)


def boost_f(sizes):
    return kit.mim_cap_ff(sizes.boost_side_um, sizes.boost_side_um) * 1e-15


def boosted_vgs(sizes, corner, vin, wiring=ISLAND_WIRING_F):
    return island(sizes, corner, wiring).boost(boost_f(sizes), corner.vdd, vin)


def switch_ohm(sizes, corner, vin, wiring=ISLAND_WIRING_F):
    """Both series halves of the T switch at the gate drive that the boost leaves at this input."""
    return 2 * corner.nmos.ohm(sizes.half_w_um, boosted_vgs(sizes, corner, vin, wiring), vin, SWITCH_L_UM)


def leakage_a(sizes, corner, gain):
    """Off current of the inner half while its top plate is held at the bottom of the input range.

    The outer half leaks into the middle node, which is held at vcm, so only the inner half discharges the
    plate. Its gate is at 0 V and its source, the plate, sits vcm - A above it, which is what keeps it off.
    """
    peak = amplitude(corner, gain)
    return corner.nmos.leakage_a(sizes.half_w_um, peak, SWITCH_L_UM, lift=VCM_V - peak)


def predict(sizes, corner, array, gain, vcm_tau, wiring=ISLAND_WIRING_F, top_wiring=0.0):
    """Figures of one corner. The input settles to the top of its range through the weaker switch, whose source
    sits highest, and to the bottom through the stronger one, so the two sides of a step settle apart."""
    peak = amplitude(corner, gain)
    ctotal = array.track + top_wiring
    rise_ohm = switch_ohm(sizes, corner, VCM_V + peak, wiring)
    fall_ohm = switch_ohm(sizes, corner, VCM_V - peak, wiring)
    rise, fall = rise_ohm * ctotal + vcm_tau, fall_ohm * ctotal + vcm_tau
    settle = rise * math.log(4 * peak / (SETTLE_LSB * lsb(corner, gain)))
    droop = leakage_a(sizes, corner, gain) * CONVERSION_NS * 1e-9 / array.hold / lsb(corner, gain)
    ktc = math.sqrt(2 * BOLTZMANN * (corner.temp + 273.15) / ctotal)
    return {
        "boost_top_v": boosted_vgs(sizes, corner, VCM_V + peak, wiring),
        "boost_bottom_v": boosted_vgs(sizes, corner, VCM_V - peak, wiring),
        "rise_ohm": rise_ohm,
        "fall_ohm": fall_ohm,
        "ctotal_ff": ctotal * 1e15,
        "tau_rise_ns": rise * 1e9,
        "tau_fall_ns": fall * 1e9,
        "ru_cu_ns": vcm_tau * 1e9,
        "settle_ns": settle * 1e9,
        "leakage_na": leakage_a(sizes, corner, gain) * 1e9,
        "droop_lsb": droop,
        "ktc_uv": ktc * 1e6,
        "lsb_mv": lsb(corner, gain) * 1e3,
        "amplitude_v": peak,
    }


def size(corner_set, arrays, gains, vcm_tau):
    """The narrowest switch that settles in a share of the tracking time, its boost capacitor and the reset gate."""
    reset = reset_widths(corner_set, arrays)

    @functools.lru_cache(maxsize=None)
    def sizes_at(width):
        return Sizes(snap(width), boost_side(width), *reset)

    def boost_side(width):
        trial = Sizes(snap(width), 1.0, 0.0, 0.0)
        for side in np.arange(2.0, 30.0, 0.05):
            trial = dataclasses.replace(trial, boost_side_um=snap(float(side)))
            if all(boosted_vgs(trial, corner, VCM_V + amplitude(corner, gains[name])) >= BOOST_SHARE * corner.vdd
                   for name, corner in corner_set.items()):
                return trial.boost_side_um
        raise SamplerError("no boost capacitor up to 30 um a side lifts the gate to "
                           f"{BOOST_SHARE:.0%} of the supply at the top of the input range")

    def settles(width):
        sizes = sizes_at(width)
        return all(predict(sizes, corner, arrays[name], gains[name], vcm_tau[name])["settle_ns"] <= SETTLE_SHARE * TRACK_NS
                   for name, corner in corner_set.items())

    def droops(width):
        sizes = sizes_at(width)
        return max(predict(sizes, corner, arrays[name], gains[name], vcm_tau[name])["droop_lsb"]
                   for name, corner in corner_set.items())

    widths = [snap(float(width)) for width in np.arange(MIN_W_UM, 4.0, 0.005)]
    if not settles(widths[-1]):
        raise SamplerError(f"no switch up to 4 um settles within {SETTLE_SHARE:.0%} of {TRACK_NS:g} ns at every corner")
    width = widths[first(widths, settles)]
    if droops(width) > DROOP_SHARE * DROOP_LSB:
        raise SamplerError(f"the narrowest switch that settles, {width:.3f} um, droops {droops(width):.3f} LSB, "
                           f"past {DROOP_SHARE:.0%} of {DROOP_LSB} LSB")
    return sizes_at(width)


def first(values, passes):
    """Index of the first value that passes, for a test that, once passed, passes for every later value."""
    low, high = 0, len(values)
    while low < high:
        middle = (low + high) // 2
        if passes(values[middle]):
            high = middle
        else:
            low = middle + 1
    return low


def reset_widths(corner_set, arrays):
    """Transmission gate that brings the low-side top plate to vcm with ten time constants in the tracking time.

    The bridge passes about a sixteenth of what is left on the low-side plate to the comparator, so ten time
    constants bring a swing of vcm down to 0.05 LSB there.
    """
    for width in np.arange(MIN_W_UM, 20.0, 0.05):
        n_w, p_w = snap(float(width)), snap(2 * float(width))
        trial = Sizes(0.0, 0.0, n_w, p_w)
        worst = max(arrays[name].lowtop * reset_ohm(trial, corner) for name, corner in corner_set.items())
        if worst <= TRACK_NS * 1e-9 / RESET_CONSTANTS:
            return n_w, p_w
    raise SamplerError("no reset switch up to 20 um reaches vcm in time")


# devices and netlist

def devices(sizes):
    def nmos(name, nets, w, l=SWITCH_L_UM, bulk="avss"):
        return Device(name, NMOS, (*nets, bulk), w, l)

    def pmos(name, nets, w, l=SWITCH_L_UM, bulk="avdd"):
        return Device(name, PMOS, (*nets, bulk), w, l)

    w = BOOT_W
    # the middle node is held by a transmission gate: an nmos alone, with 0.54 V of drive at ss_cold, left it
    # settling for 40 ns after the opening and coupled 0.02 LSB into the held plate
    groups = [("track and hold drive; the middle nodes are held at vcm only once the gates have fallen", [
        pmos("XI1", ("trkb", "trk", "avdd"), INVERTER_W["p"]),
        nmos("XI2", ("trkb", "trk", "avss"), INVERTER_W["n"]),
        pmos("XI3", ("hd1", "trkb", "avdd"), INVERTER_W["p"], DELAY_L_UM),
        nmos("XI4", ("hd1", "trkb", "avss"), INVERTER_W["n"], DELAY_L_UM),
        pmos("XI5", ("hd", "hd1", "avdd"), INVERTER_W["p"], DELAY_L_UM),
        nmos("XI6", ("hd", "hd1", "avss"), INVERTER_W["n"], DELAY_L_UM),
        pmos("XI7", ("hdb", "hd", "avdd"), INVERTER_W["p"]),
        nmos("XI8", ("hdb", "hd", "avss"), INVERTER_W["n"]),
    ])]
    for side, source in SIDES:
        def net(name):
            return f"{name}_{side}"

        y, g, x, z, n1, mid = (net(name) for name in ("y", "g", "x", "z", "n1", "mid"))
        groups.append((f"bootstrapped T switch, {source} to top_{side}", [
            nmos(f"XMS1{side}", (mid, g, source), sizes.half_w_um),
            nmos(f"XMS2{side}", (f"top_{side}", g, mid), sizes.half_w_um),
            nmos(f"XMM{side}", (mid, "hd", "vcm"), w["mid"]),
            pmos(f"XMMP{side}", (mid, "hdb", "vcm"), w["mid"]),
            Device(f"XCB{side}", "cap_cmim", (y, x), sizes.boost_side_um, sizes.boost_side_um),
            nmos(f"XMXI{side}", (x, g, source), w["xi"]),
            nmos(f"XMX0{side}", (x, "trkb", "avss"), w["x0"]),
            pmos(f"XMYC{side}", (y, g, "avdd"), w["yc"], bulk=y),
            pmos(f"XMGY{side}", (g, z, y), w["gy"], bulk=y),
            pmos(f"XMZP{side}", (z, g, y), w["zp"], ZP_L_UM, bulk=y),
            nmos(f"XMZN{side}", (z, "trk", x), w["zn"]),
            nmos(f"XMZG{side}", (z, g, x), w["zg"]),
            nmos(f"XMG1{side}", (g, "avdd", n1), w["g1"]),
            nmos(f"XMG0{side}", (n1, "trkb", "avss"), w["g0"]),
            pmos(f"XMNP{side}", (n1, "trkb", "avdd"), w["np"]),
        ]))
        groups.append((f"low-side top plate reset, opened with trk", [
            nmos(f"XMRN{side}", (f"lowtop_{side}", "trk", "vcm"), sizes.reset_n_w_um),
            pmos(f"XMRP{side}", (f"lowtop_{side}", "trkb", "vcm"), sizes.reset_p_w_um),
        ]))
    return groups


def netlist(sizes, source="wetcap"):
    return subcircuit("sampler", PORTS, [
        f"sampler: bootstrapped T switches, {sizes.half_w_um:g} um halves, low-side top plate reset to vcm",
        f"written by {source} from the on-resistance tables and the extracted array",
    ], devices(sizes))


# files

def vcm_taus(path, corner_set):
    """The Ru Cu term of Eq. (10) at each corner, the slowest branch of the switch banks with its top plate held."""
    try:
        prediction = json.loads(Path(path).read_text())["prediction"]
        return {name: prediction[name]["ru_cu_ns"] * 1e-9 for name in corner_set}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SamplerError(f"{path}: no Ru Cu of the switch banks ({error})") from None


def comparator_loads(path, names, total="input_ff"):
    """The comparator's input capacitance at each corner from its record, near a decision (input_ff) or at the
    full-scale input (full_scale_ff)."""
    try:
        return {name: comparator.input_f(path, name, total) for name in names}
    except comparator.ComparatorError as error:
        raise SamplerError(str(error)) from None


def design(array_path="build/extracted/cdac.spice", folder="build/tables", limits="signoff/sar10.limits.toml",
           switches="build/dacsw/design.json", comparator_path="build/comparator/design.json"):
    corner_set = corners(folder, limits)
    vcm_tau = vcm_taus(switches, corner_set)
    # the plates settle and hold against the comparator as it is near a decision, and the full scale is set by the
    # charge that it takes at the full-scale input
    loads = comparator_loads(comparator_path, corner_set)
    full_scale = comparator_loads(comparator_path, corner_set, "full_scale_ff")
    arrays = {name: Array.read(array_path, loads[name], cap=corner.cap) for name, corner in corner_set.items()}
    try:
        gains = {name: float(nodal.differential_weights(nodal.sides(array_path, corner=corner.cap, one_bridge=False),
                                                        load=full_scale[name]).sum())
                 for name, corner in corner_set.items()}
    except (extracted.NetlistError, ValueError) as error:
        raise SamplerError(f"{array_path}: {error}") from None
    sizes = size(corner_set, arrays, gains, vcm_tau)
    prediction = {name: predict(sizes, corner, arrays[name], gains[name], vcm_tau[name])
                  for name, corner in corner_set.items()}
    return sizes, arrays, gains, prediction


def write(out="build", array_path=None, folder=None, limits="signoff/sar10.limits.toml", switches=None,
          comparator_path=None):
    out = Path(out)
    sizes, arrays, gains, prediction = design(array_path or out / "extracted" / "cdac.spice", folder or out / "tables",
                                              limits, switches or out / "dacsw" / "design.json",
                                              comparator_path or out / "comparator" / "design.json")
    files.write_text(out / "netlist" / "sampler.spice", netlist(sizes))
    record = {"sizes": dataclasses.asdict(sizes), "array": {name: dataclasses.asdict(array) for name, array in arrays.items()},
              "gain": gains, "prediction": prediction}
    files.write_text(out / "sampler" / "design.json", json.dumps(record, indent=1) + "\n")
    return sizes, prediction


def reset_ohm(sizes, corner):
    return 1 / (1 / corner.nmos.ohm(sizes.reset_n_w_um, corner.vdd - VCM_V, VCM_V, SWITCH_L_UM)
                + 1 / corner.pmos.ohm(sizes.reset_p_w_um, VCM_V, corner.vdd - VCM_V, SWITCH_L_UM))


def extracted_prediction(netlist, array_netlist, corner_name, fit, root="."):
    """The prediction of one corner with the wiring of the boosted nodes and of the top plates read from a netlist
    of the sampler (a schematic has none), and the tail of each side of a sampling step from the network of the
    array as drawn, its bottom plates held by the switch banks.

    The sum of Eq. (10) takes the bottom plates' time constant whole, while in the network it partly overlaps the
    switch's. The difference is largest at ss_cold, where the vcm gates are slowest.
    """
    root = Path(root)
    sizes, record = read(root / "build" / "sampler" / "design.json")
    try:
        wiring = tuple(sum(extracted.net_wiring(netlist, f"{name}_{side}", (f"g_{side}", f"y_{side}"))
                           for side, _ in SIDES) / 2 for name in ("g", "y"))
        top = sum(extracted.net_wiring(netlist, f"top_{side}") for side, _ in SIDES) / 2
    except extracted.NetlistError as error:
        raise SamplerError(str(error)) from None
    limits = root / "signoff" / "sar10.limits.toml"
    corner_set = corners(root / "build" / "tables", limits)
    if corner_name not in corner_set:
        raise SamplerError(f"no corner named {corner_name}")
    corner = corner_set[corner_name]
    array = Array(**record["array"][corner_name])
    found = predict(sizes, corner, array, record["gain"][corner_name], record["prediction"][corner_name]["ru_cu_ns"] * 1e-9,
                    wiring, top)

    entry = next(entry for entry in tables.read_corners(limits) if entry["name"] == corner_name)
    try:
        banks, _, _ = dacsw.read(root / "build" / "dacsw" / "design.json")
        held = dacsw.Corner(entry, root / "build" / "tables")
        ohms = [held.vcm_ohm(branch.vcm_n, branch.vcm_p) for branch in banks]
        loads = [held.junctions(branch, VCM_V) for branch in banks]
        _, matrix = network.capacitance(array_netlist, "p", entry["cap"])
        top_load = comparator_loads(root / "build" / "comparator" / "design.json", [corner_name])[corner_name] + top
        for side in ("rise", "fall"):
            found[f"net_{side}_ns"] = network.sampling_tau(matrix, found[f"{side}_ohm"], ohms, loads,
                                                           reset_ohm(sizes, corner), top_load, fit) * 1e9
    except (dacsw.DacswError, network.NetworkError) as error:
        raise SamplerError(str(error)) from None
    found.update({"g_wiring_ff": wiring[0] * 1e15, "y_wiring_ff": wiring[1] * 1e15, "top_wiring_ff": top * 1e15})
    return found


def read(path="build/sampler/design.json"):
    try:
        record = json.loads(Path(path).read_text())
        return Sizes(**record["sizes"]), record
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SamplerError(f"{path}: cannot read the sampler design ({error})") from None
