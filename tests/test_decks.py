import os

import pytest

from wetcap import decks

BENCH = "stale test\nv1 a 0 1\n.end\n"


def lay_out(root, extracted_age, schematic_age=20, layout_age=20, layout=True):
    """A cell's three files under a project root, each made the given number of seconds ago."""
    paths = decks.sources("sampler", root)
    ages = (extracted_age, schematic_age, layout_age)
    for path, age, text in zip(paths, ages, ("* extracted\n", "* schematic\n", "gds")):
        if path.suffix == ".gds" and not layout:
            continue
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        stamp = 1_700_000_000 - age
        os.utime(path, (stamp, stamp))
    return paths


def test_newer_extraction_is_taken(tmp_path):
    extracted, _, _ = lay_out(tmp_path, extracted_age=10)
    assert decks.chosen("sampler", tmp_path) == (extracted, "extraction")


@pytest.mark.parametrize("schematic_age, layout_age", [(5, 20), (20, 5), (10, 20), (20, 10)])
def test_stale_extraction_gives_the_schematic(tmp_path, schematic_age, layout_age):
    _, schematic, _ = lay_out(tmp_path, extracted_age=10, schematic_age=schematic_age, layout_age=layout_age)
    path, reason = decks.chosen("sampler", tmp_path)
    assert path == schematic
    assert "older than its schematic or layout" in reason


def test_extraction_without_layout_gives_the_schematic(tmp_path):
    _, schematic, _ = lay_out(tmp_path, extracted_age=10, layout=False)
    path, reason = decks.chosen("sampler", tmp_path)
    assert path == schematic and "no layout" in reason


def test_schematic_asked_for(tmp_path):
    _, schematic, _ = lay_out(tmp_path, extracted_age=10)
    assert decks.chosen("sampler", tmp_path, schematic=True) == (schematic, "schematic, as the bench asks")


def test_missing_schematic_fails(tmp_path):
    extracted, schematic, _ = lay_out(tmp_path, extracted_age=10)
    schematic.unlink()
    with pytest.raises(decks.DeckError, match="no netlist of sampler"):
        decks.chosen("sampler", tmp_path)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(decks.DeckError, match="no cell named 'sampler2'"):
        decks.chosen("sampler2", tmp_path)


def test_assembled_cells_name_their_netlists(tmp_path):
    lay_out(tmp_path, extracted_age=30)
    bench = tmp_path / "bench.sp"
    bench.write_text(BENCH)
    entry = {"name": "tt", "process": "tt", "res": "typ", "cap": "typ", "temp": 27, "vdd": 1.2}
    _, netlists = decks.assemble(bench, entry, ["sampler"], tmp_path)
    assert decks.used(netlists) == [f"sampler: {tmp_path}/build/netlist/sampler.spice (schematic, "
                                    f"{tmp_path}/build/extracted/sampler.spice is older than its schematic or layout)"]
    assert "* schematic" in netlists and "* extracted" not in netlists
