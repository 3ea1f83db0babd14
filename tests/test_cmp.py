import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from wetcap import cmp, comparator, tables
from wetcap.kit import model_dir

VDD = 1.2
KEYS = tuple(name for name, _ in cmp.WAVE)
VECTORS = tuple(vector for _, vector in cmp.WAVE)
WINDOW = comparator.compare_time_s()
SAMPLED = cmp.EDGE_S + WINDOW + cmp.SETTLED_S + 2 * cmp.SLEW_S


def ramp(start, high=VDD, rise=cmp.SLEW_S):
    return lambda time: high * np.clip((time - start) / rise, 0, 1)


def wave(stop=3e-9, step=1e-12, **signals):
    """A comparison with clk rising at EDGE_S, the latch outputs at avdd and the rest low unless given."""
    time = np.linspace(0, stop, round(stop / step) + 1)
    columns = {key: np.zeros_like(time) for key in KEYS}
    columns.update(time=time, clk=ramp(cmp.EDGE_S)(time), outp=np.full_like(time, VDD), outn=np.full_like(time, VDD),
                   nb=np.full_like(time, VDD), pb=np.full_like(time, VDD))
    for key, signal in signals.items():
        columns[key] = signal(time) if callable(signal) else np.full_like(time, signal)
    return columns


def write_wave(path, columns, keys=KEYS):
    # the layout of wrdata with wr_singlescale and wr_vecnames: one line of names, then one row per time point
    names = [VECTORS[KEYS.index(key)] for key in keys]
    rows = np.column_stack([columns[key] for key in keys])
    np.savetxt(path, rows, fmt=" %.10e", delimiter=" ", header="  ".join(f"{name:<16}" for name in names),
               comments=" ")
    return path


def through_file(tmp_path, columns):
    return cmp.read_wave(write_wave(tmp_path / "case.txt", columns))


# crossings

def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert cmp.crossing(time, np.array([0.0, 0.2, 0.6, 1.0]), 0.5) == pytest.approx(1.75)
    assert cmp.crossing(time, np.array([0.0, 0.2, 0.5, 1.0]), 0.5) == pytest.approx(2.0)


def test_crossing_never_reached():
    time = np.array([0.0, 1.0, 2.0])
    assert cmp.crossing(time, np.array([0.0, 0.4999, 0.3]), 0.5) is None


def test_crossing_of_a_waveform_that_starts_above():
    time = np.array([1.0, 2.0, 3.0])
    assert cmp.crossing(time, np.array([0.8, 0.9, 1.0]), 0.5) == 1.0


# decisions

@pytest.mark.parametrize("rise_p, rise_n, sign", [(1.2e-9, 1.3e-9, 1), (1.3e-9, 1.2e-9, -1)])
def test_decision_takes_the_earlier_output(tmp_path, rise_p, rise_n, sign):
    columns = through_file(tmp_path, wave(dp=ramp(rise_p), dn=ramp(rise_n)))
    elapsed, found = cmp.decision(columns, VDD)
    assert found == sign
    assert elapsed == pytest.approx(min(rise_p, rise_n) - cmp.EDGE_S, rel=1e-6)


def test_no_decision_after_the_edge():
    assert cmp.decision(wave(), VDD) == (None, 0)
    assert cmp.decision(wave(dp=ramp(1.2e-9, high=0.499 * VDD), dn=ramp(1.3e-9, high=0.499 * VDD)), VDD) == (None, 0)


def test_crossing_before_the_edge_does_not_count():
    assert cmp.decision(wave(dp=ramp(0.5e-9)), VDD) == (None, 0)
    elapsed, sign = cmp.decision(wave(dp=ramp(0.5e-9), dn=ramp(1.3e-9)), VDD)
    assert sign == -1 and elapsed == pytest.approx(0.3e-9, rel=1e-6)


def test_pulse_before_the_edge_does_not_hide_a_decision():
    def glitch_then_rise(time):
        return ramp(0.5e-9)(time) - ramp(0.6e-9)(time) + ramp(1.2e-9)(time)

    elapsed, sign = cmp.decision(wave(dp=glitch_then_rise), VDD)
    assert sign == 1 and elapsed == pytest.approx(0.2e-9, rel=1e-6)


@pytest.mark.parametrize("high", [0.0, 0.499 * VDD])
def test_decision_without_a_clk_edge_fails(high):
    with pytest.raises(cmp.BenchError, match="clk never rises"):
        cmp.decision(wave(clk=ramp(cmp.EDGE_S, high=high), dp=ramp(1.2e-9)), VDD)


# q after the window

@pytest.mark.parametrize("level, expected", [
    (0.8 * VDD + 1e-3, 1), (0.8 * VDD - 1e-3, None), (0.2 * VDD + 1e-3, None), (0.2 * VDD - 1e-3, 0),
])
def test_final_q_just_past_each_limit(level, expected):
    assert cmp.final_q(wave(stop=8e-9, q=level), VDD, WINDOW) == expected


@pytest.mark.parametrize("offset, expected", [(-10e-12, 1), (10e-12, 0)])
def test_final_q_is_read_after_the_window(offset, expected):
    assert cmp.final_q(wave(stop=8e-9, q=ramp(SAMPLED + offset, rise=1e-12)), VDD, WINDOW) == expected


def test_final_q_of_a_waveform_that_ends_early_fails():
    with pytest.raises(cmp.BenchError):
        cmp.final_q(wave(stop=SAMPLED - 1e-9, q=VDD), VDD, WINDOW)


# regeneration time constant

def growing(tau, sign=1, initial=1e-4, ceiling=None, steps=None, seed=1):
    """Latch outputs that part exponentially from the clk edge while their common mode sags."""
    if steps is None:
        steps = np.random.default_rng(seed).uniform(0.5e-12, 2e-12, 1500)
    time = cmp.EDGE_S - 0.24e-9 + np.concatenate([[0.0], np.cumsum(steps)])
    after = np.clip(time - cmp.EDGE_S, 0, None)
    difference = np.where(time > cmp.EDGE_S, initial * np.exp(after / tau), 0.0)
    difference = np.minimum(difference, VDD if ceiling is None else ceiling)
    common = VDD - 0.3 * np.clip(after / 100e-12, 0, 1)
    columns = {key: np.zeros_like(time) for key in KEYS}
    columns.update(time=time, clk=ramp(cmp.EDGE_S)(time), outp=common + sign * difference / 2,
                   outn=common - sign * difference / 2)
    return columns


@pytest.mark.parametrize("tau", [40e-12, 80e-12])
@pytest.mark.parametrize("sign", [1, -1])
def test_growth_tau_recovers_a_known_time_constant(tmp_path, tau, sign):
    assert cmp.growth_tau(through_file(tmp_path, growing(tau, sign))) == pytest.approx(tau, rel=0.01)


@pytest.mark.parametrize("ceiling, message", [(1.99e-3, "never differ by 50 mV"), (49.9e-3, "never differ by 50 mV")])
def test_growth_that_stops_short_fails(ceiling, message):
    with pytest.raises(cmp.BenchError, match=message):
        cmp.growth_tau(growing(40e-12, ceiling=ceiling))


@pytest.mark.parametrize("step, enough", [(30e-12, True), (40e-12, False)])
def test_growth_with_too_few_points(step, enough):
    # 2 mV is passed 120 ps after the edge and 50 mV at 249 ps, six points at 30 ps and five at 40 ps
    columns = growing(40e-12, steps=np.full(60, step))
    if enough:
        assert cmp.growth_tau(columns) == pytest.approx(40e-12, rel=0.01)
    else:
        with pytest.raises(cmp.BenchError, match="too few points"):
            cmp.growth_tau(columns)


def test_growth_that_does_not_grow_fails():
    time = np.linspace(0, 2e-9, 2001)
    for difference in (np.full_like(time, 10e-3), 60e-3 * np.exp(-time / 40e-12)):
        with pytest.raises(cmp.BenchError):
            cmp.growth_tau({"time": time, "outp": VDD + difference / 2, "outn": VDD - difference / 2})

    # a decay from 40 mV to 3 mV that jumps past 50 mV only at its last point never starts below 2 mV
    difference = np.concatenate([40e-3 * np.exp(-np.arange(50) * np.log(40 / 3) / 49), [60e-3]])
    time = np.arange(51) * 1e-12
    with pytest.raises(cmp.BenchError, match="less than 2 mV before they part"):
        cmp.growth_tau({"time": time, "outp": VDD + difference / 2, "outn": VDD - difference / 2})

    # the same decay after a first point at 1 mV fits a falling line
    difference = np.concatenate([[1e-3], 40e-3 * np.exp(-np.arange(50) * np.log(40 / 3) / 49), [60e-3]])
    time = np.arange(52) * 1e-12
    with pytest.raises(cmp.BenchError, match="do not grow"):
        cmp.growth_tau({"time": time, "outp": VDD + difference / 2, "outn": VDD - difference / 2})


# waveform files

def test_read_wave_keeps_the_column_order(tmp_path):
    columns = {key: np.arange(100) + 1000 * index for index, key in enumerate(KEYS)}
    read = cmp.read_wave(write_wave(tmp_path / "order.txt", columns))
    for key in KEYS:
        assert read[key] == pytest.approx(columns[key])


def test_read_wave_missing_file(tmp_path):
    with pytest.raises(cmp.BenchError, match="cannot read"):
        cmp.read_wave(tmp_path / "absent.txt")


def test_read_wave_eight_columns(tmp_path):
    path = write_wave(tmp_path / "short.txt", wave(), keys=KEYS[:-1])
    with pytest.raises(cmp.BenchError, match=f"{len(cmp.WAVE)} columns"):
        cmp.read_wave(path)


def test_read_wave_nan(tmp_path):
    columns = wave()
    columns["dn"][500] = np.nan
    with pytest.raises(cmp.BenchError, match="finite"):
        cmp.read_wave(write_wave(tmp_path / "nan.txt", columns))


def test_read_wave_garbled_value(tmp_path):
    path = write_wave(tmp_path / "garbled.txt", wave())
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(cmp.BenchError, match="cannot read"):
        cmp.read_wave(path)


@pytest.mark.parametrize("rows, enough", [(100, True), (99, False), (1, False)])
def test_read_wave_row_count(tmp_path, rows, enough):
    path = write_wave(tmp_path / "rows.txt", {key: values[:rows] for key, values in wave().items()})
    if enough:
        assert len(cmp.read_wave(path)["time"]) == rows
    else:
        with pytest.raises(cmp.BenchError, match="at least 100"):
            cmp.read_wave(path)


def test_transient_deck_writes_the_columns_read_back():
    deck = cmp.transient_deck("header.spice", "comparator.spice", VDD, [("whisper_p", 3e-6, WINDOW)])
    written = re.search(r"^wrdata whisper_p\.txt (.*)$", deck, re.M).group(1).split()
    assert ["time"] + written == list(VECTORS)
    assert f"alter vip dc = {comparator.INPUT_CM_V + 1.5e-6:.12g}" in deck
    assert f"alter vin dc = {comparator.INPUT_CM_V - 1.5e-6:.12g}" in deck

    # q must still be simulated where final_q reads it
    stop = float(re.search(r"^tran 1p (\S+)", deck, re.M).group(1))
    assert stop > SAMPLED


# prediction against simulation

@pytest.mark.parametrize("simulated, predicted, error", [
    (0.33, 0.30, 10.0), (0.27, 0.30, 10.0), (0.30, 0.33, 100 * 0.03 / 0.33),
])
def test_compare_error_percentage(simulated, predicted, error):
    values = cmp.compare({"noise_mv": simulated, "tau_regen_ps": 70.0, "bias_ua": 5.0},
                         {"noise_mv": predicted, "tau_regen_ps": 80.0, "bias_ua": 5.0})
    assert values["noise_pred_err_pct"] == pytest.approx(error)
    assert values["noise_pred_mv"] == predicted and values["noise_mv"] == simulated
    assert values["tau_regen_pred_ps"] == 80.0 and values["tau_regen_ps"] == 70.0


@pytest.mark.parametrize("simulated, predicted, error", [(6.0, 5.0, 20.0), (4.0, 5.0, 20.0), (5.0, 6.0, 100 / 6)])
def test_compare_bias_error_percentage(simulated, predicted, error):
    values = cmp.compare({"noise_mv": 0.3, "tau_regen_ps": 70.0, "bias_ua": simulated},
                         {"noise_mv": 0.3, "tau_regen_ps": 80.0, "bias_ua": predicted})
    assert values["bias_pred_err_pct"] == pytest.approx(error)
    assert values["bias_pred_ua"] == predicted and values["bias_ua"] == simulated


@pytest.mark.parametrize("predicted, error", [({"tau_regen_ps": 80.0, "bias_ua": 5.0}, KeyError),
                                              ({"noise_mv": 0.0, "tau_regen_ps": 80.0, "bias_ua": 5.0},
                                               ZeroDivisionError),
                                              ({"noise_mv": 0.3, "tau_regen_ps": 80.0}, KeyError),
                                              ({"noise_mv": 0.3, "tau_regen_ps": 80.0, "bias_ua": 0.0},
                                               ZeroDivisionError)])
def test_compare_without_a_usable_prediction_fails(predicted, error):
    with pytest.raises(error):
        cmp.compare({"noise_mv": 0.3, "tau_regen_ps": 70.0, "bias_ua": 5.0}, predicted)


# bias and its start-up

SCHEMATIC = """* comparator
.subckt comparator vip vin clk q qb avdd avss
XMB5 ibias pbias avdd avdd sg13_lv_pmos w=5u l=1u ng=1
XMB ibias ibias avss avss sg13_lv_nmos w=2u l=1u ng=1
XMT tail ibias avss avss sg13_lv_nmos w=14u l=1u ng=7
.ends comparator
"""

# the extraction may swap drain and source and split a device; a diode outside the comparator is not its bias
EXTRACTED = """* comparator, extracted
XOUT ibias ibias avss avss sg13_lv_nmos w=2u l=1u
.subckt comparator vip vin clk q qb avdd avss
X3 tail ibias avss avss sg13_lv_nmos ad=0.38p w=2u l=1u
X7 avss ibias ibias avss sg13_lv_nmos
+ ad=0.38p w=1u l=1u
X9 ibias ibias avss avss sg13_lv_nmos ad=0.38p w=1u l=1u
X12 ibias pbias avdd avdd sg13_lv_pmos w=5u l=1u
.ends comparator
"""


def test_bias_probes_of_the_schematic(tmp_path):
    path = tmp_path / "comparator.spice"
    path.write_text(SCHEMATIC)
    assert cmp.bias_probes(path) == ["@n.xdut.xmb.nsg13_lv_nmos[ids]"]


def test_bias_probes_of_an_extraction(tmp_path):
    path = tmp_path / "comparator.spice"
    path.write_text(EXTRACTED)
    assert cmp.bias_probes(path) == ["@n.xdut.x7.nsg13_lv_nmos[ids]", "@n.xdut.x9.nsg13_lv_nmos[ids]"]


@pytest.mark.parametrize("text", [SCHEMATIC.replace("XMB ibias ibias", "XMB ibias tail"),
                                  SCHEMATIC.replace("XMB ibias ibias avss", "XMB ibias ibias tail"),
                                  SCHEMATIC.replace(".subckt comparator", ".subckt other").replace(".ends comparator",
                                                                                                   ".ends other"),
                                  ""])
def test_bias_probes_without_the_diode_fail(tmp_path, text):
    path = tmp_path / "comparator.spice"
    path.write_text(text)
    with pytest.raises(cmp.BenchError, match="no diode on ibias"):
        cmp.bias_probes(path)


def test_bias_probes_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(cmp.BenchError, match="cannot be read"):
        cmp.bias_probes(tmp_path / "absent.spice")


def test_startup_deck_ramps_from_zero_and_reads_after_each_ramp():
    probes = ["@n.xdut.xmb.nsg13_lv_nmos[ids]"]
    deck = cmp.startup_deck("header.spice", "comparator.spice", VDD, probes)
    assert re.search(r"^vavdd avdd 0 pwl\(0 0 ", deck, re.M)
    assert "iibias" not in deck and "ibias" not in deck.split(".control")[0]
    assert f"save {probes[0]}" in deck
    for ramp, name in zip(cmp.RAMPS_S, cmp.RAMP_NAMES):
        stop = ramp + cmp.STARTUP_READ_S
        assert f"alter @vavdd[pwl] = [ 0 0 {ramp:g} {VDD:g} ]" in deck
        assert f"meas tran {name}_a find bias_t at={stop:g}" in deck
        assert re.search(rf"^tran \S+ {stop:g}$", deck, re.M)


# a start-up that ends just inside the tolerance is made, one just past it is missed, whichever ramp it is
@pytest.mark.parametrize("reached, missed", [((1.0199, 1.0), 0), ((1.0201, 1.0), 1), ((1.0, 1.0201), 1),
                                             ((0.9801, 1.0), 0), ((0.9799, 1.0), 1), ((0.0, 0.0), 2)])
def test_startup_missed_just_past_the_tolerance(reached, missed):
    assert cmp.startup_missed(5e-6, [5e-6 * value for value in reached]) == missed


@pytest.mark.parametrize("first, second", [(1.03, 0.99), (0.99, 1.03)])
def test_startup_error_is_the_worst_ramp_in_either_order(first, second):
    assert cmp.startup_error(5e-6, [5e-6 * first, 5e-6 * second]) == pytest.approx(0.03)


@pytest.mark.parametrize("operating, reached", [(0.0, [5e-6, 5e-6]), (math.nan, [5e-6, 5e-6]), (-5e-6, [5e-6, 5e-6]),
                                                (5e-6, [math.nan, 5e-6]), (5e-6, [])])
def test_startup_without_a_usable_current_fails(operating, reached):
    with pytest.raises(cmp.BenchError):
        cmp.startup_missed(operating, reached)


# command

@pytest.fixture
def environment(tmp_path):
    sizes = comparator.Sizes(1, 2, 4.0, 1, 20.0, 1.14, 1.0, 0.0, 21.0)
    design = tmp_path / "design.json"
    design.write_text(json.dumps({"sizes": dataclasses.asdict(sizes),
                                  "prediction": {"tt": {"noise_mv": 0.3, "tau_regen_ps": 80.0}}}))
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    (tmp_path / "comparator.spice").write_text("* comparator without wiring\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "comparator.spice"),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
            "SIGNOFF_TEMP": "27", "WETCAP_COMPARATOR": str(design)}


def test_bench_without_header_exits_2(environment, capsys):
    del environment["SIGNOFF_HEADER"]
    assert cmp.main(environment) == 2
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_bench_with_garbled_supply_exits_2(environment, capsys):
    environment["SIGNOFF_VDD"] = "1.2V"
    assert cmp.main(environment) == 2
    assert "not a number" in capsys.readouterr().err


def test_bench_at_an_unknown_corner_exits_1(environment, capsys):
    environment["SIGNOFF_CORNER"] = "hot"
    assert cmp.main(environment) == 1
    assert "no corner named hot" in capsys.readouterr().err


def test_bench_without_a_design_exits_1(environment, tmp_path, capsys):
    environment["WETCAP_COMPARATOR"] = str(tmp_path / "absent.json")
    assert cmp.main(environment) == 1
    assert "cannot read the comparator design" in capsys.readouterr().err


def test_bench_without_a_netlist_exits_1(environment, capsys):
    Path(environment["SIGNOFF_NETLIST"]).unlink()
    assert cmp.main(environment) == 1
    assert "no such file" in capsys.readouterr().err


# comparator model

def test_eq15_at_one_point():
    # 13.5 ns x 0.3 = 4.05 ns against tau = 0.5 ns: 0.6 V x exp(-8.1) = 0.6 x 3.0354e-4 = 182.12 uV,
    # and an LSB of 2.4 V / 1024 = 2.3438 mV is log10(2.3438e-3 / 1.8212e-4) = 1.1095 decades above it
    vini, margin = comparator.eq15(0.5e-9, 1.2)
    assert vini == pytest.approx(1.8212e-4, rel=1e-4)
    assert margin == pytest.approx(1.1095, abs=1e-4)


def test_eq15_falls_exponentially():
    vini_fast, _ = comparator.eq15(40e-12, VDD)
    vini_slow, _ = comparator.eq15(50e-12, VDD)
    assert vini_fast / vini_slow == pytest.approx(math.exp(-WINDOW / 40e-12 + WINDOW / 50e-12), rel=1e-9)


@pytest.mark.parametrize("first, second", [(60e-12, 80e-12), (80e-12, 60e-12)])
def test_eq15_margin_grows_as_tau_falls(first, second):
    assert (comparator.eq15(first, VDD)[1] > comparator.eq15(second, VDD)[1]) == (first < second)


@pytest.mark.parametrize("count, ratio", [(1, 1.0), (2, 0.19 / 0.34), (3, (0.34 + 0.38) / 3 / 0.34), (4, 0.19 / 0.34),
                                          (5, (0.34 + 2 * 0.38) / 5 / 0.34)])
def test_junction_ratio(count, ratio):
    assert comparator.junction_ratio(count) == pytest.approx(ratio, rel=1e-12)


@pytest.mark.parametrize("model", tables.MODELS)
def test_junction_ratio_uses_the_kit_finger_lengths(model):
    text = (model_dir() / "sg13g2_moslv_mod.lib").read_text()
    card = re.search(rf"^\.subckt {model}\b.*?\n\+(.*?)$", text, re.M)
    z1, z2 = (float(re.search(rf"\b{name}=(\S+)", card.group(1)).group(1)) for name in ("z1", "z2"))
    assert comparator.junction_ratio(2) == pytest.approx(z2 / 2 / z1, rel=1e-12)
    assert comparator.junction_ratio(3) == pytest.approx((z1 + z2) / 3 / z1, rel=1e-12)


def test_junction_ratio_of_no_fingers_fails():
    with pytest.raises((ValueError, comparator.ComparatorError)):
        comparator.junction_ratio(0)


@pytest.mark.parametrize("um, snapped", [(1.0024, 1.0), (1.0026, 1.005), (0.9976, 1.0), (0.9974, 0.995),
                                         (0.1 + 0.2, 0.3)])
def test_snap_just_past_half_a_step(um, snapped):
    assert comparator.snap(um) == snapped


@pytest.mark.parametrize("width, count", [(0.5, 1), (5.0, 1), (5.0 + 1e-12, 1), (5.005, 2), (10.0, 2), (10.005, 3)])
def test_fingers_just_past_the_largest(width, count):
    assert comparator.fingers(width, comparator.INPUT_FINGER_MAX_UM) == count


def test_rppd_ohm_by_hand():
    law = {"sheets": {"typ": 260.0}, "tc1": 170e-6, "tc2": 0.4e-6, "tc1rc": -950e-6, "xw_um": 0.006, "dw_um": 0.006,
           "rzspec": 35e-6}
    # body 260 x 10 / 0.512 = 5078.125 ohm, contacts 2 x 35e-6 / 0.5e-6 = 140 ohm
    assert comparator.rppd_ohm(0.5, 10.0, "typ", 27.0, law) == pytest.approx(5218.125, rel=1e-12)
    # at 127 C the body gains 1.7 % + 0.4 % and the contacts lose 9.5 %
    assert comparator.rppd_ohm(0.5, 10.0, "typ", 127.0, law) == pytest.approx(5078.125 * 1.021 + 140 * 0.905)
    with pytest.raises(KeyError):
        comparator.rppd_ohm(0.5, 10.0, "wcs", 27.0, law)


def linear_table():
    """A table whose every column is 10 vgs per um at l = 0.13 um and 5 vgs at 0.26 um."""
    lengths, axis = np.array([0.13, 0.26]), np.array([0.0, 0.6, 1.2])
    values = np.empty((len(tables.VDS), len(lengths), len(axis)))
    values[:, 0], values[:, 1] = 10 * axis, 5 * axis
    arrays = {"meta": json.dumps({"corner": "tt", "model": tables.MODELS[0]}), "lengths": lengths,
              "vds": np.array(tables.VDS), "vgs_axis": axis}
    arrays |= {name: values for name in tables.COLUMNS} | {f"raw_{name}": values for name in tables.RAW}
    return tables.Table(arrays)


def test_at_vgs_interpolates_and_stays_inside_the_sweep():
    table = linear_table()
    assert comparator.at_vgs(table, "id_w", 0.3, 0.13, 0.3) == pytest.approx(3.0)
    assert comparator.at_vgs(table, "id_w", 0.3, 0.195, 0.45) == pytest.approx(2.25)
    assert comparator.at_vgs(table, "id_w", 1.2, 0.26, 0.9) == pytest.approx(6.0)
    for vgs in (-1e-4, 1.2001, math.nan):
        with pytest.raises(tables.TablesError, match="outside the sweep"):
            comparator.at_vgs(table, "id_w", vgs, 0.13, 0.3)
