import shutil
import subprocess
from pathlib import Path

import wetcap

FAULTS = Path(__file__).resolve().parent / "faults"


def patched_copy(root, fault=None):
    """A copy of the package under root, with the planted fault's patch applied where one is named."""
    shutil.copytree(Path(wetcap.__file__).parent, root / "wetcap", ignore=shutil.ignore_patterns("__pycache__"))
    if fault:
        subprocess.run(["patch", "-p1", "-i", str(FAULTS / f"{fault}.patch")], cwd=root, check=True,
                       capture_output=True)
    return root
