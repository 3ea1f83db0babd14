from dataclasses import dataclass


def snap(um, grid=0.005):
    return round(round(um / grid) * grid, 6)


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple
    w_um: float = 0.0
    l_um: float = 0.0
    ng: int = 1

    def line(self):
        if self.model == "cap_cmim":
            return f"{self.name} {' '.join(self.nets)} {self.model} w={_um(self.w_um)} l={_um(self.l_um)}"
        if self.model == "rppd":
            return f"{self.name} {' '.join(self.nets)} {self.model} w={_um(self.w_um)} l={_um(self.l_um)}"
        return f"{self.name} {' '.join(self.nets)} {self.model} w={_um(self.w_um)} l={_um(self.l_um)} ng={self.ng}"


def _um(value):
    return f"{value:g}u"


def subcircuit(name, ports, comments, groups):
    """A .subckt of kit devices under comment lines, each group of devices under its title."""
    lines = [f"* {comment}" for comment in comments] + [f".subckt {name} {' '.join(ports)}"]
    for title, members in groups:
        lines.append(f"* {title}")
        lines += [member.line() for member in members]
    return "\n".join(lines + [f".ends {name}", ""])
