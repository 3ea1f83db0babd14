import json
from dataclasses import replace
from itertools import product
from pathlib import Path

import numpy as np
import pytest

from wetcap import dacsw, kit, nodal, ron, tables

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sar10.limits.toml"
SIDE_UM = 4.19
UNIT = f"cap_cmim l={SIDE_UM}u w={SIDE_UM}u"
CU = kit.mim_cap_ff(SIDE_UM, SIDE_UM) * 1e-15
GRID = 0.005

# the comparator's input on each high-side top plate, written into a record of its own at every corner
COMPARATOR_F = 40e-15

# made-up device strengths, so that each corner's table is known exactly
STRENGTH = {"tt": 1.0, "ss_hot": 0.7, "ff_cold": 1.35, "ss_cold": 0.45, "ff_hot": 0.9}
NMOS_A_PER_V2 = 2.5e-4
PMOS_SHARE = 0.35


def made_up_table(corner, model):
    """Linear-region current with a body effect and capacitances that do not move, in proportion to the width."""
    voltages = ron.gate_voltages()
    lengths = np.array(ron.LENGTHS_UM)
    widths = np.array(ron.WIDTHS_UM)
    bias = np.array(ron.SOURCE_BIAS)
    strength = STRENGTH[corner["name"]] * NMOS_A_PER_V2 * (1 if model.endswith("nmos") else PMOS_SHARE)
    threshold = 0.35 + 0.15 * bias[:, None, None, None]
    overdrive = 0.03 * np.logaddexp(0, (voltages - threshold) / 0.03)
    shape = (len(bias), len(lengths), len(widths), len(voltages))
    size = widths[None, None, :, None] * np.ones(shape)
    raw = {
        "ids": strength * size / lengths[None, :, None, None] * overdrive * ron.VDS,
        "cgg": 1.6e-15 * size,
        "cgsol": 0.2e-15 * size,
        "cgdol": 0.2e-15 * size,
        "cjd": 0.3e-15 * size,
        "cjs": 0.3e-15 * size,
        "leak": np.full((len(ron.LEAK_VDS), *shape[1:]), 1e-12),
    }
    return ron.arrays_of(corner, model, raw)


def write_tables(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for corner in tables.read_corners(LIMITS):
        for model in tables.MODELS:
            tables.save(folder / f"{corner['name']}_{model}_ron.npz", made_up_table(corner, model))
    return folder


def write_comparator(path, farads=COMPARATOR_F):
    """A comparator record holding only its input capacitance, the same at every corner."""
    entry = {"gate_ff": farads * 1e15, "miller_ff": 0.0, "wiring_ff": 0.0, "input_ff": farads * 1e15,
             "full_scale_miller_ff": 0.0, "full_scale_wiring_ff": 0.0, "full_scale_ff": farads * 1e15}
    path.write_text(json.dumps({"input": {corner["name"]: entry for corner in tables.read_corners(LIMITS)}}))
    return path


def write_array(path, wiring=True):
    """Split array in the form of the Magic extraction, with 10 fF per unit of each bottom plate to avss."""
    bottoms = " ".join(f"bot_{side}{k}" for side in "pn" for k in range(9))
    lines = ["* split array case written by tests/test_dacsw.py", f".subckt cdac top_p top_n {bottoms} avss"]
    devices = []
    for side in "pn":
        for k in range(9):
            top = f"lowtop_{side}" if k < 4 else f"top_{side}"
            devices += [(top, f"bot_{side}{k}")] * nodal.units(k)
            if wiring:
                lines.append(f"Cg{side}{k} bot_{side}{k} avss {10e-15 * nodal.units(k)!r}")
        devices.append((f"lowtop_{side}", f"top_{side}"))
    lines += [f"X{number} {first} {second} {UNIT}" for number, (first, second) in enumerate(devices)]
    lines.append(".ends cdac")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dacsw")
    table_folder = write_tables(folder / "tables")
    array = write_array(folder / "cdac.spice")
    record = write_comparator(folder / "comparator.json")
    everywhere = dacsw.corners(table_folder, LIMITS)
    sizes, loads, predictions = dacsw.design(array, table_folder, LIMITS, record)
    return folder, everywhere, sizes, loads, predictions


# loads

def test_load_by_hand(tmp_path):
    array = write_array(tmp_path / "cdac.spice", wiring=False)
    half = nodal.sides(array)[0]
    comparator = COMPARATOR_F

    def series(first, second):
        return first * second / (first + second)

    # branch 8: 16 units against 15 high units, the comparator, and the bridge in series with the 15 low units
    rest = 15 * CU + comparator + series(CU, 15 * CU)
    assert dacsw.driven_f(half, 8, comparator) == pytest.approx(series(16 * CU, rest), rel=1e-9)

    # branch 0: one unit against 14 low units and the bridge in series with the high side
    rest = 14 * CU + series(CU, 31 * CU + comparator)
    assert dacsw.driven_f(half, 0, comparator) == pytest.approx(series(CU, rest), rel=1e-9)


def test_loads_take_the_comparator_from_its_record(case):
    folder, _, _, loads, _ = case
    assert loads.comparator == pytest.approx(COMPARATOR_F, rel=1e-12)
    doubled = dacsw.array_loads(folder / "cdac.spice", 2 * COMPARATOR_F)
    assert all(more > less for more, less in zip(doubled.converting, loads.converting))
    assert doubled.tracking == loads.tracking


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the comparator design"),
    ('{"sizes": {}}', "no input capacitance of the comparator"),
    ('{"input": {"tt": {"input_ff": "twenty"}}}', "garbled"),
])
def test_missing_or_garbled_comparator_record_fails(case, tmp_path, text, message):
    folder = case[0]
    record = tmp_path / "comparator.json"
    if text is not None:
        record.write_text(text)
    with pytest.raises(dacsw.DacswError, match=message):
        dacsw.design(folder / "cdac.spice", folder / "tables", LIMITS, record)


def test_bottom_wiring_adds_to_both_loads(case):
    folder = case[0]
    bare = dacsw.array_loads(folder / "cdac.spice", COMPARATOR_F, wiring_ff=(0.0,) * dacsw.BRANCHES)
    wired = dacsw.array_loads(folder / "cdac.spice", COMPARATOR_F)
    for k, wiring in enumerate(dacsw.BOTTOM_WIRING_FF):
        assert wired.converting[k] - bare.converting[k] == pytest.approx(wiring * 1e-15, rel=1e-9)
        assert wired.tracking[k] - bare.tracking[k] == pytest.approx(wiring * 1e-15, rel=1e-9)


@pytest.mark.parametrize("count", [dacsw.BRANCHES - 1, dacsw.BRANCHES + 1])
def test_bottom_wiring_of_another_branch_count_fails(case, count):
    with pytest.raises(dacsw.DacswError, match=f"wiring of {count} branches"):
        dacsw.array_loads(case[0] / "cdac.spice", COMPARATOR_F, wiring_ff=(1.0,) * count)


def test_gate_wiring_widens_only_its_own_driver(case):
    _, everywhere, sizes, _, _ = case
    bare = dacsw.with_drivers(sizes[8], everywhere["tt"])
    wired = dacsw.with_drivers(sizes[8], everywhere["tt"], {"vcm_n": 100.0})
    assert wired.drive_vcm_n_um > bare.drive_vcm_n_um
    assert (wired.drive_rail_n_um, wired.drive_rail_p_um, wired.drive_vcm_p_um) == (
        bare.drive_rail_n_um, bare.drive_rail_p_um, bare.drive_vcm_p_um)


@pytest.mark.parametrize("width, drawn", [(0.15, 0.15), (0.151, 0.16), (0.225, 0.23), (0.299, 0.3), (0.3, 0.3),
                                          (0.301, 0.3), (0.3026, 0.305), (2.4417, 2.44)])
def test_narrow_widths_are_drawn_on_the_10_nm_grid(width, drawn):
    assert dacsw.drawable(width) == pytest.approx(drawn, abs=1e-9)


# sizes

def bracket(branch, name, load, everywhere, event, target):
    """Worst time constants either side of the drawn switch, fastest first: half a grid step either side, or the
    drawn width and one 10 nm step narrower where a narrow width is rounded up."""
    switch = getattr(branch, name)
    step = GRID / 2
    if switch.lengthened:
        step = dacsw.NARROW_GRID_UM / 2
        shorter, longer = replace(switch, l_um=switch.l_um - step), replace(switch, l_um=switch.l_um + step)
        trials = (shorter, longer)
    elif switch.w_um < dacsw.NARROW_UM:
        trials = (switch, replace(switch, w_um=switch.w_um - dacsw.NARROW_GRID_UM))
    else:
        trials = (replace(switch, w_um=switch.w_um + step), replace(switch, w_um=switch.w_um - step))

    def worst(trial):
        changed = {name: trial}
        if name == "vcm_n":
            changed["vcm_p"] = replace(trial, w_um=trial.w_um * dacsw.VCM_P_PER_N)
        return dacsw.slowest(replace(branch, **changed), load, everywhere, event) / target

    return tuple(worst(trial) for trial in trials)


@pytest.mark.parametrize("name, event, target_ns", [
    ("rail_n", "down", dacsw.RAIL_TAU_NS),
    ("rail_p", "up", dacsw.RAIL_TAU_NS),
    ("vcm_n", "vcm", dacsw.VCM_TAU_NS),
])
def test_every_branch_has_the_target_at_the_slowest_corner(case, name, event, target_ns):
    _, everywhere, sizes, loads, _ = case
    for k, (branch, load) in enumerate(zip(sizes, loads.converting)):
        fast, slow = bracket(branch, name, load, everywhere, event, target_ns * 1e-9)
        assert fast <= 1 + 1e-6 and slow >= 1 - 1e-6, f"branch {k} {name}: {fast:.4f} to {slow:.4f} of the target"


def test_narrow_switch_is_lengthened(case, monkeypatch):
    # the array alone, without the switch banks' own wiring, and a slower rail target leave branch 0 light enough
    monkeypatch.setattr(dacsw, "RAIL_TAU_NS", 0.5)
    folder, everywhere, _, _, _ = case
    loads = dacsw.array_loads(folder / "cdac.spice", COMPARATOR_F, wiring_ff=(0.0,) * dacsw.BRANCHES)
    sizes = dacsw.size(loads, everywhere)
    lengthened = [k for k, branch in enumerate(sizes) if branch.rail_n.lengthened]
    assert 0 in lengthened and 8 not in lengthened
    for k in lengthened:
        branch = sizes[k]
        assert branch.rail_n.w_um == dacsw.MIN_W_UM
        assert dacsw.MIN_L_UM < branch.rail_n.l_um <= dacsw.MAX_L_UM
        short = replace(branch, rail_n=dacsw.Switch(dacsw.MIN_W_UM))
        assert dacsw.slowest(short, loads.converting[k], everywhere, "down") < dacsw.RAIL_TAU_NS * 1e-9


def test_vcm_gate_keeps_its_ratio_and_drivers_their_minimum(case):
    _, _, sizes, _, _ = case
    for branch in sizes:
        assert branch.vcm_p.w_um == pytest.approx(dacsw.snap(dacsw.VCM_P_PER_N * branch.vcm_n.w_um))
        assert min(branch.drive_rail_n_um, branch.drive_rail_p_um, branch.drive_vcm_n_um,
                   branch.drive_vcm_p_um) >= dacsw.MIN_W_UM
    assert sizes[8].drive_vcm_n_um > sizes[0].drive_vcm_n_um


# netlist

def elements(text):
    body = text.split(f".subckt dacsw {' '.join(dacsw.PORTS)}\n", 1)[1].split(".ends dacsw", 1)[0]
    return [line.split() for line in body.splitlines() if line and not line.startswith("*")]


def test_netlist_holds_kit_devices_only(case):
    _, _, sizes, _, _ = case
    text = dacsw.netlist(sizes)
    assert text.startswith("* dacsw: ") and "written by wetcap" in text.splitlines()[0]
    found = elements(text)
    assert len({words[0] for words in found}) == len(found)
    for words in found:
        assert words[0].startswith("X") and words[5] in tables.MODELS, words
        given = dict(word.split("=") for word in words[6:])
        assert set(given) == {"w", "l", "ng"}, words
        for key, least in (("w", dacsw.MIN_W_UM), ("l", dacsw.MIN_L_UM)):
            value = float(given[key].rstrip("u"))
            assert value >= least and round(value / GRID, 6) == round(value / GRID), words
    assert not any(word.lower().startswith("m=") for words in found for word in words)
    assert dacsw.netlist(sizes) == text


def evaluate(found, inputs):
    """Level of every net from the drawn transistors taken as switches: 1, 0, vcm or None."""
    fixed = {"avdd": 1, "avss": 0, "vcm": "vcm", **inputs}
    value = dict(fixed)
    for _ in range(60):
        groups = {}

        def root(net):
            while groups.get(net, net) != net:
                net = groups[net]
            return net

        for words in found:
            drain, gate, source, model = words[1], words[2], words[3], words[5]
            if value.get(gate) == (1 if model == "sg13_lv_nmos" else 0):
                groups[root(drain)] = root(source)
        members = {}
        for net in {word for words in found for word in words[1:4]} | set(fixed):
            members.setdefault(root(net), []).append(net)
        updated = dict(fixed)
        for nets in members.values():
            levels = {fixed[net] for net in nets if net in fixed}
            assert len(levels) <= 1, f"short between {sorted(levels, key=str)} through {sorted(nets)}"
            level = next(iter(levels), None)
            for net in nets:
                updated.setdefault(net, level)
        if updated == value:
            return value
        value = updated
    raise AssertionError("the gates did not settle")


@pytest.mark.parametrize("conv, hi, lo", list(product((0, 1), repeat=3)))
def test_truth_table(case, conv, hi, lo):
    _, _, sizes, _, _ = case
    found = elements(dacsw.netlist(sizes))
    inputs = {"conv": conv, **{f"hi{k}": hi for k in range(9)}, **{f"lo{k}": lo for k in range(9)}}
    value = evaluate(found, inputs)
    expected = {"p": "vcm", "n": "vcm"}
    if conv and hi and not lo:
        expected = {"p": 1, "n": 0}
    elif conv and lo and not hi:
        expected = {"p": 0, "n": 1}
    for k, side in product(range(9), "pn"):
        assert value[f"bot_{side}{k}"] == expected[side], f"bot_{side}{k}"
    gates = {words[2] for words in found}
    assert all(value[net] in (0, 1) for net in gates), "a gate is left floating"


def test_branches_are_driven_alone(case):
    _, _, sizes, _, _ = case
    found = elements(dacsw.netlist(sizes))
    inputs = {"conv": 1, **{f"hi{k}": int(k == 3) for k in range(9)}, **{f"lo{k}": int(k == 5) for k in range(9)}}
    value = evaluate(found, inputs)
    assert (value["bot_p3"], value["bot_n3"], value["bot_p5"], value["bot_n5"]) == (1, 0, 0, 1)
    assert all(value[f"bot_{side}{k}"] == "vcm" for k in (0, 1, 2, 4, 6, 7, 8) for side in "pn")


# prediction

def test_prediction_uses_each_corner_own_table(case):
    folder, everywhere, sizes, loads, predictions = case
    branch, load = sizes[8], loads.converting[8]
    slow = ron.load("ss_cold", tables.MODELS[0], folder / "tables")
    typical = ron.load("tt", tables.MODELS[0], folder / "tables")
    by_table = {
        name: table.ohm(branch.rail_n.w_um, everywhere[name].vdd, 0.0, branch.rail_n.l_um)
              * (load + everywhere[name].junctions(branch, 0.0)) * 1e9
        for name, table in (("ss_cold", slow), ("tt", typical))
    }
    assert predictions["ss_cold"]["tau_down_ns"][8] == pytest.approx(by_table["ss_cold"], rel=1e-9)
    assert predictions["tt"]["tau_down_ns"][8] == pytest.approx(by_table["tt"], rel=1e-9)

    # the made-up junctions are the same at both corners, so the ratio is that of the table values alone
    ratio = (slow.ohm(branch.rail_n.w_um, 1.14, 0.0, branch.rail_n.l_um)
             / typical.ohm(branch.rail_n.w_um, 1.2, 0.0, branch.rail_n.l_um))
    assert predictions["ss_cold"]["tau_down_ns"][8] / predictions["tt"]["tau_down_ns"][8] == pytest.approx(ratio)


def test_tracking_term_is_the_vcm_gate_on_the_whole_plate(case):
    _, everywhere, sizes, loads, predictions = case
    tt = everywhere["tt"]
    for k, branch in enumerate(sizes):
        expected = tt.vcm_ohm(branch.vcm_n, branch.vcm_p) * (loads.tracking[k] + tt.junctions(branch, dacsw.VCM_V))
        assert predictions["tt"]["tau_track_ns"][k] == pytest.approx(expected * 1e9, rel=1e-9)
    assert predictions["tt"]["ru_cu_ns"] == max(predictions["tt"]["tau_track_ns"])


# files

def test_write_repeats_the_design_and_reads_back(case, tmp_path):
    folder, _, sizes, loads, predictions = case
    out = tmp_path / "build"
    dacsw.write(out, folder / "cdac.spice", folder / "tables", LIMITS, folder / "comparator.json")
    assert (out / "netlist" / "dacsw.spice").read_text() == dacsw.netlist(sizes)
    read_sizes, read_loads, read_predictions = dacsw.read(out / "dacsw" / "design.json")
    assert read_sizes == sizes and read_predictions == json.loads(json.dumps(predictions))
    assert read_loads.converting == pytest.approx(loads.converting, rel=1e-12)
    assert read_loads.tracking == pytest.approx(loads.tracking, rel=1e-12)
    assert read_loads.comparator == pytest.approx(COMPARATOR_F, rel=1e-12)


def test_damaged_design_fails(tmp_path):
    path = tmp_path / "design.json"
    path.write_text('{"sizes": [{"rail_n": 1}]}')
    with pytest.raises(dacsw.DacswError, match="cannot read the switch-bank design"):
        dacsw.read(path)


def test_missing_table_fails(case, tmp_path):
    folder = write_tables(tmp_path / "tables")
    (folder / "ss_cold_sg13_lv_pmos_ron.npz").unlink()
    with pytest.raises(dacsw.DacswError, match="cannot read on-resistance table .*ss_cold_sg13_lv_pmos_ron.npz"):
        dacsw.corners(folder, LIMITS)


def test_damaged_table_fails(tmp_path):
    folder = write_tables(tmp_path / "tables")
    path = folder / "tt_sg13_lv_nmos_ron.npz"
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(dacsw.DacswError, match="tt_sg13_lv_nmos_ron.npz"):
        dacsw.corners(folder, LIMITS)


def test_table_without_currents_fails(tmp_path):
    folder = write_tables(tmp_path / "tables")
    corner = next(entry for entry in tables.read_corners(LIMITS) if entry["name"] == "ff_hot")
    arrays = made_up_table(corner, tables.MODELS[0])
    del arrays["raw_ids"]
    tables.save(folder / "ff_hot_sg13_lv_nmos_ron.npz", arrays)
    with pytest.raises(dacsw.DacswError, match="lacks or garbles"):
        dacsw.corners(folder, LIMITS)


def test_missing_array_fails(tmp_path):
    with pytest.raises(dacsw.DacswError, match="split array: .*absent.spice: cannot be read"):
        dacsw.array_loads(tmp_path / "absent.spice", COMPARATOR_F)


def test_unknown_design_corner_fails(case):
    _, everywhere, _, loads, _ = case
    with pytest.raises(dacsw.DacswError, match="no corner named nocorner"):
        dacsw.size(loads, everywhere, design="nocorner")


def test_switch_faster_than_the_target_at_the_longest_length_fails(case):
    _, everywhere, _, _, _ = case
    with pytest.raises(dacsw.DacswError, match="faster than .* even at l = 0.5 um"):
        dacsw.size_branch(0.5e-15, everywhere)


def test_network_prediction_with_plates_held_at_once_is_eq11(case, monkeypatch):
    # with every vcm gate at 1 milliohm the other plates are held at once, so the network's tail is Eq. (11) on the
    # sizing's load: the rail's resistance times the converting load with its junctions and wiring
    folder, everywhere, sizes, loads, predictions = case
    corner = everywhere["tt"]
    monkeypatch.setattr(dacsw.Corner, "vcm_ohm", lambda self, n, p: 1e-3)
    found = dacsw.network_prediction(sizes, folder / "cdac.spice", corner, "typ", COMPARATOR_F, 0.0,
                                     (0.3, 1e-2))
    assert found["down_ns"] == pytest.approx(predictions["tt"]["tau_down_ns"][8], rel=2e-2)
    assert found["up_ns"] == pytest.approx(predictions["tt"]["tau_up_ns"][8], rel=2e-2)


def test_network_prediction_is_slower_where_the_vcm_gates_are(case):
    # at ss_cold the made-up vcm gates are slowest against the rails, so the network's tail is longer than Eq. (11)
    folder, everywhere, sizes, _, predictions = case
    found = dacsw.network_prediction(sizes, folder / "cdac.spice", everywhere["ss_cold"], "typ", COMPARATOR_F, 0.0,
                                     (0.3, 1e-2))
    assert found["down_ns"] > predictions["ss_cold"]["tau_down_ns"][8]


def test_network_prediction_without_the_array_fails(case, tmp_path):
    _, everywhere, sizes, _, _ = case
    with pytest.raises(dacsw.DacswError, match="branch 8 down"):
        dacsw.network_prediction(sizes, tmp_path / "cdac.spice", everywhere["tt"], "typ", COMPARATOR_F, 0.0,
                                 (0.3, 1e-2))
