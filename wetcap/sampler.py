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
NMOS, PMOS, HV_NMOS = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos"
# the input-side half takes its gate from the input and the top-side half from its top plate
NETWORKS = ("input", "top")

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
# hd follows trk through one slow inverter and one quicker one, enough for the gates to fall first at every corner
# while the middle node is back at vcm before the hold bench starts to read the plates
DELAY_L_UM = (1.0, 0.5)
# z is held at y only while the switch is off; a weak device, because it fights the pull-down of z for a moment
# as the switch turns on and drains the boost capacitor through it
ZP_L_UM = 0.5
# the gate's discharge device holds the boosted gate, up to 2.2 V, against a source that falls to avss, so it is
# a thick-oxide device
DISCHARGE_L_UM = 0.45
DISCHARGE_FINGERS = 2
# the tables hold lv devices only; a transient of the kit's models puts 0.53 of an lv nmos drain of the same width
# on the thick-oxide drain with 1.2 to 2.2 V on it and its gate at the supply, at tt, ss_cold and ff_cold alike
THICK_DRAIN_SHARE = 0.53
# wiring of each network's g and y to nodes outside them, as extracted from the layout with two networks a side,
# taken into the sizing ahead of the layout; the bench's prediction reads the extraction that it runs on
ISLAND_WIRING_F = {"input": (20.8e-15, 12.1e-15), "top": (17.8e-15, 13.6e-15)}
RESET_CONSTANTS = 10

# fixed widths of the two bootstrap networks, in um
BOOT_W = {
    # the gate follows a falling input through x, and a full-scale step falls in 0.1 ns
    "input": {"xi": 4.0, "x0": 0.5, "yc": 0.5, "gy": 1.0, "zp": 0.3, "zn": 0.6, "zg": 0.3,
              "g1": 4.0, "g0": 1.0, "np": 0.3},
    # the top plate's network follows the plate through a narrow device, which leaks into x while the switch is off
    # and which draws charge from the plate while x is dragged down at the opening; its g drags y less through a
    # narrow pmos, so g falls ahead of y there
    "top": {"xi": 0.3, "x0": 0.5, "yc": 0.5, "gy": 0.4, "zp": 0.3, "zn": 0.6, "zg": 0.3,
            "g1": 6.0, "g0": 1.0, "np": 0.3},
}
MID_W = 2.0
INVERTER_W = {"n": 0.5, "p": 1.0}


class SamplerError(Exception):
    pass


@dataclass(frozen=True)
class Sizes:
    switch_w_um: float
    boost_side_um: float
    boost_top_side_um: float
    reset_n_w_um: float
    reset_p_w_um: float

    def side_um(self, half):
        return self.boost_side_um if half == "input" else self.boost_top_side_um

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


def island(sizes, corner, half="input", wiring=ISLAND_WIRING_F):
    """The island of one network. Each drives one half of the T switch, and the top plate's network follows the plate
    through its own narrow device."""
    n, p = corner.nmos, corner.pmos
    w = BOOT_W[half]
    vgs = corner.vdd
    following = sum(n.gate_f(width, vgs, VCM_V, SWITCH_L_UM) for width in (sizes.half_w_um, w["xi"], w["zg"]))
    following += p.gate_f(w["gy"], vgs, 0.0, SWITCH_L_UM)
    following += p.junction_f(w["zp"], 0.0, 0.0, ZP_L_UM) + p.gate_f(w["zp"], 0.0, 0.0, ZP_L_UM) / 2
    drain = n.junction_f(w["g1"], 0.0, 0.0, SWITCH_L_UM) + n.gate_f(w["g1"], 0.0, 0.0, SWITCH_L_UM) / 2
    fixed_g = THICK_DRAIN_SHARE * drain
    fixed_y = p.junction_f(w["yc"], 0.0, 0.0, SWITCH_L_UM) + p.gate_f(w["yc"], 0.0, 0.0, SWITCH_L_UM) / 2
    g_wiring, y_wiring = wiring[half]
    return Island(fixed_g + g_wiring, fixed_y + y_wiring, following)


def boost_f(sizes, half="input"):
    side = sizes.side_um(half)
    return kit.mim_cap_ff(side, side) * 1e-15


def boosted_vgs(sizes, corner, vin, half="input", wiring=ISLAND_WIRING_F):
    return island(sizes, corner, half, wiring).boost(boost_f(sizes, half), corner.vdd, vin)


def switch_ohm(sizes, corner, vin, wiring=ISLAND_WIRING_F):
    """Both series halves of the T switch, settled at this input, each at the gate drive that its own boost leaves."""
    return sum(corner.nmos.ohm(sizes.half_w_um, boosted_vgs(sizes, corner, vin, half, wiring), vin, SWITCH_L_UM)
               for half in NETWORKS)


def leakage_a(sizes, corner, gain):
    """Current that changes the held differential top plate, one plate at each end of the input range.

    The outer half leaks into the middle node, which is held at vcm, so the inner half charges the plate at the
    bottom of the range, its gate at 0 V and its source, the plate, vcm - A above it. The top network's follower
    drains the plate at the top of the range into its x, which sits at avss, with no lift. Both move the
    difference the same way. The follower's drain voltage is taken at the table's highest point.
    """
    peak = amplitude(corner, gain)
    inner = corner.nmos.leakage_a(sizes.half_w_um, peak, SWITCH_L_UM, lift=VCM_V - peak)
    follower = corner.nmos.leakage_a(BOOT_W["top"]["xi"], min(VCM_V + peak, max(corner.nmos.leak_vds)), SWITCH_L_UM)
    return inner + follower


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
        "boost_top_v": min(boosted_vgs(sizes, corner, VCM_V + peak, half, wiring) for half in NETWORKS),
        "boost_bottom_v": min(boosted_vgs(sizes, corner, VCM_V - peak, half, wiring) for half in NETWORKS),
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
        return Sizes(snap(width), boost_side(width, "input"), boost_side(width, "top"), *reset)

    def boost_side(width, half):
        for side in np.arange(2.0, 30.0, 0.05):
            trial = Sizes(snap(width), snap(float(side)), snap(float(side)), 0.0, 0.0)
            if all(boosted_vgs(trial, corner, VCM_V + amplitude(corner, gains[name]), half)
                   >= BOOST_SHARE * corner.vdd for name, corner in corner_set.items()):
                return trial.side_um(half)
        raise SamplerError(f"no boost capacitor up to 30 um a side lifts the gate of the {half} half to "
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
        trial = Sizes(0.0, 0.0, 0.0, n_w, p_w)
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

    def bootstrap(side, half, reference, holds):
        """One network: the capacitor charged to avdd while the switch is off, put between the reference and g
        while it is on, and the gate's discharge path with its middle node held at avdd while it is on."""
        tag = "" if half == "input" else "top"
        stem = "" if half == "input" else "T"

        def net(name):
            return f"{name}{tag}_{side}"

        def name(device):
            return f"{device}{stem}{side}"

        y, x, z, n1, g = (net(node) for node in ("y", "x", "z", "n1", "g"))
        w = BOOT_W[half]
        side_um = sizes.side_um(half)
        return [
            Device(name("XCB"), "cap_cmim", (y, x), side_um, side_um),
            nmos(name("XMXI"), (x, g, reference), w["xi"]),
            *(nmos(name(device), (x, gate, "avss"), w["x0"]) for device, gate in holds),
            pmos(name("XMYC"), (y, g, "avdd"), w["yc"], bulk=y),
            pmos(name("XMGY"), (g, z, y), w["gy"], bulk=y),
            pmos(name("XMZP"), (z, g, y), w["zp"], ZP_L_UM, bulk=y),
            nmos(name("XMZN"), (z, "trk", x), w["zn"]),
            nmos(name("XMZG"), (z, g, x), w["zg"]),
            Device(name("XMG1"), HV_NMOS, (g, "avdd", n1, "avss"), w["g1"], DISCHARGE_L_UM, DISCHARGE_FINGERS),
            nmos(name("XMG0"), (n1, "trkb", "avss"), w["g0"]),
            pmos(name("XMNP"), (n1, "trkb", "avdd"), w["np"]),
        ]

    groups = [("track and hold drive; hd rises once the gates have fallen and falls once they have risen", [
        pmos("XI1", ("trkb", "trk", "avdd"), INVERTER_W["p"]),
        nmos("XI2", ("trkb", "trk", "avss"), INVERTER_W["n"]),
        pmos("XI3", ("hd1", "trkb", "avdd"), INVERTER_W["p"], DELAY_L_UM[0]),
        nmos("XI4", ("hd1", "trkb", "avss"), INVERTER_W["n"], DELAY_L_UM[0]),
        pmos("XI5", ("hd", "hd1", "avdd"), INVERTER_W["p"], DELAY_L_UM[1]),
        nmos("XI6", ("hd", "hd1", "avss"), INVERTER_W["n"], DELAY_L_UM[1]),
        pmos("XI7", ("hdb", "hd", "avdd"), INVERTER_W["p"]),
        nmos("XI8", ("hdb", "hd", "avss"), INVERTER_W["n"]),
    ])]
    for side, source in SIDES:
        def net(name):
            return f"{name}_{side}"

        top, mid = f"top_{side}", net("mid")
        # the middle node's gate is two in series, so trk releases it at once and hd holds it only once the gates
        # have fallen; the devices on hd sit next to the middle node, so their shared node stays at vcm
        groups.append((f"T switch, {source} to {top}, each half on a gate of its own", [
            nmos(f"XMS1{side}", (mid, net("g"), source), sizes.half_w_um),
            nmos(f"XMS2{side}", (top, net("gtop"), mid), sizes.half_w_um),
            nmos(f"XMM{side}", (mid, "hd", net("midn")), MID_W),
            nmos(f"XMMR{side}", (net("midn"), "trkb", "vcm"), MID_W),
            pmos(f"XMMP{side}", (mid, "hdb", net("midp")), MID_W),
            pmos(f"XMMRP{side}", (net("midp"), "trk", "vcm"), MID_W),
        ]))
        # x of the input network is held at avss until hd falls, so y and g share their charge before x moves;
        # the top network's x leaves avss only then as well, and returns there only once both gates have fallen,
        # because its follower still joins it to the plate while the gate falls
        groups.append((f"gate of the input half, boosted from {source}",
                       bootstrap(side, "input", source, (("XMX0", "trkb"), ("XMXH", "hd")))))
        groups.append((f"gate of the top half, boosted from {top}", bootstrap(side, "top", top, (("XMX0", "hd"),))))
        groups.append((f"low-side top plate reset, opened with trk", [
            nmos(f"XMRN{side}", (f"lowtop_{side}", "trk", "vcm"), sizes.reset_n_w_um),
            pmos(f"XMRP{side}", (f"lowtop_{side}", "trkb", "vcm"), sizes.reset_p_w_um),
        ]))
    return groups


def netlist(sizes, source="wetcap"):
    return subcircuit("sampler", PORTS, [
        f"sampler: T switches of {sizes.half_w_um:g} um halves, the input half boosted from the input and the top half "
        "from its top plate, low-side top plate reset to vcm",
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
        wiring = {}
        for half, tag in zip(NETWORKS, ("", "top")):
            wiring[half] = tuple(sum(extracted.net_wiring(netlist, f"{name}{tag}_{side}",
                                                          (f"g{tag}_{side}", f"y{tag}_{side}"))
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
    for half in NETWORKS:
        found[f"{half}_g_wiring_ff"], found[f"{half}_y_wiring_ff"] = (value * 1e15 for value in wiring[half])
    found["top_wiring_ff"] = top * 1e15
    return found


def read(path="build/sampler/design.json"):
    try:
        record = json.loads(Path(path).read_text())
        return Sizes(**record["sizes"]), record
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SamplerError(f"{path}: cannot read the sampler design ({error})") from None
