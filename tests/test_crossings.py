import os
import shutil
from pathlib import Path

import pytest

from wetcap import crossings, decks

ROOT = Path(__file__).resolve().parent.parent


def root_with(tmp_path, extracted):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "sar10.limits.toml", tmp_path / "signoff")
    for folder in ("netlist", "gds", "extracted"):
        (tmp_path / "build" / folder).mkdir(parents=True)
    (tmp_path / "build" / "netlist" / "selfclk.spice").write_text(".subckt selfclk en clk dvdd dvss\n.ends\n")
    (tmp_path / "build" / "gds" / "selfclk.gds").write_bytes(b"")
    if extracted:
        (tmp_path / "build" / "extracted" / "selfclk.spice").write_text(".subckt selfclk en clk dvdd dvss\n.ends\n")
    return tmp_path


def test_crossing_without_the_extracted_clock_fails(tmp_path):
    root = root_with(tmp_path, extracted=False)
    with pytest.raises(decks.DeckError, match="crossings run on the extracted cell"):
        crossings.run("ss_cold_bcs", "ss_cold", "bcs", tmp_path / "run", root)


def test_crossing_with_an_extraction_older_than_the_layout_fails(tmp_path):
    root = root_with(tmp_path, extracted=True)
    layout = root / "build" / "gds" / "selfclk.gds"
    layout.write_bytes(b"newer")
    stamp = (root / "build" / "extracted" / "selfclk.spice").stat().st_mtime_ns
    os.utime(layout, ns=(stamp + 10**9, stamp + 10**9))
    with pytest.raises(decks.DeckError, match="older than its schematic or layout"):
        crossings.run("ss_cold_bcs", "ss_cold", "bcs", tmp_path / "run", root)
