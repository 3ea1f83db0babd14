import json
from pathlib import Path

import pytest

from wetcap import decks, spice

ROOT = Path(__file__).resolve().parent.parent
HOLD_S = 150e-9
# the leakage moves a little as the plates droop and the inputs settle, so a factor of 2 lies far outside
HAND_TOLERANCE = 0.3

HELD = """* hold: the top plates held by sources at the voltages the hold bench leaves them at
vavdd avdd 0 {{vdd}}
vvcm vcm 0 0.6
vclk clk 0 0
vtrk trk 0 0
vip vip 0 {vip}
vin vin 0 {vin}
vtop_p top_p 0 {top_p}
vtop_n top_n 0 {top_n}
vlowtop_p lowtop_p 0 0.6
vlowtop_n lowtop_n 0 0.6
xsampler vip vin top_p top_n lowtop_p lowtop_n vcm trk avdd 0 sampler
xcomparator top_p top_n clk q qb avdd 0 comparator
.control
op
let into_p = i(vtop_p)
let into_n = i(vtop_n)
print into_p into_n
.endc
.end
"""


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The hold bench at ff_hot, where the switches leak most, on the built cells."""
    needed = [ROOT / "build" / "sampler" / "design.json", ROOT / "build" / "extracted" / "cdac.spice"]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        pytest.fail(f"build first (make): {', '.join(missing)}")
    folder = tmp_path_factory.mktemp("hold")
    output = decks.run(ROOT / "benches" / "hold.sp", "ff_hot", ("sampler", "cdac", "comparator"), folder, ROOT)
    return decks.printed(output)


def test_droop_agrees_with_a_hand_calculation(bench, tmp_path):
    # the first hold: top_p held at the bottom of the range, the inputs swung to the other extreme
    peak = 0.6 - bench["low"]
    held = HELD.format(vip=0.6 + peak, vin=0.6 - peak, top_p=0.6 + bench["first_start"] / 2,
                       top_n=0.6 - bench["first_start"] / 2)
    bench_file = tmp_path / "held.sp"
    bench_file.write_text(held)
    currents = decks.printed(decks.run(bench_file, "ff_hot", ("sampler", "comparator"), tmp_path / "run", ROOT))

    # a source's current flows into the circuit at its negative end, so -i(v) is what leaks into the plate
    record = json.loads((ROOT / "build" / "sampler" / "design.json").read_text())
    plate = record["array"]["ff_hot"]["hold"]
    change = (-currents["into_p"] + currents["into_n"]) * HOLD_S / plate
    hand = abs(change) * 1e3 / bench["lsb_mv"]
    assert bench["droop_first"] == pytest.approx(hand, rel=HAND_TOLERANCE)


def test_droop_within_the_limit_at_ff_hot(bench):
    assert bench["droop_lsb"] <= 0.25


def test_bench_fails_without_the_sampler(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "sar10.limits.toml").write_text((ROOT / "signoff" / "sar10.limits.toml").read_text())
    with pytest.raises(decks.DeckError, match="no netlist of sampler"):
        decks.run(ROOT / "benches" / "hold.sp", "ff_hot", ("sampler", "cdac"), tmp_path / "run", root=tmp_path)


def test_bench_fails_on_a_garbled_deck(tmp_path):
    garbled = tmp_path / "hold.sp"
    garbled.write_text((ROOT / "benches" / "hold.sp").read_text().replace("meas tran first_end find diff at=207n",
                                                                           "meas tran first_end find diff at=907n"))
    with pytest.raises(spice.SpiceError):
        decks.run(garbled, "ff_hot", ("sampler", "cdac", "comparator"), tmp_path / "run", ROOT)
