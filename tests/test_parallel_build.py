import subprocess
import sys
from pathlib import Path

import pytest

from wetcap import build

ROOT = Path(__file__).resolve().parent.parent
BUILDS = 4


def outputs(out):
    """Every built file but the ngspice run folders of the tables, whose logs carry run times."""
    runs = out / "tables" / "run"
    return {path.relative_to(out): path.read_bytes() for path in sorted(out.rglob("*"))
            if path.is_file() and runs not in path.parents}


def test_four_builds_at_once(tmp_path):
    folders = [tmp_path / f"build{index}" for index in range(BUILDS)]
    logs = [tmp_path / f"build{index}.log" for index in range(BUILDS)]
    command = [sys.executable, "-m", "wetcap.cli", "build", str(ROOT / "specs" / "sar10.toml"), "--out"]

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
    assert Path("gds", "cdac.gds") in first
    assert Path("netlist", "cdac.spice") in first
    assert Path("netlist", "comparator.spice") in first
    assert Path("gds", "comparator.gds") in first
    assert Path("comparator", "extracted.spice") in first
    assert Path("tables", "ss_cold_sg13_lv_pmos.npz") in first
    assert Path("tables", "ff_hot_sg13_lv_nmos_ron.npz") in first
    assert Path("extracted", "cdac.spice") in first
    assert Path("netlist", "dacsw.spice") in first
    assert Path("netlist", "sampler.spice") in first
    assert Path("gds", "sampler.gds") in first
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
