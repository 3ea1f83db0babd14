import numpy as np
import pytest

from wetcap import post


def settling(tau, start=10e-9, end=60e-9, initial=0.2, final=0.8, step=0.01e-9):
    time = np.arange(0, end, step)
    value = np.where(time < start, initial, final - (final - initial) * np.exp(-(time - start) / tau))
    return time, value


def test_tail_of_one_exponential():
    time, value = settling(2e-9)
    tau, step = post.tail_tau(time, value, 10e-9, 60e-9 - 0.02e-9, post.SAMPLE_FIT)
    assert tau == pytest.approx(2e-9, rel=1e-3)
    assert step == pytest.approx(0.6, rel=1e-6)


def test_tail_of_a_falling_step():
    time, value = settling(0.4e-9, initial=0.6, final=0.0)
    tau, _ = post.tail_tau(time, value, 10e-9, 60e-9 - 0.02e-9, post.BRANCH_FIT)
    assert tau == pytest.approx(0.4e-9, rel=1e-2)


def test_tail_picks_the_slow_part_of_two():
    # 1 % of the step on a 3 ns pole lies inside the branch window and slows its fit, as the comparator's kickback does
    time = np.arange(0, 60e-9, 0.01e-9)
    value = 1 - 0.99 * np.exp(-time / 0.4e-9) - 0.01 * np.exp(-time / 3e-9)
    tau, _ = post.tail_tau(time, value, 0.0, 60e-9 - 0.02e-9, post.BRANCH_FIT)
    assert 0.4e-9 < tau < 0.6e-9


def test_no_step_fails():
    time = np.arange(0, 60e-9, 0.01e-9)
    with pytest.raises(post.PostError, match="no step"):
        post.tail_tau(time, np.full_like(time, 0.6), 10e-9, 59e-9, post.SAMPLE_FIT)


def test_too_short_a_tail_fails():
    time, value = settling(2e-9, step=4e-9)
    with pytest.raises(post.PostError):
        post.tail_tau(time, value, 10e-9, 58e-9, post.SAMPLE_FIT)


def test_error_is_the_worse_side_in_both_orders():
    worse = max(post.error_pct(1.2, 1.0), post.error_pct(0.9, 1.0))
    assert worse == pytest.approx(20.0)
    worse = max(post.error_pct(0.9, 1.0), post.error_pct(1.2, 1.0))
    assert worse == pytest.approx(20.0)


def test_just_past_fifteen_percent():
    assert post.error_pct(1.1501, 1.0) > 15.0
    assert post.error_pct(1.1499, 1.0) < 15.0


# inputs that must fail

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(post.PostError):
        post.read_columns(tmp_path / "settle.txt")


@pytest.mark.parametrize("text", [
    "time v(top_p)\n0 0.1\n1e-9 0.2 0.3\n2e-9 0.3\n",
    "time v(top_p)\n0 0.1\n1e-9 O.2\n2e-9 0.3\n",
    "time v(top_p)\n0 0.1\n1e-9 nan\n2e-9 0.3\n",
    "time v(top_p)\n",
], ids=["short row", "not a number", "not finite", "empty"])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "settle.txt"
    path.write_text(text)
    with pytest.raises(post.PostError):
        post.read_columns(path)


def test_missing_cell_in_the_run_fails():
    with pytest.raises(post.PostError, match="no .subckt sampler"):
        post.subcircuit(".subckt cdac a b\nC1 a b 1f\n.ends\n", "sampler")


def test_cell_taken_whole():
    text = ".subckt cdac a b\nC1 a b 1f\n.ends\n.subckt sampler x y\nC2 x y 2f\n.ends sampler\n"
    assert post.subcircuit(text, "sampler") == ".subckt sampler x y\nC2 x y 2f\n.ends sampler\n"


def test_settle_without_figures_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert post.main(["settle"]) == 1
    assert "settle" in capsys.readouterr().err


def test_ktc_without_its_figure_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("onoise_total = 1e-4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert post.main(["ktc"]) == 1
    assert "no noise_uv" in capsys.readouterr().err


def test_unset_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["ktc"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
