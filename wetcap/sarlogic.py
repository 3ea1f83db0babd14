import json
import re
from dataclasses import dataclass
from pathlib import Path

from . import files, kit, ron, tables

BITS = 10
BRANCHES = 9
STAGES = 11
NAME = "sarlogic"
INPUTS = ("sample", "clk", "q", "qb")
OUTPUTS = ("en", "trk", "conv", "eoc", *(f"d{bit}" for bit in reversed(range(BITS))),
           *(f"hi{k}" for k in reversed(range(BRANCHES))), *(f"lo{k}" for k in reversed(range(BRANCHES))))
PORTS = INPUTS + OUTPUTS
SUPPLIES = ("dvdd", "dvss")

LIBRARY = Path("libs.ref") / "sg13g2_stdcell"
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
SEQUENTIAL = ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2")

# drive choice, the smallest member whose load over its input stays within a fan-out of four a stage
BUFFERS = ("sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_buf_16")
INVERTERS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_inv_16")
FAN_OUT = 4.0

# wiring until the cell is placed and extracted, about 10 um of Metal2 for each pin of a net inside the register and
# a route to the next block on each output, and an input of the same size wherever d and eoc leave the converter
PIN_WIRING_F = 1.5e-15
ROUTE_F = 20e-15
OFF_BLOCK_F = 20e-15
LOAD_CORNER = "tt"
LOAD_VDD = 1.2

# the drivers that are sized, the family of each and a net that it drives
DRIVEN = {
    "received_n": (INVERTERS, "received_n"),
    "clock_n": (BUFFERS, "clock_n"),
    "clear_n": (BUFFERS, "clear_n"),
    "d": (BUFFERS, "d9"),
    "lo": (BUFFERS, "lo8"),
    "hi": (BUFFERS, "hi8"),
    "conv": (BUFFERS, "conv"),
    "eoc": (BUFFERS, "eoc"),
    "trk": (BUFFERS, "trk"),
    "en": (BUFFERS, "en"),
}

# the blocks that take the register's outputs, and the ports of theirs that it drives
NEIGHBOURS = {
    "dacsw": ("conv", *(f"hi{k}" for k in range(BRANCHES)), *(f"lo{k}" for k in range(BRANCHES))),
    "sampler": ("trk",),
    "selfclk": ("en",),
}


class SarlogicError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple

    @property
    def nets(self):
        return dict(self.pins)


def instance(name, cell, **pins):
    return Instance(name, cell, tuple(pins.items()))


# register

def instances(drives):
    flop, flop_q = "sg13g2_dfrbp_1", "sg13g2_dfrbpq_1"
    members = [
        instance("Xreceive", drives["received_n"], A="clk", Y="received_n"),
        instance("Xclock", drives["clock_n"], A="received_n", X="clock_n"),

        # the capture is held clear while clk is high, so its start pulse ends at the first strobe, and it takes the
        # sample edge only while the oscillator is stopped
        instance("Xcapture", flop, Q="start", Q_N="start_n", CLK="sample", D="stopped", RESET_B="clock_n"),
        instance("Xclear", drives["clear_n"], A="start_n", X="clear_n"),
        instance("Xenable", flop, Q="stopped", Q_N="running", CLK="clock_n", D="idle", RESET_B="clear_n"),
        instance("Xtie", "sg13g2_tiehi", L_HI="tie_high"),

        # stage 0 is held inverted, so that the reset of an accepted sample edge makes it the active stage
        instance("Xstage0", flop, Q="stage0_n", Q_N="stage0", CLK="clock_n", D="tie_high", RESET_B="clear_n"),
    ]

    # one-hot sequence
    for k in range(1, 10):
        members.append(instance(f"Xstage{k}", flop, Q=f"stage{k}", Q_N=f"stage{k}_n", CLK="clock_n",
                                D=f"stage{k - 1}", RESET_B="clear_n"))

    # the last stage holds itself, so conv cannot pulse high when the oscillator stops a period later
    members += [
        instance("Xfinish", "sg13g2_or2_1", A="stage9", B="stage10", X="finish"),
        instance("Xstage10", flop_q, Q="stage10", CLK="clock_n", D="finish", RESET_B="clear_n"),
    ]

    # idle once no stage before the last is active, which also stops a sequence that lost its token
    members += [
        instance("Xempty_low", "sg13g2_nor4_1", A="stage1", B="stage2", C="stage3", D="stage4", Y="empty_low"),
        instance("Xempty_high", "sg13g2_nor4_1", A="stage5", B="stage6", C="stage7", D="stage8", Y="empty_high"),
        instance("Xidle", "sg13g2_and4_1", A="stage0_n", B="empty_low", C="empty_high", D="stage9_n", X="idle"),
        instance("Xconverting", "sg13g2_nor2_1", A="stage10", B="stopped", Y="converting"),
    ]

    # each stage's capture clock rises on the falling clk edge of its own phase only. A branch must stay at vcm
    # until its decision, so it takes q and qb into a flip-flop for each rail, both clear until then.
    for k in range(BITS):
        bit = BITS - 1 - k
        members += [
            instance(f"Xtake{k}", "sg13g2_or2_1", A="clock_n", B=f"stage{k}_n", X=f"take{k}"),
            instance(f"Xcode{bit}", flop_q, Q=f"bit{bit}", CLK=f"take{k}", D="q", RESET_B="clear_n"),
        ]
        if bit > 0:
            members.append(instance(f"Xhigh{bit - 1}", flop_q, Q=f"up{bit - 1}", CLK=f"take{k}", D="qb",
                                    RESET_B="clear_n"))

    # outputs
    members += [instance(f"Xd{bit}", drives["d"], A=f"bit{bit}", X=f"d{bit}") for bit in reversed(range(BITS))]
    members += [instance(f"Xlo{k}", drives["lo"], A=f"bit{k + 1}", X=f"lo{k}") for k in reversed(range(BRANCHES))]
    members += [instance(f"Xhi{k}", drives["hi"], A=f"up{k}", X=f"hi{k}") for k in reversed(range(BRANCHES))]
    members += [
        instance("Xconv", drives["conv"], A="converting", X="conv"),
        instance("Xeoc", drives["eoc"], A="stopped", X="eoc"),
        instance("Xtrk", drives["trk"], A="eoc", X="trk"),
        instance("Xen", drives["en"], A="running", X="en"),
    ]
    return members


# kit libraries

def library(kit_name="ihp-sg13g2"):
    return kit.kit_root(kit_name) / LIBRARY


def spice_pins(kit_name="ihp-sg13g2"):
    """Pin order of every cell subcircuit in the kit's SPICE library."""
    path = library(kit_name) / "spice" / "sg13g2_stdcell.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SarlogicError(f"cannot read the kit's cell library: {error}") from None
    return {match.group(1): tuple(match.group(2).split())
            for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)}


def verilog_cells(kit_name="ihp-sg13g2"):
    path = library(kit_name) / "verilog" / "sg13g2_stdcell.v"
    try:
        text = path.read_text()
    except OSError as error:
        raise SarlogicError(f"cannot read the kit's Verilog models: {error}") from None
    return set(re.findall(r"^\s*module\s+(\w+)", text, re.M))


def pin_capacitance(kit_name="ihp-sg13g2"):
    """Input pin capacitance in farads of every cell in the kit's typical Liberty file."""
    path = library(kit_name) / "lib" / LIBERTY
    try:
        text = path.read_text()
    except OSError as error:
        raise SarlogicError(f"cannot read the kit's Liberty file: {error}") from None
    found = {}
    cells = re.split(r'\n\s*cell\s*\(\s*"?(\w+)"?\s*\)', text)
    for name, body in zip(cells[1::2], cells[2::2]):
        pins = re.split(r'\n\s*pin\s*\(\s*"?(\w+)"?\s*\)', body)
        found[name] = {}
        for pin, block in zip(pins[1::2], pins[2::2]):
            value = re.search(r"\n\s*capacitance\s*:\s*([0-9.eE+-]+)", block)
            if value and re.search(r"direction\s*:\s*\"?input", block):
                found[name][pin] = float(value.group(1)) * 1e-12
    if not found:
        raise SarlogicError(f"{path}: no cells found")
    return found


# loads

def gate_loads(netlist, ports, corner):
    """Gate capacitance in farads on each named port inside a built netlist, with every gate turned on."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise SarlogicError(f"cannot read {netlist}: {error.strerror}") from None
    found = {port: 0.0 for port in ports}
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in tables.MODELS:
            continue
        gate = words[2]
        if gate not in found:
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            fingers = int(values.get("ng", "1"))
            width = float(values["w"].rstrip("u")) / fingers
            length = float(values["l"].rstrip("u"))
            table = corner[words[5]]
            found[gate] += float(table.gate_f(width, LOAD_VDD, 0.0, length)) * fingers
        except (KeyError, ValueError, tables.TablesError) as error:
            raise SarlogicError(f"{netlist}: cannot take the gate of {words[0]} ({error})") from None
    missing = [port for port, farads in found.items() if farads == 0.0]
    if missing:
        raise SarlogicError(f"{netlist}: no gate on {', '.join(missing)}")
    return found


def outside_loads(netlists, folder):
    """Gate load of each output that another block takes, from that block's built netlist at tt."""
    try:
        corner = {model: ron.load(LOAD_CORNER, model, folder) for model in tables.MODELS}
    except tables.TablesError as error:
        raise SarlogicError(f"{error} (the on-resistance tables come from wetcap.ron.sweep)") from None
    found = {}
    for block, ports in NEIGHBOURS.items():
        found.update(gate_loads(Path(netlists) / f"{block}.spice", ports, corner))
    for bit in range(BITS):
        found[f"d{bit}"] = OFF_BLOCK_F
    found["eoc"] = OFF_BLOCK_F
    return found


def net_loads(members, capacitance, outside):
    """Capacitance on every driven net: the inputs of the register's own cells, what other blocks take and the
    wiring."""
    loads, count = {}, {}
    for member in members:
        pins = capacitance.get(member.cell)
        if pins is None:
            raise SarlogicError(f"{member.cell} is not in the kit's Liberty file")
        for pin, net in member.pins:
            loads[net] = loads.get(net, 0.0) + pins.get(pin, 0.0)
            count[net] = count.get(net, 0) + 1
    for net in loads:
        loads[net] += PIN_WIRING_F * count[net]
    for net, farads in outside.items():
        loads[net] = loads.get(net, 0.0) + farads + ROUTE_F
    return loads


def choose(family, load, capacitance):
    stages = 2 if family == BUFFERS else 1
    for cell in family:
        if load <= FAN_OUT**stages * capacitance[cell]["A"]:
            return cell
    raise SarlogicError(f"{load * 1e15:.1f} fF is past the drive of {family[-1]}")


def size(capacitance, outside, passes=4):
    """Drivers sized on the loads of the netlist that they give; a driver's input is the load of the one before it,
    so the choice is repeated until it stays."""
    drives = {role: family[0] for role, (family, _) in DRIVEN.items()}
    for _ in range(passes):
        loads = net_loads(instances(drives), capacitance, outside)
        chosen = {role: choose(family, loads[net], capacitance) for role, (family, net) in DRIVEN.items()}
        if chosen == drives:
            return drives, loads
        drives = chosen
    raise SarlogicError(f"the drivers did not settle in {passes} passes")


# netlists

def verilog(members, source="wetcap"):
    nets = {net for member in members for _, net in member.pins}
    wires = sorted(net for net in nets if net not in PORTS)
    lines = [f"// {NAME}: SAR register of sg13g2_stdcell cells, written by {source}",
             f"module {NAME} ({', '.join(PORTS)});",
             f"  input {', '.join(INPUTS)};",
             f"  output {', '.join(OUTPUTS)};",
             f"  wire {', '.join(wires)};"]
    for member in members:
        pins = ", ".join(f".{pin}({net})" for pin, net in member.pins)
        lines.append(f"  {member.cell} {member.name} ({pins});")
    return "\n".join(lines + ["endmodule", ""])


def spice(members, order, source="wetcap"):
    lines = [f"* {NAME}: SAR register of sg13g2_stdcell cells, written by {source}",
             "* the cells are the kit's subcircuits from libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             f".subckt {NAME} {' '.join(PORTS + SUPPLIES)}"]
    supplies = {"VDD": "dvdd", "VSS": "dvss"}
    for member in members:
        if member.cell not in order:
            raise SarlogicError(f"{member.cell} is not in the kit's SPICE library")
        nets = member.nets
        missing = [pin for pin in order[member.cell] if pin not in nets and pin not in supplies]
        if missing:
            raise SarlogicError(f"{member.name}: pins {', '.join(missing)} of {member.cell} left open")
        lines.append(" ".join([member.name, *(nets.get(pin, supplies.get(pin)) for pin in order[member.cell]),
                               member.cell]))
    return "\n".join(lines + [f".ends {NAME}", ""])


def read_verilog(path):
    """Instances of the register's module in a structural Verilog netlist, as the generator writes it."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SarlogicError(f"{path}: cannot be read ({error.strerror})") from None
    text = re.sub(r"//[^\n]*", "", text)
    module = re.search(rf"\bmodule\s+{NAME}\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise SarlogicError(f"{path}: no module {NAME}")
    ports = tuple(port.strip() for port in module.group(1).split(","))
    if set(ports) != set(PORTS) or len(ports) != len(PORTS):
        raise SarlogicError(f"{path}: ports {', '.join(ports)} are not those of {NAME}")
    members = []
    for statement in module.group(2).split(";"):
        statement = " ".join(statement.split())
        if not statement or re.match(r"(input|output|wire)\b", statement):
            continue
        found = re.fullmatch(r"(\w+) (\w+) ?\((.*)\)", statement)
        pin = r" ?\. ?(\w+) ?\( ?(\w+) ?\) ?"
        if not found or not re.fullmatch(rf"{pin}(,{pin})*", found.group(3)):
            raise SarlogicError(f"{path}: cannot read '{statement[:60]}'")
        pins = tuple(re.findall(pin, found.group(3)))
        members.append(Instance(found.group(2), found.group(1), pins))
    if not members:
        raise SarlogicError(f"{path}: module {NAME} has no instances")
    return unique(members, path)


def read_spice(path, order=None):
    """Instances of the register's subcircuit in a SPICE netlist, each pin named from the kit's pin order and the
    supplies left out."""
    order = order or spice_pins()
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SarlogicError(f"{path}: cannot be read ({error.strerror})") from None
    lines = re.sub(r"\n\+", " ", text).splitlines()
    members, ports = [], None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == NAME:
            ports = tuple(words[2:])
            if set(ports) != set(PORTS + SUPPLIES) or len(ports) != len(PORTS + SUPPLIES):
                raise SarlogicError(f"{path}: ports {' '.join(ports)} are not those of {NAME}")
        elif words[0].lower().startswith(".ends"):
            if ports is not None:
                break
        elif ports is not None:
            name, nets, cell = words[0], words[1:-1], words[-1]
            pins = order.get(cell)
            if pins is None or len(pins) != len(nets):
                raise SarlogicError(f"{path}: {name} is no instance of a kit cell ('{line.strip()[:60]}')")
            supplies = {"VDD": "dvdd", "VSS": "dvss"}
            wrong = [pin for pin, net in zip(pins, nets) if pin in supplies and net != supplies[pin]]
            if wrong:
                raise SarlogicError(f"{path}: {name} has {', '.join(wrong)} off the supplies")
            members.append(Instance(name, cell, tuple((pin, net) for pin, net in zip(pins, nets)
                                                      if pin not in supplies)))
    if ports is None:
        raise SarlogicError(f"{path}: no subcircuit {NAME}")
    if not members:
        raise SarlogicError(f"{path}: subcircuit {NAME} has no instances")
    return unique(members, path)


def unique(members, path):
    names = [member.name for member in members]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise SarlogicError(f"{path}: {', '.join(doubled)} named twice")
    return members


# files

def write(out="build", folder=None, kit_name="ihp-sg13g2"):
    out = Path(out)
    capacitance = pin_capacitance(kit_name)
    outside = outside_loads(out / "netlist", folder or out / "tables")
    drives, loads = size(capacitance, outside)
    members = instances(drives)
    order = spice_pins(kit_name)
    known = verilog_cells(kit_name)
    unknown = sorted({member.cell for member in members} - known)
    if unknown:
        raise SarlogicError(f"{', '.join(unknown)} not in the kit's Verilog models")

    files.write_text(out / "netlist" / f"{NAME}.v", verilog(members))
    files.write_text(out / "netlist" / f"{NAME}.spice", spice(members, order))
    counts = {}
    for member in members:
        counts[member.cell] = counts.get(member.cell, 0) + 1
    record = {
        "cells": dict(sorted(counts.items())),
        "instances": len(members),
        "drivers": {role: {"cell": drives[role], "net": net, "load_ff": loads[net] * 1e15}
                    for role, (_, net) in DRIVEN.items()},
        "outside_ff": {net: farads * 1e15 for net, farads in sorted(outside.items())},
        "inputs_ff": {net: loads[net] * 1e15 for net in INPUTS},
        "wiring_ff": {"pin": PIN_WIRING_F * 1e15, "route": ROUTE_F * 1e15},
    }
    files.write_text(out / NAME / "design.json", json.dumps(record, indent=1) + "\n")
    return members, record
