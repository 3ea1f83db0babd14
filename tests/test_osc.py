import json
import shutil
from pathlib import Path

import pytest

from wetcap import comparator, post, selfclk

ROOT = Path(__file__).resolve().parent.parent
PRINTED = {"f_corner_mhz": 115.0, "f_ripple_mhz": 120.0, "f_1v14_mhz": 114.0, "f_1v20_mhz": 115.0,
           "f_1v26_mhz": 118.0, "drop_steady": 0.110, "drop_ramp_1us": 0.109, "drop_ramp_1ms": 0.1105,
           "ramp_middle_1us": 0.6, "ramp_middle_1ms": 0.6, "supply_corner": 1.2}
PREDICTED_MHZ = 114.0
SIZES = {"resistor_um": 21.14, "cap_um": 9.54}


def project(tmp_path, printed=PRINTED, record=True):
    """A run folder with the deck's printout and a project root with a self-clock record, predicting 114 MHz and
    5 uA at every corner and supply."""
    (tmp_path / "signoff").mkdir(parents=True)
    shutil.copyfile(ROOT / "signoff" / "sar10.limits.toml", tmp_path / "signoff" / "sar10.limits.toml")
    if record:
        entry = {"frequency_mhz": PREDICTED_MHZ, "bias_ua": 5.0}
        prediction = {name: {f"{vdd:g}": entry for vdd in selfclk.SUPPLIES}
                      for name in ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")}
        folder = tmp_path / "build" / "selfclk"
        folder.mkdir(parents=True)
        (folder / "design.json").write_text(json.dumps({"sizes": SIZES, "prediction": prediction}))
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.log").write_text("".join(f"{name} = {value!r}\n" for name, value in printed.items()))
    return run


def test_figures_against_a_hand_calculation(tmp_path):
    run = project(tmp_path)
    found = post.osc(run, "tt", tmp_path)
    assert found["fchange_pct"] == pytest.approx((118.0 - 114.0) / 115.0 * 100)
    assert found["fpred_err_pct"] == pytest.approx(1.0 / 114.0 * 100)
    assert found["fchange_ripple_pct"] == pytest.approx(5.0 / 115.0 * 100)
    assert found["startup_err_pct"] == pytest.approx(0.001 / 0.110 * 100)

    # two rppd units of 0.5 um by 21.14 um at tt carry the drop
    ohms = 2 * comparator.rppd_ohm(0.5, 21.14, "typ", 27, comparator.rppd_law())
    assert found["bias_ua"] == pytest.approx(0.110 / ohms * 1e6)
    assert 15e3 < ohms < 30e3


def test_figures_without_a_prediction_leave_the_prediction_out():
    # a crossing where the model finds no loop keeps its simulated figures and has no prediction error
    found = post.osc_figures(PRINTED, None, 20e3)
    assert "fpred_err_pct" not in found and "f_pred_mhz" not in found
    assert found["fchange_pct"] == pytest.approx((118.0 - 114.0) / 115.0 * 100)
    assert found["bias_ua"] == pytest.approx(0.110 / 20e3 * 1e6)


@pytest.mark.parametrize("low, high", [("f_1v14_mhz", "f_1v26_mhz"), ("f_1v26_mhz", "f_1v14_mhz")])
def test_change_takes_the_extremes_in_either_order(tmp_path, low, high):
    printed = {**PRINTED, low: 100.0, high: 110.0, "f_1v20_mhz": 105.0}
    found = post.osc(project(tmp_path, printed), "tt", tmp_path)
    assert found["fchange_pct"] == pytest.approx(10 / 105 * 100)


@pytest.mark.parametrize("first, second", [(0.109, 0.1112), (0.1112, 0.109)])
def test_startup_takes_the_worse_ramp_in_either_order(tmp_path, first, second):
    printed = {**PRINTED, "drop_ramp_1us": first, "drop_ramp_1ms": second}
    found = post.osc(project(tmp_path, printed), "tt", tmp_path)
    assert found["startup_err_pct"] == pytest.approx(0.0012 / 0.110 * 100)


def test_a_bias_that_never_started(tmp_path):
    printed = {**PRINTED, "drop_ramp_1ms": 0.0}
    assert post.osc(project(tmp_path, printed), "tt", tmp_path)["startup_err_pct"] == pytest.approx(100)


def test_prediction_taken_at_the_corner_supply(tmp_path):
    run = project(tmp_path, {**PRINTED, "supply_corner": 1.14})
    assert post.osc(run, "ss_cold", tmp_path)["f_pred_mhz"] == PREDICTED_MHZ
    with pytest.raises(post.PostError, match="1.15 V"):
        post.osc(project(tmp_path / "other", {**PRINTED, "supply_corner": 1.15}), "tt", tmp_path / "other")


@pytest.mark.parametrize("name", sorted(PRINTED))
def test_missing_figure_fails(tmp_path, name):
    printed = {key: value for key, value in PRINTED.items() if key != name}
    with pytest.raises(post.PostError, match=f"no {name}"):
        post.osc(project(tmp_path, printed), "tt", tmp_path)


def test_garbled_log_fails(tmp_path):
    run = project(tmp_path)
    (run / "run.log").write_text("f_corner_mhz = fast\n")
    with pytest.raises(post.PostError, match="no f_corner_mhz"):
        post.osc(run, "tt", tmp_path)


def test_missing_log_fails(tmp_path):
    run = project(tmp_path)
    (run / "run.log").unlink()
    with pytest.raises(post.PostError, match="run.log"):
        post.osc(run, "tt", tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(post.PostError, match="cannot read the selfclk design"):
        post.osc(project(tmp_path, record=False), "tt", tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(post.PostError, match="no corner named nocorner"):
        post.osc(project(tmp_path), "nocorner", tmp_path)


def test_stopped_clock_fails(tmp_path):
    with pytest.raises(post.PostError, match="not positive"):
        post.osc(project(tmp_path, {**PRINTED, "f_ripple_mhz": 0.0}), "tt", tmp_path)


@pytest.mark.parametrize("name, value, caught", [("ramp_middle_1us", 0.659, False), ("ramp_middle_1us", 0.661, True),
                                                 ("ramp_middle_1ms", 0.541, False), ("ramp_middle_1ms", 0.539, True)])
def test_ramp_that_did_not_take_place(tmp_path, name, value, caught):
    run = project(tmp_path, {**PRINTED, name: value})
    if caught:
        with pytest.raises(post.PostError, match="halfway up the ramp"):
            post.osc(run, "tt", tmp_path)
    else:
        post.osc(run, "tt", tmp_path)
