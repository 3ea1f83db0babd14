import math
import os
import sys
import re
import shutil
import subprocess
from pathlib import Path

from .kit import KitError, kit_root

TIMEOUT = 600
ONE_THREAD = "\nset num_threads=1\n"
NUMBERS = ("SIGNOFF_VDD", "SIGNOFF_TEMP")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


class SpiceError(Exception):
    pass


def run(text, folder, name, kit="ihp-sg13g2", timeout=TIMEOUT):
    """Runs a deck in batch mode in its own folder beside the kit's .spiceinit and returns its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        root = kit_root(kit)
    except KitError as error:
        raise SpiceError(str(error)) from None
    spiceinit = root / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"{spiceinit} not found (ngspice loads the PSP model through it)")
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    # ngspice runs its OSDI devices on two threads unless told otherwise, and OMP_NUM_THREADS does not reach it
    with open(folder / ".spiceinit", "a") as handle:
        handle.write(ONE_THREAD)
    deck = folder / f"{name}.sp"
    deck.write_text(text)

    environment = {**os.environ, "PDK_ROOT": str(root.parent), "PDK": kit, "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=environment)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice did not finish within {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    # ngspice reports a gmin or source stepping that it then gets past as a warning that says failed
    errors = [line.strip() for line in log.splitlines()
              if re.search(r"\berror\b|failed", line, re.I) and not line.lstrip().startswith("Warning:")]
    if result.returncode != 0 or errors:
        raise SpiceError(f"{name}: ngspice failed (exit {result.returncode}): "
                         f"{errors[0] if errors else 'see ' + str(folder / (name + '.log'))}")
    return result.stdout


def figures(text, names, source):
    """Values printed as 'name = number', every one of names present and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{source}: no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise SpiceError(f"{source}: {', '.join(f'{name} = {found[name]}' for name in bad)}")
    return found


def command(bench, environ, measure, errors, names=("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")):
    """Runs a command bench: reads what sign-off hands it, measures, and prints each figure as 'name = value'.

    Returns 2 when the environment lacks or garbles a value, 1 when the measurement fails, and 0 otherwise.
    """
    found = {}
    for name in names:
        if name not in environ:
            print(f"{bench}: {name} is not set", file=sys.stderr)
            return 2
        found[name] = environ[name]
        if name in NUMBERS:
            try:
                found[name] = float(environ[name])
            except ValueError:
                print(f"{bench}: {name} is not a number: {environ[name]!r}", file=sys.stderr)
                return 2
    try:
        values = measure(found)
    except errors as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
