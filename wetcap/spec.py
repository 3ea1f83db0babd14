import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import array, kit, paper

KITS = ("ihp-sg13g2",)


class SpecError(Exception):
    pass


# section -> key -> (type, low, high); a tuple of strings lists the allowed values
SCHEMA = {
    "converter": {
        "name": (str, None, None),
        "kit": (str, KITS, None),
        "resolution_bits": (int, 10, 10),
        "sample_rate_msps": (float, 0.1, 100.0),
        "supply_v": (float, 0.9, 1.5),
        "vcm_v": (float, 0.2, 1.0),
    },
    "array": {
        "cell": (str, None, None),
        "unit_cap_ff": (float, 10.0, 500.0),
        # the low units share the row that the high bits set, so at 10 bits the low side stops at 4 bits
        "low_bits": (int, 2, 4),
        "high_bits": (int, 2, 8),
        "row_units": (int, 8, 200),
        "bridge_parasitic_ff": (float, 0.0, 100.0),
    },
    "layout": {
        "grid_um": (float, 0.001, 0.1),
    },
}

# keys that may be left out, with the value taken then; the row follows from the bit split
OPTIONAL = {
    ("array", "cell"): lambda values: "cdac",
    ("array", "row_units"): lambda values: 2**values["high_bits"] + 1,
}
CELL_NAME = re.compile(r"cdac[a-z0-9_]*")
# the array draws its sub-cells as CELL_half, CELL_unit and CELL_bridge
SUB_CELLS = ("_half", "_unit", "_bridge")


@dataclass(frozen=True)
class Spec:
    path: str
    name: str
    kit: str
    cell: str
    resolution_bits: int
    sample_rate_msps: float
    supply_v: float
    vcm_v: float
    unit_cap_ff: float
    low_bits: int
    high_bits: int
    row_units: int
    bridge_parasitic_ff: float
    grid_um: float

    @property
    def split(self):
        return paper.Split(self.low_bits, self.high_bits)

    @property
    def low_units(self):
        return self.split.low_units

    @property
    def high_units(self):
        return self.split.high_units

    @property
    def kit_root(self):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / self.kit


def _check(path, section, key, value, rule):
    kind, low, high = rule
    where = f"{path}: {section}.{key}"
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise SpecError(f"{where}: expected {kind.__name__}, got {value!r}")
    if isinstance(low, tuple):
        if value not in low:
            raise SpecError(f"{where}: unknown kit {value!r} (known: {', '.join(low)})")
        return value
    if kind is float and not math.isfinite(value):
        raise SpecError(f"{where}: {value!r} is not a finite number")
    if low is not None and not low <= value <= high:
        raise SpecError(f"{where}: {value!r} is out of range ({low} to {high})")
    return value


def load(path):
    path = str(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None
    except OSError as error:
        raise SpecError(f"{path}: cannot be read ({error.strerror})") from None

    values = {}
    for section in data:
        if section not in SCHEMA:
            raise SpecError(f"{path}: {section}: unknown section")
        if not isinstance(data[section], dict):
            raise SpecError(f"{path}: {section}: expected a table")
    for section, rules in SCHEMA.items():
        table = data.get(section)
        if table is None:
            raise SpecError(f"{path}: {section}: missing section")
        for key in table:
            if key not in rules:
                raise SpecError(f"{path}: {section}.{key}: unknown key")
        for key, rule in rules.items():
            if key in table:
                values[key] = _check(path, section, key, table[key], rule)
            elif (section, key) not in OPTIONAL:
                raise SpecError(f"{path}: {section}.{key}: missing key")
    for (section, key), default in OPTIONAL.items():
        values.setdefault(key, default(values))

    # the DAC resolves all bits but the first, which is taken with no step
    if values["low_bits"] + values["high_bits"] != values["resolution_bits"] - 1:
        raise SpecError(f"{path}: array.high_bits: low_bits + high_bits must be resolution_bits - 1")
    row = 2**values["high_bits"] + 1
    if values["row_units"] != row:
        raise SpecError(f"{path}: array.row_units: {values['row_units']} columns, but {values['high_bits']} high bits "
                        f"give a row of {row} ({row - 2} high units and two flanks); give {row} or leave the key out")
    if not CELL_NAME.fullmatch(values["cell"]):
        raise SpecError(f"{path}: array.cell: {values['cell']!r} is not a cell name of cdac followed by lower-case "
                        f"letters, digits or underscores")
    if values["cell"].endswith(SUB_CELLS):
        raise SpecError(f"{path}: array.cell: {values['cell']!r} could clash with a sub-cell of another array, "
                        f"whose names end in {', '.join(SUB_CELLS)}")
    if not 0 < values["vcm_v"] < values["supply_v"]:
        raise SpecError(f"{path}: converter.vcm_v: must lie between 0 and supply_v")

    spec = Spec(path=path, **values)
    if not spec.kit_root.is_dir():
        raise SpecError(f"{path}: converter.kit: {spec.kit} is not installed under {spec.kit_root.parent}")
    area = array.mim_area_um2(spec)
    if area > kit.MIM_AREA_PER_CHIP_UM2:
        raise SpecError(f"{path}: array.unit_cap_ff: the array holds {area:.0f} um2 of MIM, more than the kit's "
                        f"{kit.MIM_AREA_PER_CHIP_UM2:.0f} um2 a chip (MIM.gR)")
    return spec
