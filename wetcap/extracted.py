import functools
import math
import re
from typing import NamedTuple

from . import kit

GROUNDS = ("avss", "untied_substrate", "0", "gnd")
DEVICE = "cap_cmim"

_VALUE = re.compile(r"^([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpnumkKMG]?)F?$")
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "K": 1e3, "M": 1e-3, "G": 1e9}
_LENGTH = re.compile(r"^([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpnum]?)$")


class NetlistError(Exception):
    pass


class Netlist(NamedTuple):
    wiring: list
    devices: list
    ports: tuple = ()


def _farads(text, where):
    match = _VALUE.match(text)
    if not match:
        raise NetlistError(f"{where}: capacitance {text!r} not understood")
    return float(match.group(1)) * _SCALE[match.group(2)]


def _microns(name, text, where):
    match = _LENGTH.match(text)
    value = float(match.group(1)) * _SCALE[match.group(2)] * 1e6 if match else math.nan
    if not (math.isfinite(value) and value > 0):
        raise NetlistError(f"{where}: {DEVICE} {name}={text} not understood")
    return value


@functools.cache
def _device_farads(width_um, length_um, corner):
    return kit.mim_cap_ff(width_um, length_um, corner=corner) * 1e-15


def _device(words, where, corner):
    nets = [word for word in words[1:] if "=" not in word]
    parameters = [word for word in words[1:] if "=" in word]
    if len(nets) != 3 or nets[-1].lower() != DEVICE:
        raise NetlistError(f"{where}: device {words[0]} is not a two-terminal {DEVICE}")

    given = {}
    for parameter in parameters:
        name, _, text = parameter.partition("=")
        given[name.lower()] = text
    unknown = sorted(set(given) - {"w", "l", "m"})
    if unknown:
        raise NetlistError(f"{where}: {DEVICE} parameter {unknown[0]} not understood")
    for name in ("w", "l"):
        if name not in given:
            raise NetlistError(f"{where}: {DEVICE} without {name}")
    multiplier = given.get("m", "1")
    if not multiplier.isdigit() or int(multiplier) < 1:
        raise NetlistError(f"{where}: {DEVICE} m={multiplier} not understood")

    width = _microns("w", given["w"], where)
    length = _microns("l", given["l"], where)
    return nets[0], nets[1], int(multiplier) * _device_farads(width, length, corner)


def statements(lines, path, split=str.split, error=None):
    """(line number, words, text) of every SPICE statement; a "+" line continues the statement above it, comments
    in between."""
    error = error or NetlistError
    statements = []
    for number, line in enumerate(lines, 1):
        words = split(line)
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not statements:
                raise error(f"{path}:{number}: continuation line with nothing to continue")
            rest = [words[0][1:]] if len(words[0]) > 1 else []
            statements[-1][1].extend(rest + words[1:])
            continue
        statements.append((number, words, line.strip()))
    return statements


def _parse(path, with_devices, corner="typ"):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot be read ({error.strerror})") from None

    wiring, devices, ports = [], [], []
    inside = False
    for number, words, line in statements(lines, path):
        where = f"{path}:{number}"
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            for port in words[2:]:
                if "=" in port or port.lower() == "params:":
                    break
                ports.append(port)
        elif head == ".ends":
            inside = False
        elif head.startswith("."):
            continue
        elif not inside:
            raise NetlistError(f"{where}: element outside a subcircuit")
        elif head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"{where}: capacitor line too short")
            wiring.append((words[1], words[2], _farads(words[3], where)))
        elif not with_devices and head[0] in "xrm":
            continue
        elif head[0] == "x":
            first, second, farads = _device(words, where, corner)
            # a device with both plates on one net stores no charge
            if first != second:
                devices.append((first, second, farads))
        elif head[0] == "r" and len(words) >= 3 and words[1] in GROUNDS and words[2] in GROUNDS:
            continue
        elif head[0] in "rm":
            raise NetlistError(f"{where}: device not understood in a capacitor network: {line}")
        else:
            raise NetlistError(f"{where}: line not understood: {line}")
    return Netlist(wiring, devices, tuple(ports))


def wiring(path):
    """Wiring capacitors of an extracted netlist as (net, net, farads), devices left out."""
    capacitors = _parse(path, with_devices=False).wiring
    if not capacitors:
        raise NetlistError(f"{path}: no wiring capacitance found")
    return capacitors


def netlist(path, corner="typ"):
    """Wiring capacitors and cap_cmim devices of an extracted netlist, each as (net, net, farads).

    The devices take the kit's MIM density at the given capacitance corner (typ, bcs or wcs). The
    wiring has no corner, because Magic extracts it at one.
    """
    parsed = _parse(path, with_devices=True, corner=corner)
    if not parsed.wiring and not parsed.devices:
        raise NetlistError(f"{path}: no capacitors found")
    return parsed


def capacitors(path):
    """Every capacitor of an extracted netlist as (net, net, farads), cap_cmim devices included."""
    parsed = netlist(path)
    return parsed.wiring + parsed.devices


def to_ground(path, net, grounds=GROUNDS):
    """Wiring capacitance of a net to the ground nets, in farads."""
    capacitors = wiring(path)
    if not any(net in (a, b) for a, b, _ in capacitors):
        raise NetlistError(f"{path}: net {net} has no wiring capacitance")
    return sum(value for a, b, value in capacitors if (a == net and b in grounds) or (b == net and a in grounds))


def pair_wiring(path, first, second):
    """Wiring that a differential signal on two nets sees on each, the capacitance between them counted twice.

    Every other net is taken as an AC ground. A netlist without a single capacitor is a schematic, whose wiring is zero.
    """
    capacitors = _parse(path, with_devices=False).wiring
    loads = []
    for net, partner in ((first, second), (second, first)):
        total = 0.0
        for a, b, value in capacitors:
            if net not in (a, b) or a == b:
                continue
            total += 2 * value if partner in (a, b) else value
        loads.append(total)
    if capacitors and not all(loads):
        missing = [net for net, load in zip((first, second), loads) if not load]
        raise NetlistError(f"{path}: net {', '.join(missing)} has no wiring capacitance")
    return tuple(loads)


def net_wiring(path, net, apart=()):
    """Wiring capacitance of a net to every net but those in apart, in farads; 0 for a schematic, which has none."""
    capacitors = _parse(path, with_devices=False).wiring
    if not capacitors:
        return 0.0
    if not any(net in (a, b) for a, b, _ in capacitors):
        raise NetlistError(f"{path}: net {net} has no wiring capacitance")
    return sum(value for a, b, value in capacitors
               if net in (a, b) and a != b and (b if a == net else a) not in apart)
