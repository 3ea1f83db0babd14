import math
from pathlib import Path

import numpy as np
import pytest

from wetcap import cli, kit, mismatch, nodal, paper

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "sar10.toml"
GRID_UM = 0.005
UNITS = np.array([nodal.units(branch) for branch in range(nodal.BRANCH_COUNT)])

# first unit of branch 8 among the draws of one side
FIRST_OF_BRANCH_8 = int(UNITS[:8].sum())


def kit_copy(tmp_path, text=None):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    if text is not None:
        (models / mismatch.MODEL).write_text(text)
    return tmp_path


def model_text():
    return (kit.model_dir() / mismatch.MODEL).read_text()


# the kit's law

def test_sigma_is_one_percent_over_root_area():
    assert mismatch.relative_sigma(6.27, 6.27) == pytest.approx(0.01 / 6.27, rel=1e-12)
    assert mismatch.relative_sigma(12.0, 5.0) == pytest.approx(0.01 / math.sqrt(60.0), rel=1e-12)
    assert mismatch.relative_sigma(6.27, 6.27) * 100 == pytest.approx(0.1595, abs=1e-4)


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        mismatch.relative_sigma(6.27, 6.27, kit="nokit")


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path)))
    with pytest.raises(kit.KitError, match=mismatch.MODEL):
        mismatch.relative_sigma(6.27, 6.27)


@pytest.mark.parametrize("old, new, message", [
    (".subckt cap_cmim", ".subckt cap_other", "no cap_cmim subcircuit"),
    ("agauss(1, 0.01,", "gauss(1, 0.01,", "not in the form"),
    ("/sqrt(l*w*1e12)", "/sqrt(l*w)", "not in the form"),
    ("scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'\n.else", "scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e6))'\n.else", "different area laws"),
    ("(mm_ok != 1 ? 0 : 1)", "(mm_ok != 1 ? 0 : 0)", "switched off"),
    (".param mm_ok=1", ".param mm_ok=0", "switched off"),
])
def test_garbled_model_fails(tmp_path, monkeypatch, old, new, message):
    text = model_text()
    assert old in text
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path, text.replace(old, new, 1))))
    with pytest.raises(kit.KitError, match=message):
        mismatch.law()


def test_spread_and_sigmas_read_from_the_model(tmp_path, monkeypatch):
    text = model_text().replace("agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))", "agauss(1, 0.03, (mm_ok != 1 ? 0 : 2))")
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path, text)))
    assert mismatch.law().spread == pytest.approx(0.015, rel=1e-12)


# Monte Carlo

def test_same_seeds_repeat_and_others_differ():
    first = mismatch.monte_carlo(40, GRID_UM)
    again = mismatch.monte_carlo(40, GRID_UM)
    other = mismatch.monte_carlo(40, GRID_UM, seeds=range(41, 81))
    assert first.samples == again.samples
    assert np.array_equal(first.dnl, again.dnl)
    assert [sample.seed for sample in first.samples] == list(range(1, 41))
    assert first.largest_dnl.tolist() != other.largest_dnl.tolist()
    assert mismatch.monte_carlo(40, GRID_UM, seeds=[3]).samples[0] == first.samples[2]


def test_exact_bridge_leaves_no_dnl_without_mismatch(monkeypatch):
    monkeypatch.setattr(mismatch, "relative_sigma", lambda width, length, kit="ihp-sg13g2": 0.0)
    result = mismatch.monte_carlo(27, GRID_UM)
    assert result.worst_dnl < 1e-9
    assert result.worst_inl < 1e-9


def test_planted_unit_error_matches_the_nodal_solve(monkeypatch):
    planted = np.zeros((1, 2, mismatch.DRAWS))
    planted[0, 0, FIRST_OF_BRANCH_8] = 1.0
    monkeypatch.setattr(mismatch, "relative_sigma", lambda width, length, kit="ihp-sg13g2": 0.002)
    monkeypatch.setattr(mismatch, "draws", lambda seeds: planted)
    result = mismatch.monte_carlo(30, GRID_UM, seeds=[1], low_parasitic_ff=35.0, high_parasitic_ff=70.0)

    unit, bridge = result.drawn.unit_ff, result.drawn.bridge_ff
    sides = []
    for extra in (0.002 * unit, 0.0):
        low, high = UNITS[:4] * unit, UNITS[4:] * unit
        high[-1] += extra
        matrix = np.array([[low.sum() + 35.0 + bridge, -bridge], [-bridge, high.sum() + 70.0 + bridge]])
        drive = np.zeros((2, 9))
        drive[0, :4], drive[1, 4:] = low, high
        sides.append(np.linalg.solve(matrix, drive)[1][::-1])
    expected = nodal.linearity(np.mean(sides, axis=0))

    assert result.dnl[0] == pytest.approx(expected.dnl, rel=1e-9, abs=1e-12)
    assert result.samples[0].dnl_code == expected.worst_dnl[0] == 511

    # branch 8 gains a = 256 LSB x 0.002 / 16 on one side, half of it in the mean, and the endpoint
    # LSB grows by a / 511, so code 511 is 510 a / (511 + a) LSB too wide
    excess = 256 * 0.002 / 16 / 2
    assert result.samples[0].dnl == pytest.approx(510 * excess / (511 + excess), rel=1e-3)


def test_carry_spread_matches_hand_estimate():
    result = mismatch.monte_carlo(40, GRID_UM)
    estimate = math.sqrt(31) * 16 * result.drawn.sigma / math.sqrt(2)
    assert np.std(result.dnl[:, 510], ddof=1) == pytest.approx(estimate, rel=0.3)


def test_wider_units_lower_the_worst_sample():
    small, large = mismatch.monte_carlo(30, GRID_UM), mismatch.monte_carlo(60, GRID_UM)
    assert large.drawn.sigma < small.drawn.sigma
    assert large.worst_dnl < small.worst_dnl
    assert small.drawn.unit_ff == pytest.approx(30, abs=0.2)


def test_worst_sample_takes_the_largest_magnitude_in_either_order():
    samples = [mismatch.Sample(1, 511, -0.31, 447, 0.10), mismatch.Sample(2, 255, 0.30, 31, -0.40)]
    for order in (samples, samples[::-1]):
        result = mismatch.MonteCarlo(None, order, None)
        assert (result.worst_dnl, result.worst_inl) == (0.31, 0.40)


def test_no_seeds_fails():
    with pytest.raises(mismatch.MismatchError, match="no seeds"):
        mismatch.monte_carlo(40, GRID_UM, seeds=[])


def test_errors_of_wrong_shape_fail():
    with pytest.raises(mismatch.MismatchError, match="shape"):
        mismatch.sample_linearity(40.0, 42.7, np.zeros((2, mismatch.DRAWS - 1)), 39.9, 79.8)


def test_network_weights_reject_bad_capacitances():
    with pytest.raises(ValueError, match="expected 9 branch weights"):
        paper.network_weights(UNITS[:8], 1.0)
    with pytest.raises(ValueError, match="positive"):
        paper.network_weights([0.0] + list(UNITS[1:]), 1.0)
    with pytest.raises(ValueError, match="cbridge"):
        paper.network_weights(UNITS, 0.0)


# choice over the grid

def fake(values, default=0.5):
    asked = []

    def worst_of(unit):
        asked.append(unit)
        return values.get(unit, default)
    return worst_of, asked


def test_choice_takes_first_point_under_target():
    worst_of, asked = fake({44: 0.3501, 45: 0.3499, 46: 0.30})
    assert mismatch.choose(worst_of) == (45, 0.3499, 44, 0.3501)
    assert asked == list(range(20, 46))


def test_choice_takes_first_point_even_when_a_later_one_fails():
    worst_of, _ = fake({44: 0.3499, 45: 0.3501, 46: 0.30})
    assert mismatch.choose(worst_of) == (44, 0.3499, 43, 0.5)


def test_choice_holds_at_target_and_fails_just_above():
    assert mismatch.choose(fake({50: 0.35})[0]).unit_ff == 50
    assert mismatch.choose(fake({50: 0.35 + 1e-9, 51: 0.35})[0]).unit_ff == 51


def test_choice_at_bottom_has_no_point_below():
    assert mismatch.choose(fake({}, default=0.1)[0]) == (20, 0.1, None, None)


def test_choice_with_no_point_under_target_fails():
    with pytest.raises(mismatch.MismatchError, match="no unit up to 100 fF"):
        mismatch.choose(fake({})[0])


# noise and command

def test_sampling_noise_at_sixty_femtofarads():
    # 2 kT / (32 x 60 fF) at 398.15 K
    assert mismatch.sampling_noise_v(60) == pytest.approx(75.67e-6, rel=1e-3)


def test_unit_command_prints_table_and_choice(capsys):
    assert cli.main(["unit", str(SPEC)]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = [line.split() for line in lines if line.split() and line.split()[0].isdigit()]
    chosen = int(next(line for line in lines if line.startswith("chosen Cu")).split()[3])
    assert [int(row[0]) for row in rows] == sorted({20, 30, 40, 50, 60, 70, 80, chosen})
    assert float(rows[[int(row[0]) for row in rows].index(60)][3]) == pytest.approx(100 * 0.01 / 6.27, abs=1e-4)


def test_unit_command_fails_without_the_mismatch_model(tmp_path, monkeypatch, capsys):
    root = kit_copy(tmp_path)
    for name in ("cornerCAP.lib", "capacitors_mod.lib"):
        (root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / name).write_text((kit.model_dir() / name).read_text())
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert cli.main(["unit", str(SPEC)]) == 2
    assert mismatch.MODEL in capsys.readouterr().err
