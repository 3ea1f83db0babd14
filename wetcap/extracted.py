import re

GROUNDS = ("avss", "untied_substrate", "0", "gnd")

_VALUE = re.compile(r"^([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpnumkKMG]?)F?$")
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "K": 1e3, "M": 1e6, "G": 1e9}


class NetlistError(Exception):
    pass


def _farads(text, where):
    match = _VALUE.match(text)
    if not match:
        raise NetlistError(f"{where}: capacitance {text!r} not understood")
    return float(match.group(1)) * _SCALE[match.group(2)]


def wiring(path):
    """Wiring capacitors of an extracted netlist as (net, net, farads), devices left out."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot be read ({error.strerror})") from None

    capacitors = []
    inside = False
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif head.startswith("."):
            continue
        elif not inside:
            raise NetlistError(f"{where}: element outside a subcircuit")
        elif head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"{where}: capacitor line too short")
            capacitors.append((words[1], words[2], _farads(words[3], where)))
        elif head[0] in "xrm+":
            continue
        else:
            raise NetlistError(f"{where}: line not understood: {line.strip()}")
    if not capacitors:
        raise NetlistError(f"{path}: no wiring capacitance found")
    return capacitors


def to_ground(path, net, grounds=GROUNDS):
    """Wiring capacitance of a net to the ground nets, in farads."""
    capacitors = wiring(path)
    if not any(net in (a, b) for a, b, _ in capacitors):
        raise NetlistError(f"{path}: net {net} has no wiring capacitance")
    return sum(value for a, b, value in capacitors if (a == net and b in grounds) or (b == net and a in grounds))
