import argparse
import itertools
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import extracted

GROUNDS = ("0", "gnd")

# highest voltage between any two terminals of a device, in volts
LIMITS = {
    # SG13G2 Process Specification, section 2.1 (VGS up to 1.65 V at 125 C), held to the lower 1.5 V that the
    # SG13G2_dev Spice model file states as maximum drain-source voltage under Low Voltage (lv) MOS Transistors
    "sg13_lv_nmos": 1.5,
    # SG13G2 Process Specification, section 2.2, and the same model file statement
    "sg13_lv_pmos": 1.5,
    # SG13G2 Process Specification, section 2.4 (VGS up to 3.3 V at 27 C for gate lengths from 0.6 um), and the
    # SG13G2_dev Spice model file, High Voltage (hv) MOS Transistors, maximum drain-source voltage 3.3 V
    "sg13_hv_nmos": 3.3,
    # SG13G2 Process Specification, section 2.5 (VGS up to 3.3 V at 27 C for gate lengths from 0.5 um), and the
    # same model file statement
    "sg13_hv_pmos": 3.3,
    # SG13G2 Process Specification, section 2.12, breakdown voltage BVMIM of 15 V minimum
    "cap_cmim": 15.0,
}
# rppd is left out because section 2.8 of the process specification states no voltage maximum for it, so a
# netlist that holds one cannot be checked.

TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("plus", "minus"),
}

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
    path: str
    cell: str
    nodes: dict
    pair: tuple
    volts: float
    time: float
    limit: float

    @property
    def ratio(self):
        return self.volts / self.limit

    @property
    def passed(self):
        return self.volts <= self.limit


class Report(NamedTuple):
    devices: list

    @property
    def worst(self):
        return max(self.devices, key=lambda stress: stress.ratio)

    @property
    def passed(self):
        return all(stress.passed for stress in self.devices)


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
        elif head.startswith("x"):
            names = _names(words[1:])
            if not names:
                raise VoltageError(f"{where}: instance {words[0]} without a subcircuit")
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
                                   f"and is not a kit device with a stated voltage maximum")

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

def stress(device, wave, source="waveform"):
    """Largest voltage between any two terminals of a device, the pair, and its time."""
    traces = {}
    for terminal, node in device.nodes.items():
        if node == "0":
            traces[terminal] = np.zeros_like(wave.time)
        elif node in wave.columns:
            traces[terminal] = wave.values[:, wave.columns[node]]
        else:
            raise VoltageError(f"{source}: node {node} of {device.path} ({terminal}) is not in the waveform")

    worst = None
    for first, second in itertools.combinations(TERMINALS[device.cell], 2):
        difference = np.abs(traces[first] - traces[second])
        point = int(np.argmax(difference))
        if worst is None or difference[point] > worst[0]:
            worst = (float(difference[point]), (first, second), float(wave.time[point]))
    volts, pair, time = worst
    return Stress(device.path, device.cell, device.nodes, pair, volts, time, LIMITS[device.cell])


def check(netlist_text, raw_path, top=None, source="netlist"):
    found = devices(netlist_text, top, source)
    wave = waveform(raw_path)
    return Report([stress(device, wave, raw_path) for device in found])


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise VoltageError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise VoltageError(f"{path}: not a text file") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wetcap.voltages",
                                     description="Largest voltage between two terminals of every kit device in "
                                                 "a transient, against the kit's stated maximum.")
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
        print(f"{item.path:<24} {item.cell:<13} {'-'.join(item.pair):<11} {item.volts:8.4f} V "
              f"at {item.time * 1e9:9.3f} ns  limit {item.limit:4.1f} V  ratio {item.ratio:6.3f}  "
              f"{'pass' if item.passed else 'FAIL'}")
    worst = report.worst
    print(f"stress_ratio = {worst.ratio:.6g}")
    print(f"stress_v = {worst.volts:.6g}")
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
