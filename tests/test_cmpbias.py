import re
from pathlib import Path

import pytest

from wetcap import cmp, comparator, decks, spice, timing

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build"
NETLIST = BUILT / "netlist" / "comparator.spice"
LIMITS = ROOT / "signoff" / "sar10.limits.toml"
MODEL_TOLERANCE = 0.03
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")


@pytest.fixture(scope="module")
def design():
    record = BUILT / "comparator" / "design.json"
    if not record.is_file() or not NETLIST.is_file():
        pytest.fail(f"build first (make): no {record} or {NETLIST}")
    return comparator.read(record)


def header(folder, name):
    entry = decks.corner(name, LIMITS)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(decks.header(entry))
    return path, entry


# current against the model of the beta multiplier and its copy, from each corner's tables

@pytest.mark.parametrize("name", ["tt", "ss_cold", "ff_hot"])
def test_bias_current_agrees_with_its_model(design, tmp_path, name):
    sizes, prediction = design
    path, entry = header(tmp_path, name)
    deck = cmp.bias_deck(path, NETLIST.resolve(), entry["vdd"], cmp.bias_probes(NETLIST))
    simulated = spice.figures(spice.run(deck, tmp_path, "bias"), ("bias_a",), "bias")["bias_a"]
    model = comparator.bias_a(comparator.Corner(entry, BUILT / "tables"), sizes.bias_resistor_um, sizes.bias_fingers)
    assert simulated == pytest.approx(model, rel=MODEL_TOLERANCE)
    assert prediction[name]["bias_ua"] * 1e-6 == pytest.approx(model, rel=1e-9)


def test_bias_follows_the_corners_as_the_beta_multiplier_does(design):
    _, prediction = design
    current = {name: prediction[name]["bias_ua"] for name in CORNERS}
    assert current["ss_cold"] < current["tt"] < current["ff_hot"]
    assert current["ss_cold"] < 0.7 * current["tt"] and current["ff_hot"] > 1.35 * current["tt"]


# start-up from a supply at zero, ramped in 1 us and in 1 ms

@pytest.mark.parametrize("name", CORNERS)
def test_bias_starts_from_zero(tmp_path, name):
    path, entry = header(tmp_path, name)
    operating, reached = cmp.bias(path, NETLIST.resolve(), tmp_path, entry["vdd"])
    assert cmp.startup_missed(operating, reached) == 0, f"{name}: {operating:.4g} A, after the ramps {reached}"


# without its kick the loop stays off at ss_cold after either ramp, which the start-up figure must catch
def test_bias_without_its_kick_stays_off(design, tmp_path):
    text = NETLIST.read_text()
    assert "\nXMS3 pbias su avss avss " in text
    planted = tmp_path / "comparator.spice"
    planted.write_text(text.replace("\nXMS3 pbias su avss avss ", "\nXMS3 avss su avss avss "))
    path, entry = header(tmp_path, "ss_cold")
    operating, reached = cmp.bias(path, planted, tmp_path, entry["vdd"])
    assert cmp.startup_missed(operating, reached) == len(cmp.RAMPS_S)


# no ideal current source biases the comparator

def bench_texts():
    probes = ["@n.xdut.xmb.nsg13_lv_nmos[ids]"]
    cases = [("strong_p", 1e-3, comparator.compare_time_s())]
    texts = {f"benches/{path.name}": path.read_text() for path in sorted((ROOT / "benches").glob("*.sp"))}
    texts |= {
        "cmp noise": cmp.noise_deck("header.spice", "comparator.spice", 1.2),
        "cmp latch": cmp.latch_deck("header.spice", "comparator.spice", 1.2),
        "cmp decisions": cmp.transient_deck("header.spice", "comparator.spice", 1.2, cases),
        "cmp offset": cmp.offset_deck("header.spice", "comparator.spice", 1.2),
        "cmp bias": cmp.bias_deck("header.spice", "comparator.spice", 1.2, probes),
        "cmp start-up": cmp.startup_deck("header.spice", "comparator.spice", 1.2, probes),
        "timing": timing.deck(),
    }
    return texts


def test_benches_and_decks_hold_no_ideal_bias():
    texts = bench_texts()
    assert len([name for name in texts if name.startswith("benches/")]) >= 3
    for name, text in texts.items():
        assert decks.ideal_biases(text, name) == [], name
        assert not re.search(r"(?<![.\w])ibias\b", text.split(".control")[0]), name


def test_netlists_of_the_converter_hold_no_ideal_bias(design):
    paths = sorted((BUILT / "netlist").glob("*.spice"))
    assert {path.stem for path in paths} >= {"comparator", "sampler", "dacsw", "selfclk"}
    for path in paths:
        assert decks.current_sources(path.read_text(), str(path), titled=False) == [], path
    assert f".subckt comparator {' '.join(comparator.PORTS)}\n" in NETLIST.read_text()
    assert "ibias" not in comparator.PORTS


PLANTED = [
    ("iibias avdd ibias 5u", True),
    ("IREF avdd xdut.nbias DC 5u", True),
    ("ikick avdd x pwl(0 0 1n 1u)", True),
    ("ibias2 avdd\n+ ibias dc 0 ac 1", True),
    ("iinject xdut.ibias avss dc 0 ac 1", True),
    ("iinject xdut.outn xdut.outp dc 0 ac 1", False),
    ("iinject xdut.outn xdut.outp dc 0.0 ac 1 90", False),
    ("iinject xdut.outn xdut.outp dc 1n ac 1", True),
    ("iinject xdut.outn xdut.outp dc ac 1", True),
    ("vibias avdd ibias 0", False),
    (".control\nif level > 0.6\nlet ibias = 1\n.endc", False),
]


@pytest.mark.parametrize("line, caught", PLANTED)
def test_planted_current_source(line, caught):
    text = f"* bench\nvavdd avdd 0 1.2\n{line}\n.end\n"
    assert bool(decks.ideal_biases(text)) == caught


def test_title_line_is_not_a_source():
    assert decks.current_sources("input capacitance of the comparator\nvavdd avdd 0 1.2\n") == []
    assert decks.current_sources("iibias avdd ibias 5u\n", titled=False) == [("iibias", "avdd", "ibias", "5u")]


@pytest.mark.parametrize("line", ["iibias avdd ibias", "iibias avdd", "+ 5u"])
def test_garbled_current_source_fails(line):
    with pytest.raises(decks.DeckError):
        decks.ideal_biases(f"* bench\n{line}\n")
