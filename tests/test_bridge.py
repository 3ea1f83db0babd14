from pathlib import Path

import pytest

from wetcap import array, bridge, spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = spec.load(ROOT / "specs" / "sar10.toml")


class Extractions:
    """Stands in for build and extraction: returns one exact bridge a call from a list."""

    def __init__(self, exact_ff):
        self.exact_ff = list(exact_ff)
        self.seen = []

    def __call__(self, converter):
        self.seen.append(converter.bridge_parasitic_ff)
        return self.exact_ff[len(self.seen) - 1]


def test_stops_once_the_bridge_moves_less_than_a_grid_step():
    exact = array.bridge_ff(SPEC) + 1.0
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
