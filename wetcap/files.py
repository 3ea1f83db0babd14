import os
import tempfile
from pathlib import Path


def replace(path, write):
    """Calls write(temporary_path), then renames the result onto path, so a failed step leaves nothing behind."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    os.close(handle)
    mask = os.umask(0)
    os.umask(mask)
    os.chmod(temporary, 0o666 & ~mask)
    try:
        write(temporary)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)


def write_text(path, text):
    def write(temporary):
        with open(temporary, "w") as handle:
            handle.write(text)

    replace(path, write)
