from pathlib import Path

import pytest
from blocks import stand_ins

from wetcap import array, bridge, kit, sampler, spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = spec.load(ROOT / "specs" / "sar10.toml")


class Extractions:
    """Stands in for build and extraction: returns one exact bridge a call from a list."""

    def __init__(self, exact_ff):
        self.exact_ff = list(exact_ff)
        self.seen = []

    def __call__(self, converter):
        self.seen.append(converter.bridge_parasitic_ff)
        return bridge.Extraction(self.exact_ff[len(self.seen) - 1])


def test_stops_once_the_bridge_moves_less_than_a_grid_step():
    # an exact bridge on a grid step of the drawn width, so that moves of 0.001 fF round to the same width
    sizes = array.sizes(SPEC)
    exact = kit.mim_cap_ff(sizes["bridge_w_um"] + 32 * SPEC.grid_um, sizes["bridge_l_um"], SPEC.kit)
    extractions = Extractions([exact, exact + 0.001, exact + 0.002])
    chosen, steps, settled = bridge.correct(SPEC, extractions)
    assert settled and len(steps) == 2
    assert chosen.bridge_parasitic_ff == pytest.approx(15 * (exact - SPEC.unit_cap_ff), abs=0.01)


def test_ends_within_three_extractions_while_the_residue_stays():
    # the corners keep a residual gain error above 0.02 LSB whatever the bridge, and the bridge never settles
    residue_lsb = [0.04, 0.035, 0.03, 0.03]
    start = array.bridge_ff(SPEC)
    extractions = Extractions([start + 0.5 * (step + 1) for step in range(len(residue_lsb))])
    chosen, steps, settled = bridge.correct(SPEC, extractions)
    assert len(steps) == 3 and len(extractions.seen) == 3
    assert not settled
    assert min(residue_lsb[:3]) > 0.02
    assert chosen.bridge_parasitic_ff == pytest.approx(15 * (steps[-1].exact_ff - SPEC.unit_cap_ff), abs=0.01)


def test_first_extraction_already_settled():
    extractions = Extractions([array.sizes(SPEC)["bridge_ff"]])
    chosen, steps, settled = bridge.correct(SPEC, extractions)
    assert settled and len(steps) == 1 and chosen == SPEC


def test_grid_step_is_one_width_step_of_the_bridge():
    step = bridge.grid_step_ff(SPEC)
    sizes = array.sizes(SPEC)
    assert step == pytest.approx((1.5 * sizes["bridge_l_um"] + 0.08) * SPEC.grid_um, rel=1e-6)


def test_write_replaces_the_one_line(tmp_path):
    path = tmp_path / "sar10.toml"
    path.write_text((ROOT / "specs" / "sar10.toml").read_text())
    bridge.write(path, 12.345)
    assert "bridge_parasitic_ff = 12.35\n" in path.read_text()
    assert spec.load(path).bridge_parasitic_ff == pytest.approx(12.35)


@pytest.mark.parametrize("text", ["[array]\n", "bridge_parasitic_ff = 1.0\nbridge_parasitic_ff = 2.0\n"])
def test_write_fails_without_exactly_one_line(tmp_path, text):
    path = tmp_path / "sar10.toml"
    path.write_text(text)
    with pytest.raises(bridge.BridgeError, match="expected one line"):
        bridge.write(path, 1.0)


# the sampler's load on the low-side top plates

def sampler_netlist(path, extra=(), **given):
    """A stand-in sampler of plain capacitors, with further elements inside it."""
    text = stand_ins(**given)
    text = text[:text.index(".ends sampler")] + "".join(f"{line}\n" for line in extra) + text[text.index(".ends sampler"):]
    path.write_text(text)
    return path


def test_sampler_load_of_plain_capacitors(tmp_path):
    path = sampler_netlist(tmp_path / "sampler.spice", reset=19.1e-15, top=4e-15)
    loads = bridge.sampler_load(path, tmp_path / "run")
    assert loads == {"p": pytest.approx(19.1e-15, rel=1e-6), "n": pytest.approx(19.1e-15, rel=1e-6)}


def test_sampler_load_holds_trk_low(tmp_path):
    bridge.sampler_load(sampler_netlist(tmp_path / "sampler.spice", reset=19.1e-15), tmp_path / "run")
    deck = (tmp_path / "run" / "sampler_load.sp").read_text()
    assert "vtrk trk 0 dc 0.0" in deck and "vavdd avdd 0 dc 1.2" in deck


@pytest.mark.parametrize("coupling, fails", [(0.9e-18, False), (1.1e-18, True)])
def test_sampler_coupling_between_top_plates(tmp_path, coupling, fails):
    path = sampler_netlist(tmp_path / "sampler.spice", [f"ccouple lowtop_p top_n {coupling!r}"], reset=19.1e-15)
    if fails:
        with pytest.raises(bridge.BridgeError, match="couples 0.0011 fF"):
            bridge.sampler_load(path, tmp_path / "run")
    else:
        assert bridge.sampler_load(path, tmp_path / "run")["p"] == pytest.approx(19.1e-15 + coupling, rel=1e-6)


@pytest.mark.parametrize("given, message", [
    ({"sampler_ports": tuple(port for port in sampler.PORTS if port != "lowtop_n")}, "are not those that the bridge reads"),
    ({"sampler_ports": (*sampler.PORTS, "bias")}, "are not those that the bridge reads"),
    ({"reset": 0.0}, "puts no capacitance on the low-side top plates"),
])
def test_sampler_load_fails(tmp_path, given, message):
    with pytest.raises(bridge.BridgeError, match=message):
        bridge.sampler_load(sampler_netlist(tmp_path / "sampler.spice", **given), tmp_path / "run")


def test_sampler_load_fails_without_the_sampler(tmp_path):
    text = stand_ins()
    path = tmp_path / "comparator.spice"
    path.write_text(text[text.index(".subckt comparator"):])
    with pytest.raises(bridge.BridgeError, match="0 definitions of subcircuit sampler"):
        bridge.sampler_load(path, tmp_path / "run")
    with pytest.raises(bridge.BridgeError, match="absent.spice"):
        bridge.sampler_load(tmp_path / "absent.spice", tmp_path / "run")


def test_extraction_builds_what_the_sampler_is_sized_from_and_no_later_step(tmp_path, monkeypatch):
    # the build and signoff stand in; the run stops at the extraction, which the stand-in fails
    chosen = []
    monkeypatch.setattr(bridge.build, "run", lambda spec, out, echo, only: chosen.extend(only))
    monkeypatch.setattr(bridge.subprocess, "run",
                        lambda *args, **kwargs: type("Done", (), {"returncode": 1, "stdout": "", "stderr": "no"})())
    with pytest.raises(bridge.BridgeError, match="signoff extract failed"):
        bridge.extract_exact(SPEC, tmp_path)
    assert {"netlist cdac", "extract cdac", "comparator", "dacsw", "sampler", "layout sampler"} <= set(chosen)
    assert not set(chosen) & {"selfclk", "selfclk wiring", "sarlogic", "sar10", "layout dacsw"}
