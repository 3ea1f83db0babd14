import re
from pathlib import Path

from . import files

NAME = "sar10"
BITS = 10
PORTS = ("vip", "vin", "vcm", "sample", *(f"d{bit}" for bit in reversed(range(BITS))), "eoc", "avdd", "avss", "dvdd",
         "dvss")

# each block's ports take the top net of the same name, except where a block names a net differently
INSTANCES = (
    ("xsampler", "sampler", {}),
    ("xcdac", "cdac", {}),
    ("xdacsw", "dacsw", {}),
    ("xcomparator", "comparator", {"vip": "top_p", "vin": "top_n"}),
    ("xselfclk", "selfclk", {}),
    ("xsarlogic", "sarlogic", {}),
)


class TopError(Exception):
    pass


def ports_of(path, cell):
    """Port order of a block as its netlist defines it."""
    try:
        text = Path(path).read_text().replace("\n+", " ")
    except OSError as error:
        raise TopError(f"{path}: {error.strerror}") from None
    found = re.findall(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if len(found) != 1:
        raise TopError(f"{path}: {len(found)} definitions of subcircuit {cell}, expected one")
    return found[0].split()


def definition(path, cell):
    """The text of a block's one definition in a netlist, from .subckt to .ends."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TopError(f"{path}: cannot be read ({error.strerror})") from None
    found = re.findall(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if len(found) != 1:
        raise TopError(f"{path}: {len(found)} definitions of subcircuit {cell}, expected one")
    return found[0]


def netlist(folder, source="wetcap"):
    """The converter's top cell from the blocks' netlists in a build folder, every block port joined to the top
    net of its name."""
    return joined(lambda cell: ports_of(Path(folder) / f"{cell}.spice", cell), source)


def from_cells(path, source):
    """The top cell with each block's ports read from one netlist that defines every block, such as the cells that
    sign-off hands a bench."""
    return joined(lambda cell: ports_of(path, cell), source)


def joined(ports_of_cell, source):
    lines = [f"* {NAME}: split-capacitor SAR ADC, sampler, array, switch banks, comparator, self-clock and register",
             f"* written by {source} from the blocks' netlists, joined by port name",
             f".subckt {NAME} {' '.join(PORTS)}"]
    for instance, cell, renamed in INSTANCES:
        ports = ports_of_cell(cell)
        unknown = [port for port in renamed if port not in ports]
        if unknown:
            raise TopError(f"{cell} has no port {', '.join(unknown)}")
        lines.append(f"{instance} {' '.join(renamed.get(port, port) for port in ports)} {cell}")
    lines += [f".ends {NAME}", ""]
    return "\n".join(lines)


def nets(text):
    """Every net of the top cell with the block ports on it."""
    found = {}
    blocks = {cell for _, cell, _ in INSTANCES}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in blocks:
            for net in words[1:-1]:
                found.setdefault(net, []).append(words[0])
    return found


def write(out="build"):
    folder = Path(out) / "netlist"
    text = closed(netlist(folder))
    files.write_text(folder / f"{NAME}.spice", text)
    return text


def closed(text):
    """The top cell's text, refused when a net reaches a single block and is no port of the top, which is a block
    port left open."""
    open_nets = sorted(net for net, members in nets(text).items() if len(members) == 1 and net not in PORTS)
    if open_nets:
        raise TopError(f"block ports left open in {NAME}: {', '.join(open_nets)}")
    return text
