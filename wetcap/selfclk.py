import dataclasses
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from . import extracted, files, ron, tables
from .kit import KitError, mim_cap_ff, rppd_law, rppd_ohm
from .parts import Device, snap, subcircuit

NMOS, PMOS = tables.MODELS
PORTS = ("en", "clk", "dvdd", "dvss")
SUPPLIES = (1.14, 1.2, 1.26)

# targets, ten phases in 120 ns at ss_cold and none shorter than a comparison, the logic and the settling at ff_hot
SLOW_CORNER = "ss_cold"
FAST_CORNER = "ff_hot"
PERIOD_NS = 12.0
DESIGN_PERIOD_NS = 11.4
PHASE_MIN_NS = 5.0
CHANGE_PCT = 6.0
BIAS_CORNER = "tt"
BIAS_UA = 5.0
CURRENT_UA = 100.0

# bias and mirror units, long enough that the copies follow their drain voltages by a few percent only
P_UNIT_UM = 5.0
N_UNIT_UM = 2.0
MIRROR_L_UM = 1.0
BETA_RATIO = 4
RES_W_UM = 0.5
BIAS_RES_UNITS = 2
CHARGE_UNITS = 2
DISCHARGE_UNITS = 2
TAIL_UNITS = 8

# threshold string, from a replica of the comparator input at twice its balanced density down through a margin for
# the tail, the hysteresis and the tap where the capacitor waits while en is low
MARGIN_UNITS = 4
HYSTERESIS_UNITS = 4
HOLD_UNITS = 1
REPLICA_W_UM = 0.5

# comparator
INPUT_W_UM = 2.0
INPUT_L_UM = 0.13
LOAD_W_UM = 2.0
LOAD_L_UM = 0.26
SELECT_W_UM = 1.0
# the second stage copies the mirror diode against a current source, so that it turns where the pair balances at
# any supply, which a CMOS inverter would not
STAGE_P_W_UM = 1.5
STAGE_P_L_UM = 0.26
STAGE_UNITS = 4

# steering switches and dump diodes
SWITCH_W_UM = 1.0
DUMP_N_W_UM = 2.0
DUMP_P_W_UM = 5.0
HOLD_W_UM = 0.3

# logic, at the kit's minimum length
L_MIN_UM = 0.13
INVERTER_N_UM = 0.6
INVERTER_P_UM = 1.2
NOR_N_UM = 1.0
NOR_P_UM = 2.0
CLOCK_N_UM = 1.0
CLOCK_P_UM = 2.0
# load on clk for the first-edge prediction, the comparator's clock input and the register's flip-flops
CLOCK_LOAD_F = 20e-15
PUMP_PASSES = 2

# start-up, a weak pull-up that a small copy of the bias current overrides near the operating point. Four long
# pmos are stacked because one passes 0.7 uA at ss_cold and 1.26 V and keeps the kick on. The sense device is a
# sixth of a mirror unit because a whole unit lets go below 0.2 uA, and at ss_hot the loop then climbs through its
# decoupling too slowly to be up after a 1 us supply ramp.
STARTUP_PULLUP_W_UM = 0.15
STARTUP_PULLUP_L_UM = 10.0
STARTUP_PULLUPS = 4
STARTUP_SENSE_W_UM = 0.3
STARTUP_KICK_W_UM = 0.3
STARTUP_KICK_L_UM = 1.0

# decoupling of the bias gates and of the thresholds
BIAS_DECAP_UM = 10.0
TAP_DECAP_UM = 11.3

# nodes whose wiring the model takes from an extraction, every coupling to another net taken to ground
WIRED_NETS = ("vc", "vr", "tail", "m", "x", "xb", "xa", "d", "chg", "enb", "ck", "clk", "cp", "dn")
NO_WIRING = {}


class SelfclkError(Exception):
    pass


@dataclass(frozen=True)
class Sizes:
    resistor_um: float
    cap_um: float


# devices and netlist

def repeated(make, name, count, *args, **options):
    return [make(f"{name}{chr(ord('A') + index)}", *args, **options) for index in range(count)]


def resistors(name, start, end, count, length_um, ground="dvss"):
    nets = [start] + [f"{name[1:].lower()}_{index}" for index in range(1, count)] + [end]
    return [Device(f"{name}{chr(ord('A') + index)}", "rppd", (nets[index], nets[index + 1], ground), RES_W_UM,
                   length_um) for index in range(count)]


def cap(name, plus, minus, side):
    return Device(name, "cap_cmim", (plus, minus), side, side)


def beta_multiplier(resistor_um, supply="dvdd", ground="dvss", pg="pg", nb="nb"):
    """The supply-independent bias and its start-up between supply and ground, as two titled groups of devices; pg
    and nb name the gates of its pmos and nmos mirrors."""
    def nmos(name, nets, w, l):
        return Device(name, NMOS, (*nets, ground), w, l)

    def pmos(name, nets, w, l, bulk=supply):
        return Device(name, PMOS, (*nets, bulk), w, l)

    bias = [pmos("XMB1", (pg, pg, supply), P_UNIT_UM, MIRROR_L_UM)]
    bias += repeated(pmos, "XMB2", BETA_RATIO, (nb, pg, "rs"), P_UNIT_UM, MIRROR_L_UM, bulk="rs")
    bias += resistors("XRB", supply, "rs", BIAS_RES_UNITS, resistor_um, ground)
    bias += [nmos("XMB3", (pg, nb, ground), N_UNIT_UM, MIRROR_L_UM),
             nmos("XMB4", (nb, nb, ground), N_UNIT_UM, MIRROR_L_UM),
             cap("XCB1", pg, supply, BIAS_DECAP_UM), cap("XCB2", nb, ground, BIAS_DECAP_UM)]
    chain = [supply] + [f"su_{index}" for index in range(1, STARTUP_PULLUPS)] + ["su"]
    startup = [pmos(f"XMS1{chr(ord('A') + index)}", (chain[index + 1], ground, chain[index]), STARTUP_PULLUP_W_UM,
                    STARTUP_PULLUP_L_UM) for index in range(STARTUP_PULLUPS)]
    startup += [nmos("XMS2", ("su", nb, ground), STARTUP_SENSE_W_UM, MIRROR_L_UM),
                nmos("XMS3", (pg, "su", ground), STARTUP_KICK_W_UM, STARTUP_KICK_L_UM)]
    return [
        ("beta multiplier, its source degeneration in a well of its own", bias),
        (f"start-up, XMS3 pulling {pg} down until XMS2 finds current in the loop", startup),
    ]


def devices(sizes):
    r = sizes.resistor_um

    def nmos(name, nets, w, l=L_MIN_UM, bulk="dvss"):
        return Device(name, NMOS, (*nets, bulk), w, l)

    def pmos(name, nets, w, l=L_MIN_UM, bulk="dvdd"):
        return Device(name, PMOS, (*nets, bulk), w, l)

    def inverter(name, out, source, n_um=INVERTER_N_UM, p_um=INVERTER_P_UM):
        return [pmos(f"{name}P", (out, source, "dvdd"), p_um), nmos(f"{name}N", (out, source, "dvss"), n_um)]

    def nor(name, out, first, second):
        middle = f"{out}_1"
        return [pmos(f"{name}P1", (middle, first, "dvdd"), NOR_P_UM),
                pmos(f"{name}P2", (out, second, middle), NOR_P_UM),
                nmos(f"{name}N1", (out, first, "dvss"), NOR_N_UM),
                nmos(f"{name}N2", (out, second, "dvss"), NOR_N_UM)]

    string = [pmos("XMR1", ("v0", "v0", "dvdd"), REPLICA_W_UM, INPUT_L_UM)]
    string += resistors("XRM", "v0", "th", MARGIN_UNITS, r)
    string += resistors("XRH", "th", "tl", HYSTERESIS_UNITS, r)
    string += resistors("XRZ", "tl", "vh", HOLD_UNITS, r)
    string += [nmos("XMR2", ("vh", "nb", "dvss"), N_UNIT_UM, MIRROR_L_UM),
               cap("XCT1", "th", "dvdd", TAP_DECAP_UM), cap("XCT2", "tl", "dvdd", TAP_DECAP_UM)]
    ramps = repeated(pmos, "XMC", CHARGE_UNITS, ("cp", "pg", "dvdd"), P_UNIT_UM, MIRROR_L_UM)
    ramps += [nmos("XSC1", ("vc", "chg", "cp"), SWITCH_W_UM), nmos("XSC2", ("qn", "chgb", "cp"), SWITCH_W_UM),
              nmos("XMQN", ("qn", "qn", "dvss"), DUMP_N_W_UM, MIRROR_L_UM)]
    ramps += repeated(nmos, "XMD", DISCHARGE_UNITS, ("dn", "nb", "dvss"), N_UNIT_UM, MIRROR_L_UM)
    ramps += [nmos("XSD1", ("vc", "d", "dn"), SWITCH_W_UM), nmos("XSD2", ("qp", "db", "dn"), SWITCH_W_UM),
              pmos("XMQP", ("qp", "qp", "dvdd"), DUMP_P_W_UM, MIRROR_L_UM),
              cap("XC", "vc", "dvdd", sizes.cap_um),
              nmos("XSH1", ("vc", "enb", "vh"), HOLD_W_UM), pmos("XSH2", ("vc", "en", "vh"), HOLD_W_UM)]
    compare = repeated(pmos, "XMT", TAIL_UNITS, ("tail", "pg", "dvdd"), P_UNIT_UM, MIRROR_L_UM)
    compare += [pmos("XM1", ("m", "vc", "tail"), INPUT_W_UM, INPUT_L_UM, bulk="tail"),
                pmos("XM2", ("x", "vr", "tail"), INPUT_W_UM, INPUT_L_UM, bulk="tail"),
                nmos("XM3", ("m", "m", "dvss"), LOAD_W_UM, LOAD_L_UM),
                nmos("XM4", ("x", "m", "dvss"), LOAD_W_UM, LOAD_L_UM),
                nmos("XM5", ("xb", "x", "dvss"), LOAD_W_UM, LOAD_L_UM)]
    compare += repeated(pmos, "XM6", STAGE_UNITS, ("xb", "pg", "dvdd"), STAGE_P_W_UM, STAGE_P_L_UM)
    compare += [nmos("XSR1", ("vr", "db", "th"), SELECT_W_UM), nmos("XSR2", ("vr", "d", "tl"), SELECT_W_UM)]
    logic = inverter("XI1", "xa", "xb") + inverter("XI2", "enb", "en")
    logic += nor("XN1", "d", "xb", "enb") + nor("XN2", "chg", "xa", "enb")
    logic += inverter("XI3", "db", "d") + inverter("XI4", "chgb", "chg")
    logic += inverter("XI5", "ck", "d") + inverter("XI6", "clk", "ck", CLOCK_N_UM, CLOCK_P_UM)
    return [
        *beta_multiplier(r),
        ("thresholds hung from a replica of the comparator input, so that both follow dvdd and the corner", string),
        ("charge and discharge currents, each steered between vc and a dump diode so that the mirrors never switch "
         "off, and the hold at vh while en is low", ramps),
        ("comparator, its input pair in a well tied to the tail, a second stage and the threshold select", compare),
        ("steering logic and clock buffer", logic),
    ]


def netlist(sizes, source="wetcap"):
    return subcircuit("selfclk", PORTS, [
        f"selfclk: self-timed clock, beta-multiplier bias, {sizes.cap_um:g} um timing capacitor, "
        f"rppd units of {sizes.resistor_um:g} um",
        f"written by {source} from the gm/ID and on-resistance tables",
    ], devices(sizes))


# device curves from the gm/ID tables

class Curves:
    """Drain current and capacitances per um of width of one model at one corner, by gate and drain voltage.

    Past the top of the gate sweep the current is carried on in a straight line, which the 1.26 V predictions of
    the 1.14 V corners need for their logic. Below the lowest swept drain voltage it falls to zero as in the linear
    region, as the on-resistance table measures it. A device narrower than the table's carries less per um (a 2 um
    nmos about a sixth less), which the on-resistance table measures as well.
    """

    def __init__(self, table, ron_table=None):
        self.table = table
        self.ron = ron_table
        self.axis = table.vgs_axis
        self.vds = table.vds
        self.grids = {}
        self.ratios = {}
        self.linear = {}

    def grid(self, name, l):
        key = (name, round(l, 6))
        if key not in self.grids:
            values = self.table.column(name)
            weights = tables.neighbours(self.table.lengths, l, f"{self.table.name}: l = {l:g} um", "um")
            self.grids[key] = sum(weight * values[:, index, :] for index, weight in weights)
        return self.grids[key]

    def row(self, name, l, vgs):
        axis = self.axis
        vgs = max(vgs, 0.0)
        upper = min(max(int(np.searchsorted(axis, vgs)), 1), len(axis) - 1)
        share = (vgs - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        grid = self.grid(name, l)
        return grid[:, upper - 1] * (1 - share) + grid[:, upper] * share

    def current(self, l, vgs, vds):
        """Drain current per um of the table's device, its drain at or above the lowest swept voltage."""
        return float(self._along(self.row("id_w", l, vgs), max(vds, self.vds[0])))

    def value(self, name, l, vgs, vds):
        vds = min(max(vds, self.vds[0]), self.vds[-1])
        return float(self._along(self.row(name, l, vgs), vds))

    def _along(self, row, vds):
        upper = min(max(int(np.searchsorted(self.vds, vds)), 1), len(self.vds) - 1)
        share = (vds - self.vds[upper - 1]) / (self.vds[upper] - self.vds[upper - 1])
        return row[upper - 1] * (1 - share) + row[upper] * share

    def width_ratio(self, w, l, vgs):
        """Current of a device w um wide against the table's wider one at the same gate voltage, from the
        on-resistance table, whose lengths stop at 0.5 um; longer devices take that length's ratio."""
        if self.ron is None or w >= tables.WIDTH_UM:
            return 1.0
        key = (round(w, 6), round(min(l, self.ron.lengths[-1]), 6))
        if key not in self.ratios:
            length = key[1]
            gates = np.arange(0.1, self.ron.vgs_axis[-1] + 1e-9, 0.02)
            found = []
            for gate in gates:
                try:
                    narrow = 1 / (self.ron.ohm(w, gate, 0.0, length) * w)
                    wide = 1 / (self.ron.ohm(tables.WIDTH_UM, gate, 0.0, length) * tables.WIDTH_UM)
                    found.append(narrow / wide)
                except tables.TablesError:
                    found.append(np.nan)
            found = np.array(found)
            valid = np.isfinite(found)
            self.ratios[key] = (gates[valid], found[valid])
        gates, ratios = self.ratios[key]
        return float(np.interp(vgs, gates, ratios))

    def conductance(self, w, l, vgs):
        """Channel conductance of a device w um wide with its drain at its source, from the on-resistance table,
        scaled as 1 / l past that table's longest device."""
        longest = self.ron.lengths[-1]
        key = (round(w, 6), round(min(l, longest), 6))
        if key not in self.linear:
            gates = np.arange(0.0, self.ron.vgs_axis[-1] + 1e-9, 0.02)
            found = []
            for gate in gates:
                try:
                    found.append(1 / self.ron.ohm(w, gate, 0.0, key[1]))
                except tables.TablesError:
                    found.append(0.0)
            self.linear[key] = (gates, np.array(found))
        gates, found = self.linear[key]
        return float(np.interp(vgs, gates, found)) * min(1.0, longest / l)

    def device(self, w, l, vgs, vds):
        """Drain current of one device w um wide. Below the lowest swept drain voltage the current bends from the
        channel conductance at zero drain voltage to the swept value."""
        if vds < 0:
            return -self.device(w, l, vgs - vds, -vds)
        vgs = max(vgs, 0.0)
        lowest = self.vds[0]
        swept = w * self.width_ratio(w, l, vgs) * self.current(l, vgs, max(vds, lowest))
        if vds >= lowest or self.ron is None or swept <= 0:
            return swept
        share = vds / lowest
        rise = self.conductance(w, l, vgs) * lowest / swept
        if rise <= 2:
            return swept * share * (rise - (rise - 1) * share)
        # a device that saturates within the first 0.15 V bends exponentially from the measured initial slope
        bend = lowest / rise
        for _ in range(4):
            bend = lowest / (rise * (1 - math.exp(-lowest / bend)))
        return swept * (1 - math.exp(-vds / bend)) / (1 - math.exp(-lowest / bend))

    def stack(self, w, l, drive, span, full):
        """Current of two equal devices in series, the upper one driven by drive and the lower one's gate at the far
        rail (full), with span across the pair: the pull-up of a NOR gate."""
        if span <= 0:
            return 0.0

        def excess(middle):
            return self.device(w, l, drive, middle) - self.device(w, l, full - middle, span - middle)

        middle = brentq(excess, 0.0, span, xtol=1e-5)
        return self.device(w, l, drive, middle)

    def gate_of(self, w, l, current, vds=None):
        """Gate voltage at which a device w um wide carries current, its drain at vds or, when vds is None, tied to
        its gate."""
        def excess(vgs):
            return math.log(max(self.device(w, l, vgs, vgs if vds is None else vds), 1e-30) / current)

        try:
            return brentq(excess, 0.02, 2.0, xtol=1e-7)
        except ValueError:
            raise SelfclkError(f"{self.table.name}: no gate voltage carries {current:.3g} A in {w:g} um "
                               f"at l = {l:g} um") from None


class Corner:
    """Tables, resistors and capacitors of one corner at its own temperature."""

    def __init__(self, entry, folder="build/tables", law=None, kit="ihp-sg13g2", drawn=False):
        self.name = entry["name"]
        self.vdd = entry["vdd"]
        self.temp = entry["temp"]
        self.res = entry["res"]
        self.cap = entry["cap"]
        try:
            self.n = Curves(tables.load(self.name, NMOS, folder, drawn), ron.load(self.name, NMOS, folder))
            self.p = Curves(tables.load(self.name, PMOS, folder, drawn), ron.load(self.name, PMOS, folder))
        except tables.TablesError as error:
            raise SelfclkError(f"{error} (run `wetcap tables` first)") from None
        try:
            self.law = law or rppd_law(kit)
        except KitError as error:
            raise SelfclkError(str(error)) from None
        self.kit = kit
        self.chains = {}

    def resistor(self, length_um, units=1):
        return units * rppd_ohm(RES_W_UM, length_um, self.res, self.temp, self.law)

    def mim_f(self, side_um):
        return mim_cap_ff(side_um, side_um, self.kit, corner=self.cap) * 1e-15


def corner_table(limits="signoff/sar10.limits.toml"):
    return tables.corner_table(limits, SelfclkError)


def corners(folder="build/tables", limits="signoff/sar10.limits.toml", drawn=False):
    try:
        law = rppd_law()
    except KitError as error:
        raise SelfclkError(str(error)) from None
    return {name: Corner(entry, folder, law, drawn=drawn) for name, entry in corner_table(limits).items()}


# bias and thresholds

@dataclass(frozen=True)
class Bias:
    core_a: float
    mirror_a: float
    pg: float
    nb: float
    resistor_ohm: float


def bias(sizes, corner, vdd):
    """Operating point of the beta multiplier: the current through its resistor and the two gate voltages."""
    n, p = corner.n, corner.p
    resistor = corner.resistor(sizes.resistor_um, BIAS_RES_UNITS)

    def loop(core):
        nb = n.gate_of(N_UNIT_UM, MIRROR_L_UM, core)
        pg = vdd - 0.5
        for _ in range(6):
            mirror = n.device(N_UNIT_UM, MIRROR_L_UM, nb, max(pg, 0.0))
            pg = vdd - p.gate_of(P_UNIT_UM, MIRROR_L_UM, mirror)
        source = vdd - core * resistor
        degenerated = BETA_RATIO * p.device(P_UNIT_UM, MIRROR_L_UM, source - pg, max(source - nb, 0.0))
        return degenerated, nb, pg, mirror

    def excess(core):
        # past a few tens of microamperes the diodes leave the tables, and the resistor has long since won
        try:
            return math.log(max(loop(core)[0], 1e-30) / core)
        except SelfclkError:
            return -1.0

    try:
        core = brentq(excess, 0.05e-6, 40e-6, xtol=1e-12)
    except ValueError:
        raise SelfclkError(f"{corner.name} at {vdd:g} V: the beta multiplier has no operating point "
                           f"with {resistor / 1e3:.1f} kohm") from None
    _, nb, pg, mirror = loop(core)
    return Bias(core, mirror, pg, nb, resistor)


@dataclass(frozen=True)
class Thresholds:
    high: float
    low: float
    hold: float
    replica: float
    current_a: float


def thresholds(sizes, corner, vdd, state, pumped=0.0):
    """Taps of the string. pumped is the average current that the threshold select carries from th to tl, past
    the hysteresis resistors."""
    n, p = corner.n, corner.p
    unit = corner.resistor(sizes.resistor_um)

    def taps(current):
        replica = vdd - p.gate_of(REPLICA_W_UM, INPUT_L_UM, current)
        high = replica - current * unit * MARGIN_UNITS
        low = high - (current - pumped) * unit * HYSTERESIS_UNITS
        return replica, high, low, low - current * unit * HOLD_UNITS

    def excess(current):
        return n.device(N_UNIT_UM, MIRROR_L_UM, state.nb, max(taps(current)[3], 0.0)) - current

    top = n.device(N_UNIT_UM, MIRROR_L_UM, state.nb, tables.VDS[-1])
    try:
        current = brentq(excess, top * 1e-3, top, xtol=1e-12)
    except ValueError:
        raise SelfclkError(f"{corner.name} at {vdd:g} V: the threshold string has no operating point") from None
    replica, high, low, hold = taps(current)
    if hold <= 0:
        raise SelfclkError(f"{corner.name} at {vdd:g} V: the threshold string reaches dvss")
    return Thresholds(high, low, hold, replica, current)


# ramps

def switch_drop(curves, vdd, source, current):
    """Voltage across a minimum-length steering switch, its gate at vdd, carrying current from a node at source."""
    def excess(drop):
        return curves.device(SWITCH_W_UM, L_MIN_UM, vdd - source, drop) - current

    if excess(0.3) < 0:
        raise SelfclkError(f"{curves.table.name}: a {SWITCH_W_UM:g} um switch cannot pass {current * 1e6:.1f} uA")
    return brentq(excess, 0.0, 0.3, xtol=1e-6)


def charge_a(corner, vdd, state, vc):
    """Current of the charge mirror into vc through its switch."""
    current = CHARGE_UNITS * corner.p.device(P_UNIT_UM, MIRROR_L_UM, vdd - state.pg, vdd - vc)
    drop = switch_drop(corner.n, vdd, vc, current)
    return CHARGE_UNITS * corner.p.device(P_UNIT_UM, MIRROR_L_UM, vdd - state.pg, vdd - vc - drop)


def discharge_a(corner, vdd, state, vc):
    current = DISCHARGE_UNITS * corner.n.device(N_UNIT_UM, MIRROR_L_UM, state.nb, vc)
    drop = switch_drop(corner.n, vdd, vc - 0.02, current)
    return DISCHARGE_UNITS * corner.n.device(N_UNIT_UM, MIRROR_L_UM, state.nb, max(vc - drop, 0.0))


def gate_f(curves, w, l, vgs, vds):
    return w * curves.value("cgg_w", l, vgs, vds)


def drain_f(curves, w, l, vgs, vds):
    return w * curves.value("cdd_w", l, vgs, vds)


@dataclass(frozen=True)
class Loads:
    """Capacitance on vc while it charges and while it discharges, and on the two steered mirror drains."""
    charging: float
    discharging: float
    charge_node: float
    discharge_node: float


def loads(sizes, corner, vdd, state, levels, tail_a, wiring=NO_WIRING):
    n, p = corner.n, corner.p
    middle = (levels.high + levels.low) / 2
    on = vdd - middle
    balance = p.gate_of(INPUT_W_UM, INPUT_L_UM, tail_a / 2, 0.4)
    fixed = (corner.mim_f(sizes.cap_um) + gate_f(p, INPUT_W_UM, INPUT_L_UM, balance, 0.4)
             + 2 * drain_f(n, SWITCH_W_UM, L_MIN_UM, 0.0, middle)
             + drain_f(n, HOLD_W_UM, L_MIN_UM, 0.0, middle - levels.hold)
             + drain_f(p, HOLD_W_UM, L_MIN_UM, 0.0, vdd - middle))
    # a switch that conducts adds its channel and joins the far node to vc
    channel = gate_f(n, SWITCH_W_UM, L_MIN_UM, on, 0.0) - drain_f(n, SWITCH_W_UM, L_MIN_UM, 0.0, middle)
    charge_node = (CHARGE_UNITS * drain_f(p, P_UNIT_UM, MIRROR_L_UM, vdd - state.pg, vdd - middle)
                   + 2 * drain_f(n, SWITCH_W_UM, L_MIN_UM, 0.0, middle))
    discharge_node = (DISCHARGE_UNITS * drain_f(n, N_UNIT_UM, MIRROR_L_UM, state.nb, middle)
                      + 2 * drain_f(n, SWITCH_W_UM, L_MIN_UM, 0.0, middle))
    fixed += wiring.get("vc", 0.0)
    charge_node += wiring.get("cp", 0.0)
    discharge_node += wiring.get("dn", 0.0)
    return Loads(fixed + channel + charge_node, fixed + channel + discharge_node, charge_node, discharge_node)


def ramp_s(current, capacitance, start, end, points=24):
    """Time for a capacitor to move from start to end under a current that depends on its voltage."""
    voltages = np.linspace(start, end, points)
    rates = np.array([capacitance / current(v) for v in voltages])
    return abs(float(np.trapezoid(rates, voltages)))


# comparator and steering delays

@dataclass(frozen=True)
class Steering:
    """Times after a threshold crossing at which the discharge and charge switches change over."""
    discharge_s: float
    charge_s: float
    comparator_s: float


class Chain:
    """The comparator and the gates after it, from vc to the two steering signals, as seven nodes driven by the
    table currents. The gate-drain overlaps from one node to the next are kept as couplings, because each stage's
    output swings against its input while it switches; everything else is taken to ground."""

    def __init__(self, corner, vdd, state, wiring=NO_WIRING):
        n, p = corner.n, corner.p
        self.n, self.p, self.vdd = n, p, vdd
        self.tail_vsg = vdd - state.pg
        half = vdd / 2
        self.tail_a = TAIL_UNITS * p.device(P_UNIT_UM, MIRROR_L_UM, self.tail_vsg, 0.2)
        balance = p.gate_of(INPUT_W_UM, INPUT_L_UM, self.tail_a / 2, 0.4)

        def gates(n_um, p_um):
            return gate_f(n, n_um, L_MIN_UM, half, half) + gate_f(p, p_um, L_MIN_UM, half, half)

        def drains(n_um, p_um):
            return drain_f(n, n_um, L_MIN_UM, half, half) + drain_f(p, p_um, L_MIN_UM, half, half)

        def overlap(curves, w, l):
            return w * curves.value("cgdol", l, half, half) / tables.WIDTH_UM

        input_gate = gate_f(p, INPUT_W_UM, INPUT_L_UM, balance, 0.4)
        input_drain = drain_f(p, INPUT_W_UM, INPUT_L_UM, balance, 0.4)
        load_drain = drain_f(n, LOAD_W_UM, LOAD_L_UM, 0.4, 0.4)
        ground = np.array([
            TAIL_UNITS * drain_f(p, P_UNIT_UM, MIRROR_L_UM, self.tail_vsg, 0.2) + input_gate,
            2 * gate_f(n, LOAD_W_UM, LOAD_L_UM, 0.4, 0.4) + load_drain + input_drain,
            input_drain + load_drain + gate_f(n, LOAD_W_UM, LOAD_L_UM, 0.4, half),
            load_drain + STAGE_UNITS * drain_f(p, STAGE_P_W_UM, STAGE_P_L_UM, self.tail_vsg, half)
            + gates(INVERTER_N_UM, INVERTER_P_UM) + gates(NOR_N_UM, NOR_P_UM),
            drains(INVERTER_N_UM, INVERTER_P_UM) + gates(NOR_N_UM, NOR_P_UM),
            drains(2 * NOR_N_UM, NOR_P_UM) + gate_f(n, SWITCH_W_UM + SELECT_W_UM, L_MIN_UM, half, half)
            + 2 * gates(INVERTER_N_UM, INVERTER_P_UM),
            drains(2 * NOR_N_UM, NOR_P_UM) + gate_f(n, SWITCH_W_UM, L_MIN_UM, half, half)
            + gates(INVERTER_N_UM, INVERTER_P_UM),
        ]) + np.array([wiring.get(net, 0.0) for net in ("tail", "m", "x", "xb", "xa", "d", "chg")])
        couplings = {
            (2, 3): overlap(n, LOAD_W_UM, LOAD_L_UM),
            (3, 4): overlap(n, INVERTER_N_UM, L_MIN_UM) + overlap(p, INVERTER_P_UM, L_MIN_UM),
            (3, 5): overlap(n, NOR_N_UM, L_MIN_UM),
            (4, 6): overlap(n, NOR_N_UM, L_MIN_UM),
        }
        matrix = np.diag(ground)
        for (first, second), value in couplings.items():
            # the overlap is already in both nodes' table capacitances, so it only moves off the diagonal
            matrix[first, second] -= value
            matrix[second, first] -= value
        self.capacitance = ground
        self.inverse = np.linalg.inv(matrix)

        # the NOR pull-ups, two devices in series, are solved once on a grid of gate drive and voltage across them
        self.grid = np.linspace(0.0, vdd, 33)
        self.pullup = np.array([[p.stack(NOR_P_UM, L_MIN_UM, drive, span, vdd) for span in self.grid]
                                for drive in self.grid])

    def stacked(self, drive, span):
        step = self.grid[1]
        row = min(max(drive / step, 0.0), len(self.grid) - 1.000001)
        column = min(max(span / step, 0.0), len(self.grid) - 1.000001)
        i, j = int(row), int(column)
        a, b = row - i, column - j
        table = self.pullup
        return ((1 - a) * ((1 - b) * table[i, j] + b * table[i, j + 1])
                + a * ((1 - b) * table[i + 1, j] + b * table[i + 1, j + 1]))

    def currents(self, state, vc, vr):
        tail, mirror, out, inverted, again, discharge, charge = state
        n, p, vdd = self.n, self.p, self.vdd
        source = TAIL_UNITS * p.device(P_UNIT_UM, MIRROR_L_UM, self.tail_vsg, vdd - tail)
        first = p.device(INPUT_W_UM, INPUT_L_UM, tail - vc, tail - mirror)
        second = p.device(INPUT_W_UM, INPUT_L_UM, tail - vr, tail - out)
        diode = n.device(LOAD_W_UM, LOAD_L_UM, mirror, mirror)
        copy = n.device(LOAD_W_UM, LOAD_L_UM, mirror, out)

        def inverter(gate, drain):
            return (p.device(INVERTER_P_UM, L_MIN_UM, vdd - gate, vdd - drain)
                    - n.device(INVERTER_N_UM, L_MIN_UM, gate, drain))

        def nor(gate, drain):
            return self.stacked(vdd - gate, vdd - drain) - n.device(NOR_N_UM, L_MIN_UM, gate, drain)

        stage = (STAGE_UNITS * p.device(STAGE_P_W_UM, STAGE_P_L_UM, self.tail_vsg, vdd - inverted)
                 - n.device(LOAD_W_UM, LOAD_L_UM, out, inverted))
        return np.array([source - first - second, first - diode, second - copy, stage,
                         inverter(inverted, again), nor(inverted, discharge), nor(again, charge)])

    def slopes(self, state, vc, vr):
        return self.inverse @ self.currents(state, vc, vr)

    def settle(self, vc, vr):
        """Steady state with vc and vr held."""
        low = vc < vr
        guess = [min(self.vdd - 0.1, min(vc, vr) + 0.5), 0.4, 0.1 if low else 0.9, self.vdd if low else 0.0,
                 0.0 if low else self.vdd, 0.0 if low else self.vdd, self.vdd if low else 0.0]
        result = solve_ivp(lambda t, y: self.slopes(y, vc, vr), (0, 40e-9), guess, method="BDF",
                           rtol=1e-6, atol=1e-7)
        return result.y[:, -1]

    def switch_s(self, level, slope, start):
        """Times after vc crosses level, ramping from start at slope V/s, at which d and chg pass half the supply,
        and the time at which xb does."""
        direction = 1.0 if level > start else -1.0
        # start where the comparator has long settled against its rail, since the rest of the ramp adds nothing
        lead = min(abs(level - start), 0.12)
        start = level - direction * lead
        begin = -lead / slope
        half = self.vdd / 2

        def watch(index):
            def event(t, y):
                return y[index] - half
            return event

        state, times = self.settle(start, level), [None, None, None]
        for end in (4e-9, 10e-9):
            result = solve_ivp(lambda t, y: self.slopes(y, level + direction * slope * t, level), (begin, end), state,
                               method="BDF", events=[watch(3), watch(5), watch(6)], rtol=1e-6, atol=1e-7,
                               max_step=20e-12)
            for index, found in enumerate(result.t_events):
                if times[index] is None and len(found):
                    times[index] = float(found[0])
            if None not in times:
                return Steering(times[1], times[2], times[0])
            begin, state = end, result.y[:, -1]
        raise SelfclkError("the comparator does not switch within 10 ns of the threshold crossing")


def step_s(curves, w, l, vdd, load_f, stacked=False):
    """Delay of a gate output through half the supply, its driving device, or pair of devices, fully on."""
    if stacked:
        average = 0.5 * (curves.stack(w, l, vdd, vdd, vdd) + curves.stack(w, l, vdd, vdd / 2, vdd))
    else:
        average = 0.5 * (curves.device(w, l, vdd, vdd) + curves.device(w, l, vdd, vdd / 2))
    return load_f * vdd / 2 / average


def node_loads(corner, vdd, wiring=NO_WIRING):
    n, p = corner.n, corner.p
    half = vdd / 2

    def gates(n_um, p_um):
        return gate_f(n, n_um, L_MIN_UM, half, half) + gate_f(p, p_um, L_MIN_UM, half, half)

    def drains(n_um, p_um):
        return drain_f(n, n_um, L_MIN_UM, half, half) + drain_f(p, p_um, L_MIN_UM, half, half)

    found = {
        "d": drains(2 * NOR_N_UM, NOR_P_UM) + gate_f(n, SWITCH_W_UM + SELECT_W_UM, L_MIN_UM, half, half)
        + 2 * gates(INVERTER_N_UM, INVERTER_P_UM),
        "xa": drains(INVERTER_N_UM, INVERTER_P_UM) + gates(NOR_N_UM, NOR_P_UM),
        "chg": drains(2 * NOR_N_UM, NOR_P_UM) + gate_f(n, SWITCH_W_UM, L_MIN_UM, half, half)
        + gates(INVERTER_N_UM, INVERTER_P_UM),
        "enb": drains(INVERTER_N_UM, INVERTER_P_UM) + 2 * gates(NOR_N_UM, NOR_P_UM)
        + gate_f(n, HOLD_W_UM, L_MIN_UM, half, half),
        "ck": drains(INVERTER_N_UM, INVERTER_P_UM) + gates(CLOCK_N_UM, CLOCK_P_UM),
        "clk": drains(CLOCK_N_UM, CLOCK_P_UM) + CLOCK_LOAD_F,
    }
    return {name: value + wiring.get(name, 0.0) for name, value in found.items()}


def clock_buffer_s(corner, vdd, wiring=NO_WIRING):
    """From d rising to clk rising: the small inverter falls, the large one rises."""
    load = node_loads(corner, vdd, wiring)
    return (step_s(corner.n, INVERTER_N_UM, L_MIN_UM, vdd, load["ck"])
            + step_s(corner.p, CLOCK_P_UM, L_MIN_UM, vdd, load["clk"]))


# period, first edge and supply current

def turnaround(steering, into, away):
    """Charge left on vc by one turn, in coulombs, and the time it takes. The current that ran into the threshold
    (into) stops at one switch time and the current that leaves (away) starts at the other; between them either
    both run or neither does."""
    stop, start = steering.charge_s, steering.discharge_s
    if into < 0:
        stop, start = steering.discharge_s, steering.charge_s
    charge = into * stop + away * max(0.0, stop - start)
    return charge, max(stop, start)


def dump_levels(corner, vdd, state, charge, discharge):
    """Voltage of the steered mirror drains while their currents run into the dump diodes."""
    low = corner.n.gate_of(DUMP_N_W_UM, MIRROR_L_UM, charge)
    high = vdd - corner.p.gate_of(DUMP_P_W_UM, MIRROR_L_UM, discharge)

    # the switch into the pmos dump sits with its source near its gate drive, so it may follow rather than pass
    def excess(source):
        return corner.n.device(SWITCH_W_UM, L_MIN_UM, vdd - source, high - source) - discharge

    follower = brentq(excess, 0.0, high, xtol=1e-6) if excess(0.0) > 0 else 0.0
    return low + switch_drop(corner.n, vdd, low, charge), follower


def predict(sizes, corner, vdd=None, wiring=NO_WIRING):
    """Frequency, period, currents, thresholds and delays of the free-running clock at one corner and supply, all
    from that corner's own tables, resistor and capacitor corner and temperature."""
    vdd = corner.vdd if vdd is None else vdd
    state = bias(sizes, corner, vdd)
    key = (vdd, state, tuple(sorted(wiring.items())))
    if key not in corner.chains:
        corner.chains[key] = Chain(corner, vdd, state, wiring)
    chain = corner.chains[key]

    # vr swings from one tap to the other at each turn, so every period its capacitance takes charge from th and
    # gives it to tl, which narrows the hysteresis; a few passes settle the period and the pumped current together
    pumped = 0.0
    for _ in range(PUMP_PASSES):
        found = cycle(sizes, corner, vdd, state, chain, wiring, pumped)
        pumped = found["select_f"] * (found["levels"].high - found["levels"].low) / found["period"]
    return found["figures"]


def cycle(sizes, corner, vdd, state, chain, wiring, pumped):
    levels = thresholds(sizes, corner, vdd, state, pumped)
    load = loads(sizes, corner, vdd, state, levels, chain.tail_a, wiring)
    high, low = levels.high, levels.low

    def charging(v):
        return charge_a(corner, vdd, state, v)

    def discharging(v):
        return discharge_a(corner, vdd, state, v)

    up_slope = charging(high) / load.charging
    down_slope = discharging(low) / load.discharging
    rising = chain.switch_s(high, up_slope, low)
    falling = chain.switch_s(low, down_slope, high)
    charge_dump, discharge_dump = dump_levels(corner, vdd, state, charging(high), discharging(low))

    # at the high threshold the charge current runs on, and the discharge mirror's drain joins vc from its dump.
    # A mirror stops at its rail, so an overshoot past dvss or dvdd ends there and the joining drain shares its
    # charge with vc at that level
    ran, top_s = turnaround(rising, charging(high), -discharging(high))
    over = min(high + ran / load.charging, vdd)
    peak = over + load.discharge_node * (discharge_dump - over) / load.discharging
    ran, bottom_s = turnaround(falling, -discharging(low), charging(low))
    under = max(low + ran / load.discharging, 0.0)
    valley = under + load.charge_node * (charge_dump - under) / load.charging

    down_s = ramp_s(discharging, load.discharging, peak, low)
    up_s = ramp_s(charging, load.charging, valley, high)
    period = top_s + down_s + bottom_s + up_s

    # the first edge, once en has turned enb and chg over, ramps vc up from vh with the charge mirror's drain joined
    nodes = node_loads(corner, vdd, wiring)
    enable_s = (step_s(corner.n, INVERTER_N_UM, L_MIN_UM, vdd, nodes["enb"])
                + step_s(corner.p, NOR_P_UM, L_MIN_UM, vdd, nodes["chg"], stacked=True))
    start = levels.hold + load.charge_node * (charge_dump - levels.hold) / load.charging
    first = (enable_s + ramp_s(charging, load.charging, start, high) + rising.discharge_s
             + clock_buffer_s(corner, vdd, wiring))

    static = (state.core_a + state.mirror_a + levels.current_a + chain.tail_a
              + charging((high + low) / 2) + discharging((high + low) / 2))
    stage = STAGE_UNITS * corner.p.device(STAGE_P_W_UM, STAGE_P_L_UM, vdd - state.pg, vdd / 2) / 2
    switched = sum(nodes[name] for name in ("d", "xa", "chg", "ck", "clk")) + chain.capacitance[2:].sum()
    supply = static + stage + switched * vdd / period

    balance = corner.p.gate_of(INPUT_W_UM, INPUT_L_UM, chain.tail_a / 2, 0.4)
    select = (gate_f(corner.p, INPUT_W_UM, INPUT_L_UM, balance, 0.4)
              + 2 * drain_f(corner.n, SELECT_W_UM, L_MIN_UM, 0.0, (high + low) / 2) + wiring.get("vr", 0.0))
    return {"levels": levels, "period": period, "select_f": select, "figures": {
        "corner": corner.name,
        "vdd": vdd,
        "frequency_mhz": 1e-6 / period,
        "period_ns": period * 1e9,
        "bias_ua": state.core_a * 1e6,
        "charge_ua": charging(high) * 1e6,
        "discharge_ua": discharging(low) * 1e6,
        "tail_ua": chain.tail_a * 1e6,
        "high_v": high,
        "low_v": low,
        "hold_v": levels.hold,
        "dv_mv": (high - low) * 1e3,
        "timing_ff": load.charging * 1e15,
        "ramp_ns": (up_s + down_s) * 1e9,
        "delay_high_ns": top_s * 1e9,
        "delay_low_ns": bottom_s * 1e9,
        "peak_v": peak,
        "valley_v": valley,
        "first_edge_ns": first * 1e9,
        "supply_ua": supply * 1e6,
        "pumped_ua": pumped * 1e6,
    }}


def figures(sizes, corner, wiring=NO_WIRING):
    """Prediction at each of the three supplies and the change of frequency across them."""
    found = {f"{vdd:g}": predict(sizes, corner, vdd, wiring) for vdd in SUPPLIES}
    frequencies = [entry["frequency_mhz"] for entry in found.values()]
    found["fchange_pct"] = (max(frequencies) - min(frequencies)) / found["1.2"]["frequency_mhz"] * 100
    return found


# sizing

def resistor_for(corner, target_a):
    """Length of the rppd unit that sets the bias current at a corner's own supply."""
    def excess(length):
        return math.log(bias(Sizes(length, 0.0), corner, corner.vdd).core_a / target_a)

    try:
        return snap(brentq(excess, 10.0, 80.0, xtol=1e-4))
    except ValueError:
        raise SelfclkError(f"no rppd unit from 10 to 80 um gives {target_a * 1e6:g} uA at {corner.name}") from None


def cap_for(resistor_um, corner, period_s, smallest=4.0, largest=30.0, wiring=NO_WIRING, closest=False):
    """Side of the timing capacitor that gives a period at the slow corner at its own supply. Below a few um the
    loop delays dominate and the ramps leave the thresholds' range, so the search starts at the smallest side, in
    steps of 0.25 um, at which the model still finds the loop. When even that side is too slow, closest gives it
    instead of an error."""
    def excess(side):
        return predict(Sizes(resistor_um, side), corner, wiring=wiring)["period_ns"] * 1e-9 - period_s

    low = smallest
    while True:
        try:
            at_low = excess(low)
            break
        except SelfclkError:
            low += 0.25
            if low >= largest:
                raise SelfclkError(f"{corner.name}: the model finds no loop with a timing capacitor from "
                                   f"{smallest:g} to {largest:g} um") from None
    if closest and at_low > 0:
        return snap(low)
    try:
        return snap(brentq(excess, low, largest, xtol=1e-3))
    except ValueError:
        raise SelfclkError(f"{corner.name}: no timing capacitor from {low:g} to {largest:g} um gives "
                           f"{period_s * 1e9:g} ns") from None


def size(everywhere, slow=SLOW_CORNER, reference=BIAS_CORNER, wiring=NO_WIRING, closest=False):
    for name in (slow, reference):
        if name not in everywhere:
            raise SelfclkError(f"no corner named {name}")
    resistor = resistor_for(everywhere[reference], BIAS_UA * 1e-6)
    return Sizes(resistor, cap_for(resistor, everywhere[slow], DESIGN_PERIOD_NS * 1e-9, wiring=wiring,
                                   closest=closest))


def checks(prediction):
    """The targets, each with its figure: the slow period, the fastest phase, the supply change and the current."""
    slow = float(prediction[SLOW_CORNER]["1.14"]["period_ns"])
    fast = float(min(entry["period_ns"] for entry in prediction[FAST_CORNER].values() if isinstance(entry, dict)))
    change = float(max(entry["fchange_pct"] for entry in prediction.values()))
    current = float(prediction[BIAS_CORNER]["1.2"]["supply_ua"])
    return {
        "slow_period_ns": slow, "slow_period_ok": slow <= PERIOD_NS,
        "fast_period_ns": fast, "fast_period_ok": fast >= PHASE_MIN_NS,
        "fchange_pct": change, "fchange_ok": change <= CHANGE_PCT,
        "supply_ua": current, "supply_ok": current <= CURRENT_UA,
    }


# files

def layout_wiring(path):
    """Wiring of each modelled node of an extracted self-clock, in farads."""
    try:
        found = {net: extracted.net_wiring(path, net) for net in WIRED_NETS}
    except extracted.NetlistError as error:
        raise SelfclkError(str(error)) from None
    if not all(found.values()):
        missing = [net for net, value in found.items() if not value]
        raise SelfclkError(f"{path}: no wiring on {', '.join(missing)}")
    return found


def design(folder="build/tables", limits="signoff/sar10.limits.toml", wiring=NO_WIRING, closest=False):
    """Sizes and the prediction at every corner. With the wiring of a layout, the devices take the tables of their
    drawn form, whose overlaps the kit makes smaller once the wiring is extracted."""
    everywhere = corners(folder, limits, drawn=bool(wiring))
    sizes = size(everywhere, wiring=wiring, closest=closest)
    return sizes, predicted(sizes, everywhere, wiring)


def predicted(sizes, everywhere, wiring=NO_WIRING):
    """The prediction of the sizes at every corner, which must keep the fastest phase."""
    try:
        prediction = {name: figures(sizes, corner, wiring) for name, corner in everywhere.items()}
    except tables.TablesError as error:
        raise SelfclkError(str(error)) from None
    found = checks(prediction)
    if not found["fast_period_ok"]:
        raise SelfclkError(f"{FAST_CORNER}: the period falls to {found['fast_period_ns']:.2f} ns, below the "
                           f"{PHASE_MIN_NS:g} ns that a phase needs")
    return prediction


def write(out="build", folder=None, limits="signoff/sar10.limits.toml", layout=None, closest=False):
    """Sizes, prediction and netlist, with the wiring of an extracted layout of the clock when one is given."""
    out = Path(out)
    wiring = layout_wiring(layout) if layout else NO_WIRING
    sizes, prediction = design(folder or out / "tables", limits, wiring, closest)
    save(out, sizes, prediction, wiring)
    return sizes, prediction


def write_sizes(out="build", wiring=NO_WIRING, folder=None, limits="signoff/sar10.limits.toml", closest=False):
    """Sizes on the given wiring and their netlist, without the prediction, for a pass of the wiring loop that
    another pass may follow."""
    out = Path(out)
    sizes = size(corners(folder or out / "tables", limits, drawn=bool(wiring)), wiring=wiring, closest=closest)
    files.write_text(out / "netlist" / "selfclk.spice", netlist(sizes))
    return sizes


def write_prediction(out, sizes, wiring=NO_WIRING, folder=None, limits="signoff/sar10.limits.toml"):
    """The prediction of sizes at every corner on the wiring that sized them, with the netlist and the record."""
    out = Path(out)
    prediction = predicted(sizes, corners(folder or out / "tables", limits, drawn=bool(wiring)), wiring)
    save(out, sizes, prediction, wiring)
    return prediction


def save(out, sizes, prediction, wiring=NO_WIRING):
    out = Path(out)
    files.write_text(out / "netlist" / "selfclk.spice", netlist(sizes))
    record = {"sizes": dataclasses.asdict(sizes), "prediction": prediction, "checks": checks(prediction),
              "wiring_ff": {net: value * 1e15 for net, value in wiring.items()}}
    files.write_text(out / "selfclk" / "design.json", json.dumps(record, indent=1) + "\n")


def read(path="build/selfclk/design.json"):
    try:
        record = json.loads(Path(path).read_text())
        sizes = Sizes(**record["sizes"])
        prediction = record["prediction"]
        for corner in prediction.values():
            for vdd in SUPPLIES:
                float(corner[f"{vdd:g}"]["frequency_mhz"])
        return sizes, prediction
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise SelfclkError(f"{path}: cannot read the selfclk design ({error})") from None
