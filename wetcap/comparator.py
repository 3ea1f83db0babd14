import dataclasses
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import extracted, files, selfclk, tables
from .kit import NUMBER, mim_cap_ff, rppd_law, rppd_ohm
from .parts import Device, snap, subcircuit

BOLTZMANN = 1.380649e-23
NMOS, PMOS = tables.MODELS
PORTS = ("vip", "vin", "clk", "q", "qb", "avdd", "avss")

# design targets, the 58 dB budget at the hottest corners
NOISE_TARGET_MV = 0.35
LATCH_SHARE = 0.35
PREAMP_TAU_NS = 0.6
LATCH_TAU_PS = 80.0
PHASE_NS = 13.5
COMPARE_SHARE = 0.3

# preamplifier choices
INPUT_CM_V = 0.6
PREAMP_GM_ID = 18.0
PREAMP_L_UM = 0.36
LOAD_DROP_V = 0.3
LOAD_W_UM = 0.5
MIRROR_L_UM = 1.0
MIRROR_FINGER_UM = 2.0
INPUT_FINGER_MAX_UM = 5.0

# latch and logic choices, lengths at the kit's minimum
LATCH_L_UM = 0.13
# the first buffer on each latch output loads the latch, the later ones drive the wiring of the logic rows
BUFFER_UM = (1.0, 2.0, 3.0, 4.0)
LOGIC_N_UM = BUFFER_UM[0]
LOGIC_P_UM = BUFFER_UM[0]
# the SR latch must clear q early in the comparison, against the wiring of its rows
SR_N_UM = 1.5
SR_P_UM = 1.5
MIM_MIN_UM = 1.14

# noise band: a 1024-point record of the converter at 5 MS/s starts near 5 kHz
NOISE_LOW_HZ = 5e3

DESIGN_CORNER = "tt"
SLOW_CORNER = "ss_cold"

# the self-clock's beta multiplier drawn a second time on avdd, sized for this current through its resistor at tt,
# and a pmos copy of its mirror into the diode at ibias
BIAS_UA = 5.0
BIAS_NETS = {"pg": "pbias", "nb": "nbias"}


class ComparatorError(Exception):
    pass


@dataclass(frozen=True)
class Sizes:
    bias_fingers: int
    tail_fingers: int
    input_w_um: float
    input_fingers: int
    load_l_um: float
    load_cap_um: float
    latch_n_w_um: float
    latch_cap_um: float
    bias_resistor_um: float

    # fixed ratios of the latch to its cross-coupled nmos
    @property
    def latch_input_w_um(self):
        return snap(2 * self.latch_n_w_um)

    @property
    def latch_tail_w_um(self):
        return snap(2 * self.latch_n_w_um)

    @property
    def latch_p_w_um(self):
        return self.latch_n_w_um

    @property
    def latch_reset_w_um(self):
        return snap(max(0.3, self.latch_n_w_um / 2))


def corner_table(limits="signoff/sar10.limits.toml"):
    return tables.corner_table(limits, ComparatorError)


# rppd capacitance from the kit's model

def rppd_cap_f(width_um, length_um, law):
    """Capacitance to the substrate at each end of an rppd."""
    area = 0.5 * (length_um + law["lhead_um"]) * width_um
    perimeter = length_um + law["lhead_um"] + width_um
    return law["cax"] * area * 1e12 * 1e-12 + law["cpx"] * perimeter


def load_length_um(resistance, law, temp=27.0, res="typ"):
    per_um = rppd_ohm(LOAD_W_UM, 1.0, res, temp, law) - rppd_ohm(LOAD_W_UM, 0.0, res, temp, law)
    return snap((resistance - rppd_ohm(LOAD_W_UM, 0.0, res, temp, law)) / per_um)


# table lookups by gate voltage, for devices whose bias is set by voltages rather than currents

def at_vgs(table, name, vgs, l, vds):
    values = table.column(name)

    def point(vds_index, length_index):
        axis = table.vgs_axis
        if not axis[0] <= vgs <= axis[-1]:
            raise tables.TablesError(f"{table.name}: vgs = {vgs:g} V outside the sweep")
        return float(np.interp(vgs, axis, values[vds_index, length_index]))

    return table._blend(point, l, vds)


class Corner:
    """Tables and passives of one corner."""

    def __init__(self, corner, folder="build/tables", law=None, kit="ihp-sg13g2"):
        self.name = corner["name"]
        self.vdd = corner["vdd"]
        self.temp = corner["temp"]
        self.res = corner["res"]
        self.cap = corner["cap"]
        self.kelvin = self.temp + 273.15
        try:
            self.nmos = tables.load(self.name, NMOS, folder)
            self.pmos = tables.load(self.name, PMOS, folder)
        except tables.TablesError as error:
            raise ComparatorError(f"{error} (run `wetcap tables` first)") from None
        self.law = law or rppd_law(kit)
        self.kit = kit
        self.entry = corner
        self.folder = folder
        self.loop = None
        self.bias = {}

    def resistor(self, length_um):
        return rppd_ohm(LOAD_W_UM, length_um, self.res, self.temp, self.law)

    def beta(self):
        """The self-clock's model of this corner, which holds the beta multiplier."""
        if self.loop is None:
            try:
                self.loop = selfclk.Corner(self.entry, self.folder, self.law, self.kit)
            except selfclk.SelfclkError as error:
                raise ComparatorError(str(error)) from None
        return self.loop

    def mim_f(self, side_um):
        if side_um <= 0:
            return 0.0
        return mim_cap_ff(side_um, side_um, self.kit, corner=self.cap) * 1e-15


def junction_ratio(fingers):
    """Drain area against the table's single-finger device, from the kit's area formulas for sg13_lv_nmos and pmos."""
    first, inner = 0.34, 0.38
    if fingers < 1:
        raise ComparatorError(f"a device needs at least one finger, not {fingers}")
    if fingers % 2:
        return (first + (fingers - 1) / 2 * inner) / fingers / first
    return inner / 2 / first


def drain_f(table, density, l, vds, width_um, fingers):
    total = table.by_density("cdd_w", density, l, vds)
    junction = table.by_density("cjd", density, l, vds) / tables.WIDTH_UM
    return (total - junction + junction * junction_ratio(fingers)) * width_um


def clamp_vds(vds):
    return min(max(vds, tables.VDS[0]), tables.VDS[-1])


def bias_a(corner, resistor_um, fingers=1):
    """Current at ibias: the beta multiplier's operating point from the self-clock's model at the corner's own tables
    and supply, copied by a pmos unit whose drain sits at the gate voltage of the diode at ibias."""
    key = (round(resistor_um, 6), fingers)
    if key not in corner.bias:
        loop = corner.beta()
        try:
            state = selfclk.bias(selfclk.Sizes(resistor_um, 0.0), loop, corner.vdd)
            current = state.mirror_a
            for _ in range(8):
                drain = loop.n.gate_of(MIRROR_FINGER_UM * fingers, MIRROR_L_UM, current)
                current = loop.p.device(selfclk.P_UNIT_UM, selfclk.MIRROR_L_UM, corner.vdd - state.pg,
                                        corner.vdd - drain)
        except (selfclk.SelfclkError, tables.TablesError) as error:
            raise ComparatorError(str(error)) from None
        corner.bias[key] = current
    return corner.bias[key]


def bias_resistor_um(corner):
    """Length of the beta multiplier's rppd unit for BIAS_UA through its resistor at the corner, as the self-clock
    sizes its own."""
    try:
        return selfclk.resistor_for(corner.beta(), BIAS_UA * 1e-6)
    except (selfclk.SelfclkError, tables.TablesError) as error:
        raise ComparatorError(str(error)) from None


def mirror_gate_v(sizes, corner):
    """Gate voltage of the diode-connected bias device carrying the bias current."""
    width = MIRROR_FINGER_UM * sizes.bias_fingers
    target = bias_a(corner, sizes.bias_resistor_um, sizes.bias_fingers) / width

    def excess(vgs):
        return math.log(at_vgs(corner.nmos, "id_w", vgs, MIRROR_L_UM, clamp_vds(vgs)) / target)

    try:
        return brentq(excess, 0.1, corner.vdd, xtol=1e-6)
    except ValueError:
        raise ComparatorError(f"{corner.name}: no gate voltage carries the bias current") from None


def preamp(sizes, corner, wiring=0.0):
    """Operating point, gain, bandwidth and input-referred noise of the preamplifier at one corner, with the
    extracted wiring of each output in farads."""
    # the tail copies the bias device at the same gate voltage but at its own drain voltage, the input less one vgs
    gate = mirror_gate_v(sizes, corner)
    tail_width = MIRROR_FINGER_UM * sizes.tail_fingers
    current = bias_a(corner, sizes.bias_resistor_um, sizes.bias_fingers) * sizes.tail_fingers / sizes.bias_fingers / 2
    for _ in range(4):
        vgs = corner.nmos.by_density("vgs", current / sizes.input_w_um, PREAMP_L_UM, tables.VDS[-2])
        tail_vds = clamp_vds(INPUT_CM_V - vgs)
        current = at_vgs(corner.nmos, "id_w", gate, MIRROR_L_UM, tail_vds) * tail_width / 2
    resistance = corner.resistor(sizes.load_l_um)
    out_cm = corner.vdd - current * resistance
    density = current / sizes.input_w_um

    # the source follows the input less one gate-source drop, which itself depends on the drain voltage
    vds = clamp_vds(out_cm - INPUT_CM_V + 0.45)
    for _ in range(3):
        vgs = corner.nmos.by_density("vgs", density, PREAMP_L_UM, vds)
        vds = clamp_vds(out_cm - (INPUT_CM_V - vgs))
    gm = corner.nmos.by_density("gm_id", density, PREAMP_L_UM, vds) * current
    gds = corner.nmos.by_density("gds_gm", density, PREAMP_L_UM, vds) * gm
    gamma = corner.nmos.by_density("gamma", density, PREAMP_L_UM, vds)
    knee = corner.nmos.by_density("fknee", density, PREAMP_L_UM, vds)
    # each input device is split into separate single-finger devices, each with drains of its own
    drain = drain_f(corner.nmos, density, PREAMP_L_UM, vds, sizes.input_w_um, 1)
    output = 1 / (1 / resistance + gds)

    # in reset the latch input pair is cut off, its tail open and its drains pulled to avdd, so only the overlaps remain
    latch_gate = at_vgs(corner.nmos, "cgg_w", 0.0, LATCH_L_UM, tables.VDS[-2]) * sizes.latch_input_w_um
    load = (corner.mim_f(sizes.load_cap_um) + drain + latch_gate + rppd_cap_f(LOAD_W_UM, sizes.load_l_um, corner.law)
            + wiring)
    tau = output * load
    gain = gm * output

    kt = BOLTZMANN * corner.kelvin
    bandwidth = 1 / (4 * tau)
    thermal = 2 * (4 * kt * gamma / gm + 4 * kt / (resistance * gm**2)) * bandwidth
    pole = 1 / (2 * math.pi * tau)
    flicker = 2 * (4 * kt * gamma / gm) * knee * math.log(pole / NOISE_LOW_HZ)
    return {
        "current": current, "resistance": resistance, "out_cm": out_cm, "vds": vds, "gm": gm, "gds": gds,
        "gamma": gamma, "knee": knee, "load": load, "tau": tau, "gain": gain,
        "thermal": thermal, "flicker": flicker, "noise": math.sqrt(thermal + flicker),
    }


def switching_point(sizes, corner):
    """Gate voltage where the latch's cross-coupled inverters carry equal currents, with their gm."""
    n_w, p_w = sizes.latch_n_w_um, sizes.latch_p_w_um
    vds = clamp_vds(corner.vdd / 2)

    def unbalance(vgs):
        n = at_vgs(corner.nmos, "id_w", vgs, LATCH_L_UM, vds) * n_w
        p = at_vgs(corner.pmos, "id_w", corner.vdd - vgs, LATCH_L_UM, vds) * p_w
        return math.log(n / p)

    try:
        vgs = brentq(unbalance, 0.2 * corner.vdd, 0.8 * corner.vdd, xtol=1e-6)
    except ValueError:
        raise ComparatorError(f"{corner.name}: the latch inverters have no switching point") from None
    gm_n = at_vgs(corner.nmos, "gm", vgs, LATCH_L_UM, vds) * n_w / tables.WIDTH_UM
    gm_p = at_vgs(corner.pmos, "gm", corner.vdd - vgs, LATCH_L_UM, vds) * p_w / tables.WIDTH_UM
    return vgs, gm_n, gm_p


def latch(sizes, corner, gain, wiring=0.0):
    """Regeneration node capacitance, time constant and input-referred kT/C of the dynamic latch, with the
    extracted wiring of each output in farads."""
    vgs, gm_n, gm_p = switching_point(sizes, corner)
    vds = clamp_vds(corner.vdd / 2)

    def column(table, name, voltage, width):
        return at_vgs(table, name, voltage, LATCH_L_UM, vds) * width

    def overlap(table, voltage):
        return column(table, "cgdol", voltage, 1 / tables.WIDTH_UM)

    low, high = vgs, corner.vdd - vgs
    n_w, p_w = sizes.latch_n_w_um, sizes.latch_p_w_um

    # each node: own inverter drains, the other inverter's gates, the reset switch and the output buffer
    node = (column(corner.nmos, "cdd_w", low, n_w) + column(corner.pmos, "cdd_w", high, p_w)
            + column(corner.nmos, "cgg_w", low, n_w) + column(corner.pmos, "cgg_w", high, p_w)
            + column(corner.pmos, "cdd_w", 0.0, sizes.latch_reset_w_um)
            + column(corner.nmos, "cgg_w", low, LOGIC_N_UM) + column(corner.pmos, "cgg_w", high, LOGIC_P_UM)
            + corner.mim_f(sizes.latch_cap_um))

    # the gate-drain overlaps between the two outputs see twice the node swing, and the buffer sits at its own
    # switching point, so its gate-drain overlap is multiplied by its gain
    bridging = 2 * (overlap(corner.nmos, low) * n_w + overlap(corner.pmos, high) * p_w)
    buffer_gain = ((column(corner.nmos, "gm", low, 1) + column(corner.pmos, "gm", high, 1))
                   / (column(corner.nmos, "gds", low, 1) + column(corner.pmos, "gds", high, 1)))
    miller = buffer_gain * (overlap(corner.nmos, low) * LOGIC_N_UM + overlap(corner.pmos, high) * LOGIC_P_UM)
    node += bridging + wiring

    # the kT/C noise spreads up to the node's own bandwidth of several GHz, above the buffer's pole, so it sees the
    # node without the buffer's Miller multiplication; the slower drift away from balance sees it whole
    kt = BOLTZMANN * corner.kelvin
    tau = (node + miller) / (gm_n + gm_p)
    differential = 2 * kt / node
    return {"vgs": vgs, "gm": gm_n + gm_p, "node": node, "miller": miller, "tau": tau,
            "differential": math.sqrt(differential), "noise": math.sqrt(differential) / gain}


def compare_time_s():
    return PHASE_NS * COMPARE_SHARE * 1e-9


def eq15(tau, vdd):
    """Smallest latch input that reaches the logic threshold within the comparison share, Eq. (15) with A - 1 folded into tau."""
    vini = (vdd / 2) * math.exp(-compare_time_s() / tau)
    lsb = 2 * vdd / 1024
    return vini, math.log10(lsb) - (math.log10(vdd / 2) - compare_time_s() / tau / math.log(10))


def predict(sizes, corner, load_wiring=0.0, node_wiring=0.0):
    pre = preamp(sizes, corner, load_wiring)
    regen = latch(sizes, corner, pre["gain"], node_wiring)
    total = math.hypot(pre["noise"], regen["noise"])
    vini, margin = eq15(regen["tau"], corner.vdd)
    return {
        "corner": corner.name,
        "bias_ua": bias_a(corner, sizes.bias_resistor_um, sizes.bias_fingers) * 1e6,
        "tail_ua": pre["current"] * 2e6,
        "gm_us": pre["gm"] * 1e6,
        "gamma": pre["gamma"],
        "load_ohm": pre["resistance"],
        "out_cm_v": pre["out_cm"],
        "gain": pre["gain"],
        "load_ff": pre["load"] * 1e15,
        "tau_preamp_ns": pre["tau"] * 1e9,
        "preamp_thermal_mv": math.sqrt(pre["thermal"]) * 1e3,
        "preamp_flicker_mv": math.sqrt(pre["flicker"]) * 1e3,
        "preamp_noise_mv": pre["noise"] * 1e3,
        "latch_node_ff": regen["node"] * 1e15,
        "latch_gm_us": regen["gm"] * 1e6,
        "latch_kt_c_mv": regen["differential"] * 1e3,
        "latch_noise_mv": regen["noise"] * 1e3,
        "noise_mv": total * 1e3,
        "tau_regen_ps": regen["tau"] * 1e12,
        "eq15_vini_v": vini,
        "eq15_margin_decades": margin,
    }


# sizing

def input_width_um(current, corner):
    """Width of each input device, a whole number of fingers on the grid."""
    density = corner.nmos.at("id_w", PREAMP_GM_ID, PREAMP_L_UM, tables.VDS[-1])
    width = current / density
    count = input_fingers(width)
    return round(count * snap(width / count), 6)


def fingers(width_um, largest):
    return max(1, math.ceil(width_um / largest - 1e-9))


def input_fingers(width_um):
    """Separate devices that each input device is split into, an even number, so that each side of the layout's
    spine holds half of both."""
    return 2 * fingers(width_um, 2 * INPUT_FINGER_MAX_UM)


def size(corners, design=DESIGN_CORNER, slow=SLOW_CORNER, load_wiring=0.0, node_wiring=0.0):
    """Sizes for the noise target at every corner and the preamplifier and latch time constants at the slow corner,
    with the wiring of each preamplifier output and each latch output in farads, as extracted from a layout."""
    typical, slowest = corners[design], corners[slow]
    preamp_target = NOISE_TARGET_MV * 1e-3 * math.sqrt(1 - LATCH_SHARE)
    latch_target = NOISE_TARGET_MV * 1e-3 * math.sqrt(LATCH_SHARE)

    # every corner takes the bias current that the beta multiplier gives there
    resistor = bias_resistor_um(typical)
    tail_fingers = 2
    load_cap = MIM_MIN_UM
    latch_n = 1.0
    latch_cap = 0.0
    previous = None
    for _ in range(12):
        current = bias_a(typical, resistor) * tail_fingers / 2
        width = input_width_um(current, typical)
        load_l = load_length_um(LOAD_DROP_V / current, typical.law)
        sizes = Sizes(1, tail_fingers, width, input_fingers(width), load_l, load_cap, latch_n, latch_cap,
                      resistor)

        # load capacitor: thermal noise falls as 1 / C, so scale to the worst corner
        # left out when the noise holds without it to 0.1 %, the tolerance of the sizes' own test, since a need
        # below the smallest capacitor would otherwise alternate between none and the smallest, and the drawn
        # capacitor's wiring between the two
        worst = max(preamp(sizes, corner, load_wiring)["noise"] ** 2 / preamp_target**2 for corner in corners.values())
        extra = (worst - 1) * preamp(sizes, typical, load_wiring)["load"]
        bare = dataclasses.replace(sizes, load_cap_um=0.0)
        if all(preamp(bare, corner, load_wiring)["noise"] <= preamp_target * 1.001 for corner in corners.values()):
            load_cap = 0.0
        else:
            load_cap = mim_side_for(max(typical.mim_f(load_cap) + extra, 0.0), typical) or MIM_MIN_UM

        # tail current: the load resistance scales as 1 / I, so the time constant does too; it only grows,
        # because the input width and the load capacitor follow the current and could otherwise make it alternate
        tau = preamp(dataclasses.replace(sizes, load_cap_um=load_cap), slowest, load_wiring)["tau"]
        tail_fingers = max(tail_fingers, math.ceil(tail_fingers * tau / (PREAMP_TAU_NS * 1e-9) - 1e-9))

        # latch node for its share of the noise, then widths for the regeneration time at the slow corner
        sizes = Sizes(1, tail_fingers, width, input_fingers(width), load_l, load_cap, latch_n, latch_cap,
                      resistor)
        node = max(2 * BOLTZMANN * corner.kelvin / (preamp(sizes, corner, load_wiring)["gain"] * latch_target) ** 2
                   for corner in corners.values())
        latch_n = latch_width_um(sizes, slowest, node, node_wiring)
        sizes = dataclasses.replace(sizes, latch_n_w_um=latch_n, latch_cap_um=0.0)
        intrinsic = latch(sizes, typical, 1.0, node_wiring)["node"]
        latch_cap = mim_side_for(max(node - intrinsic, 0.0), typical)

        final = Sizes(1, tail_fingers, width, input_fingers(width), load_l, load_cap, latch_n, latch_cap,
                      resistor)
        if final == previous:
            return final
        previous = final
    raise ComparatorError("the comparator sizes did not settle in 12 passes")


def mim_side_for(farads, corner):
    if farads <= 0:
        return 0.0
    if farads <= corner.mim_f(MIM_MIN_UM):
        return MIM_MIN_UM
    side = brentq(lambda um: corner.mim_f(um) - farads, 0.1, 200.0, xtol=1e-4)
    return snap(max(side, MIM_MIN_UM))


def latch_width_um(sizes, corner, node, wiring=0.0):
    def excess(width):
        trial = dataclasses.replace(sizes, latch_n_w_um=snap(width), latch_cap_um=0.0)
        result = latch(trial, corner, 1.0, wiring)
        return (max(node, result["node"]) + result["miller"]) / result["gm"] - LATCH_TAU_PS * 1e-12

    if excess(0.5) <= 0:
        return 0.5
    try:
        return snap(brentq(excess, 0.5, 40.0, xtol=1e-3) + 0.0025)
    except ValueError:
        raise ComparatorError("no latch width up to 40 um meets the regeneration time") from None


# devices and netlist

def halves(name, count):
    """Names of the separate devices that one matched device is split into, for common-centroid placement."""
    return [f"{name}{chr(ord('A') + index)}" for index in range(count)]


def devices(sizes):
    """Every device of the comparator in schematic order, with the groups that head each part of the netlist."""
    s = sizes
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    input_w = snap(s.input_w_um / s.input_fingers)
    latch_w = snap(s.latch_input_w_um / 2)

    def nmos(name, nets, w, l=LATCH_L_UM, ng=1):
        return Device(name, n, (*nets, "avss"), w, l, ng)

    def pmos(name, nets, w, l=LATCH_L_UM):
        return Device(name, p, (*nets, "avdd"), w, l)

    groups = selfclk.beta_multiplier(s.bias_resistor_um, "avdd", "avss", **BIAS_NETS)
    groups.append(("bias copy, diode and tail", [
        pmos("XMB5", ("ibias", BIAS_NETS["pg"], "avdd"), selfclk.P_UNIT_UM, selfclk.MIRROR_L_UM),
        nmos("XMB", ("ibias", "ibias", "avss"), MIRROR_FINGER_UM * s.bias_fingers, MIRROR_L_UM, s.bias_fingers),
        nmos("XMT", ("tail", "ibias", "avss"), MIRROR_FINGER_UM * s.tail_fingers, MIRROR_L_UM, s.tail_fingers),
    ]))
    preamp = [nmos(name, ("pren", "vip", "tail"), input_w, PREAMP_L_UM) for name in halves("XM1", s.input_fingers)]
    preamp += [nmos(name, ("prep", "vin", "tail"), input_w, PREAMP_L_UM) for name in halves("XM2", s.input_fingers)]
    preamp += [Device("XR1", "rppd", ("avdd", "pren", "avss"), LOAD_W_UM, s.load_l_um),
               Device("XR2", "rppd", ("avdd", "prep", "avss"), LOAD_W_UM, s.load_l_um)]
    if s.load_cap_um > 0:
        preamp += [Device("XC1", "cap_cmim", ("pren", "avss"), s.load_cap_um, s.load_cap_um),
                   Device("XC2", "cap_cmim", ("prep", "avss"), s.load_cap_um, s.load_cap_um)]
    groups.append(("preamplifier, each input device split in two for a common centroid", preamp))

    latch = [nmos(name, ("lt", "clk", "avss"), snap(s.latch_tail_w_um / 2)) for name in halves("XL0", 2)]
    latch += [nmos(name, ("xn", "prep", "lt"), latch_w) for name in halves("XL1", 2)]
    latch += [nmos(name, ("xp", "pren", "lt"), latch_w) for name in halves("XL2", 2)]
    latch += [
        nmos("XL3", ("outn", "outp", "xn"), s.latch_n_w_um),
        nmos("XL4", ("outp", "outn", "xp"), s.latch_n_w_um),
        pmos("XL5", ("outn", "outp", "avdd"), s.latch_p_w_um),
        pmos("XL6", ("outp", "outn", "avdd"), s.latch_p_w_um),
        pmos("XL7", ("outn", "clk", "avdd"), s.latch_reset_w_um),
        pmos("XL8", ("outp", "clk", "avdd"), s.latch_reset_w_um),
        pmos("XL9", ("xn", "clk", "avdd"), s.latch_reset_w_um),
        pmos("XL10", ("xp", "clk", "avdd"), s.latch_reset_w_um),
    ]
    if s.latch_cap_um > 0:
        latch += [Device("XC3", "cap_cmim", ("outn", "avss"), s.latch_cap_um, s.latch_cap_um),
                  Device("XC4", "cap_cmim", ("outp", "avss"), s.latch_cap_um, s.latch_cap_um)]
    groups.append(("dynamic latch, reset while clk is low", latch))

    buffers = []
    chains = (("outn", ("dp", "nb1", "dp2", "nb")), ("outp", ("dn", "pb1", "dn2", "pb")))
    for side, (start, stages) in enumerate(chains):
        for stage, (source, drain) in enumerate(zip((start,) + stages[:-1], stages)):
            number = 2 * (4 * side + stage) + 1
            buffers += [pmos(f"XB{number}", (drain, source, "avdd"), BUFFER_UM[stage]),
                        nmos(f"XB{number + 1}", (drain, source, "avss"), BUFFER_UM[stage])]
    groups.append(("four equal inverters on each latch output; the SR latch holds one state while the latch "
                   "decides, and fewer stages let its load reach back to the latch as an offset of several "
                   "microvolts", buffers))

    groups.append(("SR latch; q is held low while clk is high until the latch decides, so an unresolved "
                   "comparison reads 0", [
        pmos("XS1", ("x", "clk", "avdd"), SR_P_UM),
        pmos("XS2", ("x", "nb", "avdd"), SR_P_UM),
        nmos("XS3", ("x", "clk", "xs"), SR_N_UM),
        nmos("XS4", ("xs", "nb", "avss"), SR_N_UM),
        pmos("XS5", ("q", "nb", "avdd"), SR_P_UM),
        pmos("XS6", ("q", "qb", "avdd"), SR_P_UM),
        nmos("XS7", ("q", "nb", "qs"), SR_N_UM),
        nmos("XS8", ("qs", "qb", "avss"), SR_N_UM),
        pmos("XS9", ("qb", "pb", "avdd"), SR_P_UM),
        pmos("XS10", ("qb", "x", "avdd"), SR_P_UM),
        pmos("XS11", ("qb", "q", "avdd"), SR_P_UM),
        nmos("XS12", ("qb", "pb", "qs1"), SR_N_UM),
        nmos("XS13", ("qs1", "x", "qs2"), SR_N_UM),
        nmos("XS14", ("qs2", "q", "avss"), SR_N_UM),
    ]))
    return groups


def netlist(sizes, source="wetcap"):
    return subcircuit("comparator", PORTS, [
        f"comparator: preamplifier, dynamic latch and SR latch, a tail of {sizes.tail_fingers} mirror units from a "
        f"beta-multiplier bias of {BIAS_UA:g} uA at tt on avdd",
        f"written by {source} from the gm/ID tables",
    ], devices(sizes))


# files

def layout_wiring(path):
    """Wiring of each preamplifier output and each latch output of an extracted comparator for a differential signal,
    in farads."""
    try:
        load = sum(extracted.pair_wiring(path, "prep", "pren")) / 2
        node = sum(extracted.pair_wiring(path, "outp", "outn")) / 2
    except extracted.NetlistError as error:
        raise ComparatorError(str(error)) from None
    if not (load > 0 and node > 0):
        raise ComparatorError(f"{path}: no wiring on the preamplifier or the latch outputs")
    return load, node


def design(folder="build/tables", limits="signoff/sar10.limits.toml", wiring=(0.0, 0.0)):
    """Sizes and the prediction at every corner, with the wiring of each preamplifier output and each latch output.

    The sizing takes the preamplifier's wiring back. The latch's is left to the prediction, because held to the
    regeneration target it widened the latch to twice its width, whose gates then slowed the preamplifier.
    """
    law = rppd_law()
    corners = {name: Corner(corner, folder, law) for name, corner in corner_table(limits).items()}
    sizes = size(corners, load_wiring=wiring[0])
    return sizes, {name: predict(sizes, corner, *wiring) for name, corner in corners.items()}


def write(out="build", folder=None, limits="signoff/sar10.limits.toml", layout=None):
    """Sizes and netlist of the comparator, with the wiring of an extracted layout of it when one is given."""
    out = Path(out)
    wiring = layout_wiring(layout) if layout else (0.0, 0.0)
    sizes, predictions = design(folder or out / "tables", limits, wiring)
    files.write_text(out / "netlist" / "comparator.spice", netlist(sizes))
    record = {"sizes": dataclasses.asdict(sizes), "prediction": predictions,
              "wiring": {"load_ff": wiring[0] * 1e15, "node_ff": wiring[1] * 1e15}}
    files.write_text(out / "comparator" / "design.json", json.dumps(record, indent=1) + "\n")
    return sizes, predictions


def extracted_prediction(sizes, netlist, corner_name, folder="build/tables", limits="signoff/sar10.limits.toml"):
    """Prediction from the tables at one corner with the wiring of the preamplifier's and the latch's outputs taken
    from a netlist; a schematic has none."""
    try:
        load = sum(extracted.pair_wiring(netlist, "prep", "pren")) / 2
        node = sum(extracted.pair_wiring(netlist, "outp", "outn")) / 2
    except extracted.NetlistError as error:
        raise ComparatorError(str(error)) from None
    corners = corner_table(limits)
    if corner_name not in corners:
        raise ComparatorError(f"no corner named {corner_name} in {limits}")
    prediction = predict(sizes, Corner(corners[corner_name], folder), load, node)
    prediction["load_wiring_ff"] = load * 1e15
    prediction["node_wiring_ff"] = node * 1e15
    return prediction


# the comparator's load on each top plate of the array, taken from the comparator as sized and as drawn

# each input's own preamplifier output swings against it, the other side's output with it
OUTPUTS = {"vip": ("pren", "prep"), "vin": ("prep", "pren")}
INPUT_PARTS = {"input_ff": ("gate_ff", "miller_ff", "wiring_ff"),
               "full_scale_ff": ("gate_ff", "full_scale_miller_ff", "full_scale_wiring_ff")}


def input_pair(sizes, corner):
    """Gate capacitance of one input device at the preamplifier's bias, its gate-drain overlap, the preamplifier's
    gain, and how far each output moves once the whole tail current is steered to one side, from the tables of one
    corner.

    The gate capacitance is the tables' cgg with both overlaps, at the current density, length and drain voltage of
    the noise and gain prediction; the tail is an AC ground for a differential input.
    """
    pre = preamp(sizes, corner)
    density = pre["current"] / sizes.input_w_um
    gate = corner.nmos.by_density("cgg_w", density, PREAMP_L_UM, pre["vds"]) * sizes.input_w_um
    overlap = corner.nmos.by_density("cgdol", density, PREAMP_L_UM, pre["vds"]) / tables.WIDTH_UM * sizes.input_w_um
    return {"gate": gate, "overlap": overlap, "gain": pre["gain"], "swing": pre["current"] * pre["resistance"]}


def input_wiring(path, gain):
    """Extracted wiring of an input for a differential signal, the mean of vip and vin, with the preamplifier's
    outputs moving gain times the input.

    The capacitance between the inputs counts twice, that to the preamplifier output that swings against the input
    1 + gain times, that to the other output 1 - gain times, and every other net is an AC ground.
    """
    try:
        capacitors = extracted.wiring(path)
    except extracted.NetlistError as error:
        raise ComparatorError(str(error)) from None
    loads = []
    for net, partner in (("vip", "vin"), ("vin", "vip")):
        against, along = OUTPUTS[net]
        factor = {partner: 2.0, against: 1 + gain, along: 1 - gain}
        touching = [(b if a == net else a, value) for a, b, value in capacitors if net in (a, b) and a != b]
        if not touching:
            raise ComparatorError(f"{path}: input {net} has no wiring capacitance")
        loads.append(sum(value * factor.get(far, 1.0) for far, value in touching))
    return sum(loads) / 2


def drawn_input_um(path, net):
    """Gate width of the nmos on one input net of an extracted comparator, in um."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ComparatorError(f"{path}: cannot read the extracted comparator ({error.strerror})") from None
    width = 0.0
    for _, words, _ in extracted.statements(lines, path, error=ComparatorError):
        if not words[0].lower().startswith("x") or len(words) < 6 or words[5] != NMOS or words[2] != net:
            continue
        given = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        found = re.fullmatch(rf"{NUMBER}u", given.get("w", ""))
        if not found or not given.get("m", "1").isdigit():
            raise ComparatorError(f"{path}: device {words[0]} on {net} has no width in um")
        width += float(found.group(1)) * int(given.get("m", "1"))
    return width


def input_capacitance(sizes, corner, netlist):
    """Capacitance that the comparator puts on each top plate of the array at one corner, in fF, with its parts.

    The preamplifier is never reset (clk only resets the latch), so it amplifies while the top plates track and
    while each decision is made. Near a decision the differential input is within its linear range and the drain of
    each input device swings gain times the input the other way, so the gate-drain overlap is taken 1 + gain times:
    once inside cgg and gain times more as the Miller part (input_ff). The switch banks and the sampler settle, and
    the top plates hold and sample their noise, against this capacitance.

    The full scale is set by the charge that the comparator takes at the full-scale input, where the preamplifier
    has steered its whole tail current to one side: each drain then moves by the tail current times the load, not
    gain times the input, so the overlap is multiplied by that swing over the input's half of the supply
    (full_scale_ff). g and the full scale take this one. The intrinsic gate-drain capacitance of a device in
    saturation is left out of both.
    """
    pair = input_pair(sizes, corner)
    limited = min(pair["gain"], pair["swing"] / (corner.vdd / 2))
    record = {"gate_ff": pair["gate"] * 1e15,
              "miller_ff": pair["gain"] * pair["overlap"] * 1e15,
              "wiring_ff": input_wiring(netlist, pair["gain"]) * 1e15,
              "full_scale_miller_ff": limited * pair["overlap"] * 1e15,
              "full_scale_wiring_ff": input_wiring(netlist, limited) * 1e15}
    for total, parts in INPUT_PARTS.items():
        record[total] = sum(record[part] for part in parts)
    return {**record, "preamp_gain": pair["gain"], "full_scale_gain": limited}


def write_input(out="build", netlist=None, folder=None, limits="signoff/sar10.limits.toml"):
    """Adds the input capacitance at every corner to the comparator's record, from its sizes, the tables and the
    extraction of its layout."""
    out = Path(out)
    path = out / "comparator" / "design.json"
    netlist = Path(netlist) if netlist else out / "comparator" / "extracted.spice"
    try:
        record = json.loads(path.read_text())
        sizes = Sizes(**record["sizes"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ComparatorError(f"{path}: cannot read the comparator design ({error})") from None
    for net in OUTPUTS:
        drawn = drawn_input_um(netlist, net)
        if abs(drawn - sizes.input_w_um) > 1e-6:
            raise ComparatorError(f"{netlist}: {drawn:g} um of gate on {net}, where the comparator is sized with "
                                  f"{sizes.input_w_um:g} um; extract the comparator of this build")
    law = rppd_law()
    corners = {name: Corner(corner, folder or out / "tables", law) for name, corner in corner_table(limits).items()}
    record["input"] = {name: input_capacitance(sizes, corner, netlist) for name, corner in corners.items()}
    files.write_text(path, json.dumps(record, indent=1) + "\n")
    return record["input"]


def input_f(path, corner, total="input_ff"):
    """The comparator's input capacitance on each top plate at one corner, in farads, from its record: input_ff
    near a decision, full_scale_ff at the full-scale input."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ComparatorError(f"{path}: cannot read the comparator design ({error})") from None
    found = record.get("input") if isinstance(record, dict) else None
    if not isinstance(found, dict):
        raise ComparatorError(f"{path}: no input capacitance of the comparator; the build writes it once the "
                              "comparator is extracted")
    if corner not in found:
        raise ComparatorError(f"{path}: no input capacitance of the comparator at {corner}")
    try:
        entry = found[corner]
        value = float(entry[total])
        parts = sum(float(entry[part]) for part in INPUT_PARTS[total])
    except (KeyError, TypeError, ValueError) as error:
        raise ComparatorError(f"{path}: input capacitance at {corner} garbled ({error!r})") from None
    if not (math.isfinite(value) and value > 0 and math.isclose(value, parts, rel_tol=1e-9)):
        raise ComparatorError(f"{path}: input capacitance at {corner} garbled ({total} = {value!r} fF against parts "
                              f"summing to {parts!r} fF)")
    return value * 1e-15


def full_scale_f(path, corner):
    """The comparator's input capacitance at the full-scale input, which g and the full scale take, in farads."""
    return input_f(path, corner, "full_scale_ff")


def read(path="build/comparator/design.json"):
    try:
        record = json.loads(Path(path).read_text())
        return Sizes(**record["sizes"]), record["prediction"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ComparatorError(f"{path}: cannot read the comparator design ({error})") from None
