import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import extracted

GROUNDS = ("0", "gnd")


class Limit(NamedTuple):
    """A stated maximum between two terminals, taken on the magnitude of v(first) - v(second).

    kind "stated" is held at every node and time. kind "gate" (gate to bulk of a MOS) is accepted at every moment
    where the device's gate-source and gate-drain voltages stay within their limit with the gate on the side of the
    bulk where the channel inverts (above it for an nmos, below it for a pmos), since VGS and VGD then bound the oxide
    voltage in inversion and in depletion while an accumulated channel puts the whole gate-to-bulk voltage on the
    oxide, and it is judged at every other moment.
    kind "junction" is a drain- or source-to-bulk junction. volts is None where the kit states no maximum, and the
    pair is then printed as not judged.
    """
    pair: tuple
    volts: object
    kind: str


def _mos(stated, junction):
    return (Limit(("g", "s"), stated, "stated"), Limit(("g", "d"), stated, "stated"),
            Limit(("d", "s"), stated, "stated"), Limit(("g", "b"), stated, "gate"),
            Limit(("d", "b"), junction, "junction"), Limit(("s", "b"), junction, "junction"))


# VGS, VGD and VDS of the lv MOS: the SG13G2_dev Spice model library states a maximum drain-source voltage of 1.5 V
# under Low Voltage (lv) MOS Transistors, below the VGS of up to 1.65 V at 125 C of the SG13G2 Process
# Specification, sections 2.1 (NMOS) and 2.2 (PMOS), so the gate pairs are held to the same 1.5 V.
LV_STATED = 1.5
# VGS, VGD and VDS of the hv MOS: the SG13G2 Process Specification, sections 2.4 (HV-NMOS, VGS up to 3.3 V at 27 C
# for gate lengths from 0.6 um) and 2.5 (HV-PMOS, from 0.5 um), and the SG13G2_dev Spice model library, maximum
# drain-source voltage 3.3 V under High Voltage (hv) MOS Transistors.
HV_STATED = 3.3
# Drain- and source-to-bulk junctions: Junction Breakdown of the SG13G2 Process Specification, BVNPW 12 V in
# section 2.1 (NMOS), BVPNW -12 V in section 2.2 (PMOS), BVNPWhv 12 V in section 2.4 and BVPNWhv -12 V in section
# 2.5, each measured as in section 4 (Attachment A: Measurement Conditions), A.f3, at 1 mA/cm2 through the source
# or drain to body diode surrounded by STI. Sections 2.1 and 2.2 are the thin-oxide devices of the lv models (their
# test devices are 0.13 um long), while the thick-oxide ones have their own figures. The figure stands in the
# target column, with no minimum stated; a forward bias is held to the same magnitude.
JUNCTION = 12.0

LIMITS = {
    "sg13_lv_nmos": _mos(LV_STATED, JUNCTION),
    "sg13_lv_pmos": _mos(LV_STATED, JUNCTION),
    "sg13_hv_nmos": _mos(HV_STATED, JUNCTION),
    "sg13_hv_pmos": _mos(HV_STATED, JUNCTION),
    # SG13G2 Process Specification, section 2.12, breakdown voltage BVMIM of 15 V minimum
    "cap_cmim": (Limit(("plus", "minus"), 15.0, "stated"),),
    # the SG13G2 Process Specification states no voltage maximum for the poly resistors (sections 2.7 Rsil, 2.8
    # Rppd and 2.9 Rhigh), so their largest voltage between two terminals is printed as not judged
    "rsil": (),
    "rppd": (),
    "rhigh": (),
}

# the side of the bulk where the gate inverts the channel
POLARITY = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1, "sg13_hv_nmos": 1, "sg13_hv_pmos": -1}

TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("plus", "minus"),
    "rsil": ("1", "2", "bn"),
    "rppd": ("1", "2", "bn"),
    "rhigh": ("1", "2", "bn"),
}

JUDGED, ACCEPTED, UNJUDGED = "judged", "accepted", "not judged"

_WORD = re.compile(r"(?:\{[^}]*\}|'[^']*'|\S)+")
_INLINE = re.compile(r"(;|\s\$).*")


class VoltageError(Exception):
    pass


class Instance(NamedTuple):
    name: str
    nets: list
    cell: str
    where: str


class Subcircuit(NamedTuple):
    ports: list
    instances: list


class Device(NamedTuple):
    path: str
    cell: str
    nodes: dict
    where: str


class Waveform(NamedTuple):
    time: np.ndarray
    columns: dict
    values: np.ndarray


class Stress(NamedTuple):
    """The largest voltage of one pair of a device over the moments where it is judged (status judged), where a
    gate-to-bulk voltage is accepted (accepted), or over every moment where no maximum is stated (not judged)."""
    path: str
    cell: str
    nodes: dict
    pair: tuple
    volts: float
    time: float
    limit: object
    kind: str = "stated"
    status: str = JUDGED

    @property
    def ratio(self):
        return self.volts / self.limit if self.status == JUDGED else None

    @property
    def passed(self):
        return self.status != JUDGED or self.volts <= self.limit


class Report(NamedTuple):
    items: list

    @property
    def judged(self):
        return [item for item in self.items if item.status == JUDGED]

    @property
    def devices(self):
        """The worst judged pair of each device that has one, in the order of the netlist."""
        worst = {}
        for item in self.judged:
            if item.path not in worst or item.ratio > worst[item.path].ratio:
                worst[item.path] = item
        return list(worst.values())

    @property
    def worst(self):
        return max(self.judged, key=lambda item: item.ratio)

    @property
    def passed(self):
        return all(item.passed for item in self.judged)

    @property
    def accepted(self):
        return [item for item in self.items if item.status == ACCEPTED]

    @property
    def unjudged(self):
        return [item for item in self.items if item.status == UNJUDGED]

    @property
    def junction(self):
        """The largest drain- or source-to-bulk voltage, judged or not, or None without a MOS."""
        junctions = [item for item in self.items if item.kind == "junction"]
        return max(junctions, key=lambda item: item.volts) if junctions else None


# netlist

def _statements(text, source):
    lines = [re.sub(r"\s*=\s*", "=", _INLINE.sub("", line)) for line in text.splitlines()]
    return [(number, words) for number, words, _ in extracted.statements(lines, source, _WORD.findall, VoltageError)]


def _names(words):
    names = []
    for word in words:
        if word.lower() == "params:" or "=" in word:
            break
        names.append(word.lower())
    return names


def _parse(text, source):
    subcircuits, top, global_nets = {}, [], set()
    current = None
    control = False
    for number, words in _statements(text, source):
        where = f"{source}:{number}"
        head = words[0].lower()
        if control:
            control = head != ".endc"
        elif head == ".control":
            control = True
        elif head == ".end":
            break
        elif head == ".subckt":
            if current is not None:
                raise VoltageError(f"{where}: .subckt inside the definition of {current}")
            names = _names(words[1:])
            if not names:
                raise VoltageError(f"{where}: .subckt without a name")
            current = names[0]
            if current in subcircuits:
                raise VoltageError(f"{where}: subcircuit {current} is defined twice")
            if current in LIMITS:
                raise VoltageError(f"{where}: the netlist defines {current}, which is a kit device")
            subcircuits[current] = Subcircuit(names[1:], [])
        elif head == ".ends":
            if current is None:
                raise VoltageError(f"{where}: .ends without .subckt")
            current = None
        elif head == ".global":
            global_nets.update(word.lower() for word in words[1:])
        elif not head.startswith("."):
            names = _names(words[1:])
            if head.startswith("x") and not names:
                raise VoltageError(f"{where}: instance {words[0]} without a subcircuit")
            # another element is taken only where it names a kit device, as C... cap_cmim of a schematic does
            if not head.startswith("x") and (not names or names[-1] not in LIMITS):
                continue
            instance = Instance(head, names[:-1], names[-1], where)
            (subcircuits[current].instances if current is not None else top).append(instance)
    if current is not None:
        raise VoltageError(f"{source}: subcircuit {current} has no .ends")
    return subcircuits, top, global_nets


def devices(text, top=None, source="netlist"):
    """Every kit device under the top level, or under the instance path top, with the rawfile node of each terminal.

    A node takes its instance path and local net (xdut.x1.mid) as ngspice names it, ports take the net of the
    parent, and ground is 0.
    """
    subcircuits, instances, global_nets = _parse(text, source)
    found, paths = [], set()
    top = top.lower() if top is not None else None

    def checked(path):
        return top is None or path.startswith(top + ".")

    def expand(instances, prefix, resolve, stack):
        for instance in instances:
            path = prefix + instance.name
            paths.add(path)
            nets = [resolve(net) for net in instance.nets]
            if instance.cell in subcircuits:
                if instance.cell in stack:
                    raise VoltageError(f"{instance.where}: subcircuit {instance.cell} instantiates itself")
                ports = subcircuits[instance.cell].ports
                if len(nets) != len(ports):
                    raise VoltageError(f"{instance.where}: {instance.name} has {len(nets)} nets, "
                                       f"subcircuit {instance.cell} has {len(ports)} ports")
                expand(subcircuits[instance.cell].instances, path + ".", _resolver(path, dict(zip(ports, nets)),
                       global_nets), stack + (instance.cell,))
            elif instance.cell in LIMITS:
                terminals = TERMINALS[instance.cell]
                if len(nets) != len(terminals):
                    raise VoltageError(f"{instance.where}: {instance.cell} {instance.name} has {len(nets)} nets, "
                                       f"not {len(terminals)}")
                found.append(Device(path, instance.cell, dict(zip(terminals, nets)), instance.where))
            elif checked(path):
                raise VoltageError(f"{instance.where}: subcircuit {instance.cell} of {path} is not defined "
                                   f"and is not a kit device that this check knows")

    expand(instances, "", lambda net: "0" if net in GROUNDS else net, ())

    if top is not None:
        if top not in paths:
            raise VoltageError(f"{source}: no instance {top}")
        found = [device for device in found if device.path.startswith(top + ".")]
    if not found:
        raise VoltageError(f"{source}: no kit device{' under ' + top if top else ''}")
    return found


def _resolver(path, ports, global_nets):
    def resolve(net):
        if net in GROUNDS:
            return "0"
        if net in ports:
            return ports[net]
        if net in global_nets:
            return net
        return f"{path}.{net}"
    return resolve


# rawfile

def waveform(path):
    """Node voltages of an ASCII rawfile that ngspice wrote from a transient."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise VoltageError(f"{path}: cannot be read ({error.strerror})") from None
    if b"\nBinary:" in data:
        raise VoltageError(f"{path}: binary rawfile (ngspice writes ASCII after set filetype=ascii)")
    try:
        lines = data.decode().splitlines()
    except UnicodeDecodeError:
        raise VoltageError(f"{path}: not a text file") from None

    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    if index == len(lines):
        raise VoltageError(f"{path}: no Variables: line")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise VoltageError(f"{path}: No. Variables or No. Points missing or not a number") from None
    if "complex" in header.get("flags", ""):
        raise VoltageError(f"{path}: complex values, not a transient")
    if count < 2 or points < 1:
        raise VoltageError(f"{path}: {count} variables and {points} points")

    columns = {}
    for column in range(count):
        index += 1
        words = lines[index].split() if index < len(lines) else []
        if len(words) < 3 or words[0] != str(column):
            raise VoltageError(f"{path}:{index + 1}: variable {column} expected")
        name, kind = words[1].lower(), words[2].lower()
        if column == 0 and name != "time":
            raise VoltageError(f"{path}:{index + 1}: first variable is {name}, not time")
        # ngspice-45 writes node voltages as v(name), and a bare name is taken as well
        if kind == "voltage":
            columns[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = column
    index += 1
    if index == len(lines) or lines[index].strip() != "Values:":
        raise VoltageError(f"{path}:{index + 1}: Values: expected")

    values = np.empty((points, count))
    point, column = -1, count
    for number, line in enumerate(lines[index + 1:], index + 2):
        words = line.split()
        if not words:
            continue
        if len(words) == 2 and column == count:
            point += 1
            if point == points:
                raise VoltageError(f"{path}:{number}: more points than the {points} stated")
            if words[0] != str(point):
                raise VoltageError(f"{path}:{number}: point {point} expected, {words[0]} found")
            column = 0
        elif len(words) == 2:
            raise VoltageError(f"{path}:{number}: point {point} has {column} of {count} values")
        elif len(words) != 1 or column == count:
            raise VoltageError(f"{path}:{number}: line not understood: {line.strip()}")
        try:
            value = float(words[-1])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise VoltageError(f"{path}:{number}: value {words[-1]} is not a number")
        values[point, column] = value
        column += 1
    if point + 1 != points or column != count:
        raise VoltageError(f"{path}: cut short, {point + 1} of {points} points")
    return Waveform(values[:, 0], columns, values)


# check

def _largest(difference, time, mask=None):
    if mask is not None:
        difference = np.where(mask, difference, -np.inf)
    point = int(np.argmax(difference))
    return float(difference[point]), float(time[point])


def stress(device, wave, source="waveform"):
    """Every pair of a device with its largest voltage and the time of it: over the moments where the pair is
    judged, over those where a gate-to-bulk voltage above its limit is accepted, and for a device or junction
    without a stated maximum over every moment, as not judged."""
    traces = {}
    for terminal, node in device.nodes.items():
        if node == "0":
            traces[terminal] = np.zeros_like(wave.time)
        elif node in wave.columns:
            traces[terminal] = wave.values[:, wave.columns[node]]
        else:
            raise VoltageError(f"{source}: node {node} of {device.path} ({terminal}) is not in the waveform")

    def voltage(pair):
        return traces[pair[0]] - traces[pair[1]]

    def item(pair, volts, time, limit, kind, status):
        return Stress(device.path, device.cell, device.nodes, pair, volts, time, limit, kind, status)

    limits = LIMITS[device.cell]
    if not limits:
        terminals = TERMINALS[device.cell]
        pairs = [(first, second) for index, first in enumerate(terminals) for second in terminals[index + 1:]]
        found = [(*_largest(np.abs(voltage(pair)), wave.time), pair) for pair in pairs]
        volts, time, pair = max(found, key=lambda entry: entry[0])
        return [item(pair, volts, time, None, "none", UNJUDGED)]

    items = []
    for limit in limits:
        magnitude = np.abs(voltage(limit.pair))
        if limit.kind == "gate":
            within = np.ones(len(wave.time), dtype=bool)
            for other in limits:
                if other.kind == "stated" and "g" in other.pair:
                    within &= np.abs(voltage(other.pair)) <= other.volts
            accepted = within & (POLARITY[device.cell] * voltage(limit.pair) >= 0)
            if not accepted.all():
                items.append(item(limit.pair, *_largest(magnitude, wave.time, ~accepted), limit.volts, limit.kind,
                                  JUDGED))
            if accepted.any():
                volts, time = _largest(magnitude, wave.time, accepted)
                if volts > limit.volts:
                    items.append(item(limit.pair, volts, time, limit.volts, limit.kind, ACCEPTED))
        else:
            items.append(item(limit.pair, *_largest(magnitude, wave.time), limit.volts, limit.kind,
                              JUDGED if limit.volts is not None else UNJUDGED))
    return items


def check(netlist_text, raw_path, top=None, source="netlist"):
    found = devices(netlist_text, top, source)
    wave = waveform(raw_path)
    report = Report([item for device in found for item in stress(device, wave, raw_path)])
    if not report.judged:
        raise VoltageError(f"{source}: no device with a stated maximum{' under ' + top if top else ''}")
    return report


def line(item):
    """One pair of one device as text."""
    text = (f"{item.path:<24} {item.cell:<13} {'-'.join(item.pair):<5} {item.volts:8.4f} V "
            f"at {item.time * 1e9:9.3f} ns  ")
    if item.status == JUDGED:
        text += f"limit {item.limit:4.1f} V  ratio {item.ratio:6.3f}  {'pass' if item.passed else 'FAIL'}"
    elif item.status == ACCEPTED:
        text += f"limit {item.limit:4.1f} V  accepted, gate-source and gate-drain within it"
    else:
        text += "no stated maximum, not judged"
    return text + f"  ({', '.join(f'{terminal}: {item.nodes[terminal]}' for terminal in item.pair)})"


def summary(report):
    """The accepted gate-to-bulk voltages, the pairs not judged, the largest junction voltage and the worst."""
    lines = [f"accepted: {line(item)}" for item in report.accepted]
    lines += [f"not judged: {line(item)}" for item in report.unjudged]
    if report.junction is not None:
        lines.append(f"largest junction: {line(report.junction)}")
    lines.append(f"worst: {line(report.worst)}")
    return lines


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise VoltageError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise VoltageError(f"{path}: not a text file") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wetcap.voltages",
                                     description="Voltages between the terminals of every kit device in a transient, "
                                                 "against the kit's stated maxima.")
    parser.add_argument("netlist", help="netlist that holds the top-level instance, e.g. the testbench deck")
    parser.add_argument("rawfile", help="ASCII rawfile of the transient (set filetype=ascii, then write)")
    parser.add_argument("--top", help="instance path whose devices are checked, e.g. xdut (default every device)")
    arguments = parser.parse_args(argv)

    try:
        report = check(_read(arguments.netlist), arguments.rawfile, arguments.top, source=arguments.netlist)
    except VoltageError as error:
        print(f"voltages: {error}", file=sys.stderr)
        return 2

    for item in report.devices:
        print(line(item))
    for text in summary(report):
        print(text)
    worst = report.worst
    print(f"stress_ratio = {worst.ratio:.6g}")
    print(f"stress_v = {worst.volts:.6g}")
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
