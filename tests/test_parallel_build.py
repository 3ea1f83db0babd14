import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wetcap import build

ROOT = Path(__file__).resolve().parent.parent
BUILDS = 4


# the layouts and their extractions, which guard the kit's PCell loader and the scratch roots of signoff extract; the
# sizing steps read tables and run ngspice, so their records are copied from the project's build
LAYOUTS = ("netlist cdac", "layout cdac", "layout comparator", "layout sampler", "extract comparator", "extract cdac")
DESIGNS = ("comparator/design.json", "sampler/design.json", "netlist/comparator.spice")


def outputs(out):
    return {path.relative_to(out): path.read_bytes() for path in sorted(out.rglob("*")) if path.is_file()}


def test_four_builds_at_once(tmp_path):
    missing = [name for name in DESIGNS if not (ROOT / "build" / name).is_file()]
    if missing:
        pytest.fail(f"build first (make): no {', '.join(missing)}")
    folders = [tmp_path / f"build{index}" for index in range(BUILDS)]
    logs = [tmp_path / f"build{index}.log" for index in range(BUILDS)]
    for out in folders:
        for name in DESIGNS:
            (out / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(ROOT / "build" / name, out / name)
    command = [sys.executable, "-m", "wetcap.cli", "build", str(ROOT / "specs" / "sar10.toml"), "--only",
               ",".join(LAYOUTS), "--out"]

    runs = []
    try:
        for out, log in zip(folders, logs):
            with open(log, "w") as handle:
                runs.append(subprocess.Popen(command + [str(out)], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT))
        codes = [run.wait(timeout=600) for run in runs]
    finally:
        for run in runs:
            if run.poll() is None:
                run.kill()
                run.wait()

    failures = [f"{out.name} exited {code}\n{log.read_text()}" for out, log, code in zip(folders, logs, codes) if code != 0]
    assert not failures, "\n".join(failures)

    first = outputs(folders[0])
    for name in ("gds/cdac.gds", "netlist/cdac.spice", "gds/comparator.gds", "gds/sampler.gds",
                 "comparator/extracted.spice", "extracted/cdac.spice"):
        assert Path(name) in first
    for out in folders[1:]:
        other = outputs(out)
        assert sorted(other) == sorted(first)
        for name in first:
            assert other[name] == first[name], f"{out.name}/{name} differs from {folders[0].name}/{name}"


def test_extraction_of_a_broken_array_fails(tmp_path):
    broken = tmp_path / "cdac.gds"
    broken.write_bytes(b"not a layout")
    with pytest.raises(build.BuildError, match="signoff extract cdac failed"):
        build.extract(broken, ROOT / "build" / "netlist" / "cdac.spice", tmp_path / "extracted.spice",
                      ROOT / "signoff" / "sar10.limits.toml")
    assert not (tmp_path / "extracted.spice").exists()
