import math
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path


NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)"

# MIM.gR of the kit's layout rules, section 6.11
MIM_AREA_PER_CHIP_UM2 = 174800.0


class KitError(Exception):
    pass


def kit_root(kit="ihp-sg13g2"):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit} not found under {root.parent} (set PDK_ROOT)")
    return root


def model_dir(kit="ihp-sg13g2"):
    return kit_root(kit) / "libs.tech" / "ngspice" / "models"


def _number(text):
    return float(text.replace("E", "e"))


def mim_density(kit="ihp-sg13g2", corner="typ"):
    """Area and perimeter capacitance of cap_cmim in F/um2 and F/um, read from the kit's model files."""
    corners = model_dir(kit) / "cornerCAP.lib"
    core = model_dir(kit) / "capacitors_mod.lib"
    try:
        corner_text = corners.read_text()
        core_text = core.read_text()
    except OSError as error:
        raise KitError(f"cannot read the cap_cmim model: {error}") from None

    block = re.search(rf"\.LIB cap_{corner}\s*\n(.*?)\.ENDL cap_{corner}", corner_text, re.S)
    area = block and re.search(r"cap_carea\s*=\s*(?:([0-9.]+)\s*\*\s*)?([0-9.Ee+-]+)", block.group(1))
    perimeter = re.search(r"\.model cmim_core C \(.*CJSW=([0-9.Ee+-]+)", core_text)
    if not area or not perimeter:
        raise KitError(f"cap_cmim density for corner {corner} not found in {corners.name} or {core.name}")
    scale = float(area.group(1)) if area.group(1) else 1.0
    return scale * _number(area.group(2)), _number(perimeter.group(1))


def mim_side_um(cap_ff, grid_um, kit="ihp-sg13g2"):
    """Side of a square cap_cmim of the given capacitance, on the grid."""
    if cap_ff <= 0:
        raise ValueError("capacitance must be positive")
    area, perimeter = mim_density(kit)
    target = cap_ff * 1e-15
    side = (-4 * perimeter + math.sqrt(16 * perimeter**2 + 4 * area * target)) / (2 * area)
    return round(side / grid_um) * grid_um


def mim_width_um(cap_ff, length_um, grid_um, kit="ihp-sg13g2"):
    """Width of a cap_cmim of the given capacitance and length, on the grid."""
    if cap_ff <= 0 or length_um <= 0:
        raise ValueError("capacitance and length must be positive")
    area, perimeter = mim_density(kit)
    width = (cap_ff * 1e-15 - 2 * perimeter * length_um) / (area * length_um + 2 * perimeter)
    return round(width / grid_um) * grid_um


def mim_cap_ff(width_um, length_um, kit="ihp-sg13g2", corner="typ"):
    area, perimeter = mim_density(kit, corner)
    return (area * width_um * length_um + 2 * perimeter * (width_um + length_um)) * 1e15


# rppd from the kit's model: sheet and temperature terms of the body, contact terms at each end

def rppd_law(kit="ihp-sg13g2"):
    folder = model_dir(kit)
    try:
        corners = (folder / "cornerRES.lib").read_text()
        model = (folder / "resistors_mod.lib").read_text()
    except OSError as error:
        raise KitError(f"cannot read the rppd model: {error}") from None

    sheets = {}
    for name, body in re.findall(r"\.LIB res_(\w+)\s*\n(.*?)\.ENDL", corners, re.S):
        found = re.search(rf"rsh_rppd\s*=\s*{NUMBER}", body)
        if found and not name.endswith(("_mismatch", "_stat")):
            sheets[name] = float(found.group(1))
    block = re.search(r"\.model res_rppd r3_cmc(.*?)(?:\n\s*\n|\n\.)", model, re.S)
    subckt = re.search(r"\.subckt rppd\b(.*?)\n\s*NR1", model, re.S)
    if not block or not subckt or not {"typ", "bcs", "wcs"} <= sheets.keys():
        raise KitError("rppd sheet resistance or model card not found in cornerRES.lib or resistors_mod.lib")

    def value(text, name):
        found = re.search(rf"\b{name}\s*=\s*{NUMBER}", text)
        if not found:
            raise KitError(f"rppd model lacks {name}")
        return float(found.group(1))

    card = block.group(1)
    widening = re.search(rf"weff\s*=\s*w\s*\+\s*{NUMBER}", subckt.group(1))
    if not widening:
        raise KitError("rppd model lacks its width offset")
    return {
        "sheets": sheets,
        "tc1": value(card, "tc1"),
        "tc2": value(card, "tc2"),
        "tc1rc": value(card, "tc1rc"),
        "xw_um": value(card, "xw"),
        "dw_um": float(widening.group(1)) * 1e6,
        "rzspec": value(subckt.group(1), "rzspec"),
        "cax": value(subckt.group(1), "cax"),
        "cpx": value(subckt.group(1), "cpx"),
        "lhead_um": value(subckt.group(1), "lhead") * 1e6,
    }


def rppd_ohm(width_um, length_um, res, temp, law):
    """Resistance of an unbent rppd, body and both contacts."""
    delta = temp - 27.0
    width = width_um + law["dw_um"] + law["xw_um"]
    body = law["sheets"][res] * length_um / width * (1 + law["tc1"] * delta + law["tc2"] * delta**2)
    contacts = 2 * law["rzspec"] / (width_um * 1e-6) * (1 + law["tc1rc"] * delta)
    return body + contacts


def load_pcells(kit="ihp-sg13g2"):
    """Registers the kit's SG13_dev PCell library with the klayout module."""
    import klayout.db as db

    library = db.Library.library_by_name("SG13_dev")
    if library is not None:
        return library
    python = kit_root(kit) / "libs.tech" / "klayout" / "python"
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if not path.is_dir():
            raise KitError(f"PCell sources missing: {path}")
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    # load in a private temporary folder, because the kit's loader writes and deletes fixed file names in the shared one
    previous = tempfile.tempdir
    private = tempfile.mkdtemp(prefix="wetcap-pcells-")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = previous
        shutil.rmtree(private, ignore_errors=True)

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("the kit's PCell library SG13_dev did not register")
    return library
