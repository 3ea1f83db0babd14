import dataclasses
import math
import re
import shutil
from pathlib import Path

import pytest

from wetcap import cmp, comparator, kit, spice, tables

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23

# textbook channel noise factor of a long device in saturation
GAMMA = 2 / 3

HAND_TOLERANCE = 0.25
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


@pytest.fixture(scope="module")
def design(tmp_path_factory):
    out = tmp_path_factory.mktemp("comparator")
    built = sorted((ROOT / "build" / "tables").glob("*.npz"))
    if not built:
        pytest.fail("build the tables first (make)")
    (out / "tables").mkdir()
    for path in built:
        shutil.copyfile(path, out / "tables" / path.name)
    sizes, predictions = comparator.write(out)
    return out, sizes, predictions


def header(folder, name="tt"):
    corner = comparator.corner_table()[name]
    models = kit.model_dir()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(f"* {name}\n.lib {models}/cornerMOSlv.lib mos_{corner['process']}\n"
                    f".lib {models}/cornerRES.lib res_{corner['res']}\n.lib {models}/cornerCAP.lib cap_{corner['cap']}\n"
                    f".temp {corner['temp']:g}\n")
    return path, corner


@pytest.fixture(scope="module")
def bench(design, tmp_path_factory):
    out, _, _ = design
    folder = tmp_path_factory.mktemp("bench")
    path, corner = header(folder)
    return cmp.simulate(path, out / "netlist" / "comparator.spice", folder / "run", corner["vdd"], corner["temp"]), corner


def operating_point(out, folder, clk, probes):
    """Values of the comparator's devices at the DC operating point of one phase, inputs at the common mode."""
    path, corner = header(folder)
    lines = cmp.testbench("operating point", path, (out / "netlist" / "comparator.spice").resolve(), corner["vdd"], [
        f"vip vip 0 dc {comparator.INPUT_CM_V:g}",
        f"vin vin 0 dc {comparator.INPUT_CM_V:g}",
        f"vclk clk 0 dc {corner['vdd'] if clk else 0:g}",
    ])
    names = {re.sub(r"\W", "_", probe).strip("_").lower(): probe for probe in probes}
    lines += [".control", "set noaskquit", "set numdgt=10", "op"]
    lines += [f"let {name} = {probe}\nprint {name}" for name, probe in names.items()]
    lines += ["quit", ".endc", ".end", ""]
    values = spice.figures(spice.run("\n".join(lines), folder, "op"), list(names), "op")
    return {probe: values[name] for name, probe in names.items()}, corner


def device(name, model, quantity):
    return f"@n.xdut.{name}.n{model}[{quantity}]"


# one latch output: the drains of its inverter and reset switch, the gates of the other inverter and of the buffer;
# the gate-drain overlaps between the two outputs count twice, because both of their ends move
NODE_DRAINS = [device(name, model, quantity) for name, model in (("xl3", "sg13_lv_nmos"), ("xl5", "sg13_lv_pmos"),
                                                                  ("xl7", "sg13_lv_pmos"))
               for quantity in ("cjd", "cgdol", "cdd")]
NODE_GATES = [device(name, model, quantity) for name, model in (("xl4", "sg13_lv_nmos"), ("xl6", "sg13_lv_pmos"),
                                                                 ("xb1", "sg13_lv_pmos"), ("xb2", "sg13_lv_nmos"))
              for quantity in ("cgg", "cgsol", "cgdol")]


# second method for the preamplifier and the latch (findings R9 and C2)

def test_noise_agrees_with_a_hand_calculation(design, bench, tmp_path):
    out, sizes, predictions = design
    simulated, corner = bench
    # pren: the drains of the two halves of XM1 and the gates of the two halves of XL2
    nmos = "sg13_lv_nmos"
    halves = ("xm1a", "xm1b")
    probes = [device(name, nmos, quantity) for quantity in ("gm", "gds", "ids") for name in halves] + ["v(xdut.pren)"]
    drain = [device(name, nmos, quantity) for name in halves for quantity in ("cjd", "cgdol", "cdd")]
    gate = [device(name, nmos, quantity) for name in ("xl2a", "xl2b") for quantity in ("cgg", "cgsol", "cgdol")]
    values, _ = operating_point(out, tmp_path / "preamp", False, probes + drain + gate)
    gm, gds, current = (values[probes[2 * index]] + values[probes[2 * index + 1]] for index in range(3))
    resistance = (corner["vdd"] - values["v(xdut.pren)"]) / current
    output = 1 / (1 / resistance + gds)

    # load: the capacitor, the input device's drain and the latch input's gate at their operating points
    load = (kit.mim_cap_ff(sizes.load_cap_um, sizes.load_cap_um) * 1e-15
            + sum(values[probe] for probe in drain + gate))

    # a single pole's noise bandwidth 1 / (4 tau) is that of an integration over 2 tau
    integration = 2 * output * load
    kt = BOLTZMANN * (corner["temp"] + 273.15)
    density = 2 * 4 * kt * (GAMMA / gm + 1 / (gm**2 * resistance))
    hand_preamp = math.sqrt(density / (2 * integration))

    # latch: kT/C on both regeneration nodes at the balanced point, behind the preamplifier's gain
    node_values, _ = operating_point(out, tmp_path / "latch", True, NODE_DRAINS + NODE_GATES)
    overlaps = [probe for probe in NODE_DRAINS + NODE_GATES if probe.endswith("[cgdol]") and ".xl" in probe]
    node = sum(node_values.values()) + sum(node_values[probe] for probe in overlaps)
    assert node * 1e15 == pytest.approx(simulated["latch_node_ff"], rel=HAND_TOLERANCE)
    hand_latch = math.sqrt(2 * kt / node) / (gm * output)

    prediction = predictions["tt"]
    for name, hand, figure in (("preamplifier", hand_preamp, "preamp_noise_mv"),
                               ("latch", hand_latch, "latch_noise_mv")):
        assert simulated[figure] / 1e3 == pytest.approx(hand, rel=HAND_TOLERANCE), \
            f"{name} noise from the bench, {simulated[figure]:.4f} mV, differs from the hand calculation, {hand * 1e3:.4f} mV"
        assert prediction[figure] / 1e3 == pytest.approx(hand, rel=HAND_TOLERANCE), \
            f"{name} noise predicted from the tables, {prediction[figure]:.4f} mV, differs from the hand calculation, " \
            f"{hand * 1e3:.4f} mV"


def test_bench_meets_the_prediction_at_tt(design, bench):
    _, _, predictions = design
    simulated, _ = bench
    figures = cmp.compare(simulated, predictions["tt"])
    assert figures["noise_pred_err_pct"] < 15
    assert figures["noise_mv"] < comparator.NOISE_TARGET_MV * 1.1
    assert figures["gain_latching"] == pytest.approx(figures["gain_lf"], rel=0.02)


# regeneration and the fixed direction

def test_unresolved_comparison_ends_low(bench):
    simulated, _ = bench
    assert simulated["unresolved_wrong"] == 0
    assert simulated["decision_ps"] < simulated["cut_window_ps"] < simulated["decision_whisper_ps"]


def test_regeneration_time_constant_follows_the_prediction(design, bench):
    _, _, predictions = design
    simulated, _ = bench
    assert simulated["tau_regen_ps"] == pytest.approx(predictions["tt"]["tau_regen_ps"], rel=0.2)
    assert simulated["tau_regen_ac_ps"] == pytest.approx(simulated["tau_regen_ps"], rel=0.2)


# sizes and netlist

def test_sizes_meet_the_targets_at_every_corner(design):
    _, _, predictions = design
    for corner, values in predictions.items():
        assert values["noise_mv"] <= comparator.NOISE_TARGET_MV * 1.001, corner
    assert predictions[comparator.SLOW_CORNER]["tau_preamp_ns"] <= comparator.PREAMP_TAU_NS * 1.001
    assert predictions[comparator.SLOW_CORNER]["tau_regen_ps"] <= comparator.LATCH_TAU_PS * 1.001


def test_sizing_takes_the_worst_corner_in_either_order(design):
    out, sizes, predictions = design
    law = comparator.rppd_law()
    corners = {name: comparator.Corner(corner, out / "tables", law) for name, corner in comparator.corner_table().items()}
    forward = comparator.size(dict(corners))
    backward = comparator.size(dict(reversed(list(corners.items()))))
    assert forward == backward == sizes

    # the load capacitor is set where the preamplifier's noise is worst, ss_hot at each corner's own bias current,
    # so leaving that corner out must shrink it and leaving out ff_cold, the quietest, must not
    worst = max(predictions, key=lambda name: predictions[name]["preamp_noise_mv"])
    assert worst == "ss_hot"
    milder = comparator.size({name: corner for name, corner in corners.items() if name != worst})
    assert milder.load_cap_um < sizes.load_cap_um
    quietest = comparator.size({name: corner for name, corner in corners.items() if name != "ff_cold"})
    assert quietest.load_cap_um == sizes.load_cap_um


def test_netlist_holds_only_kit_devices(design):
    out, _, _ = design
    text = (out / "netlist" / "comparator.spice").read_text()
    body = text.split(".subckt comparator", 1)[1].split(".ends", 1)[0].splitlines()[1:]
    instances = [line.split() for line in body if line and not line.startswith("*")]
    assert instances
    for fields in instances:
        assert fields[0][0] == "X", f"{fields[0]} is not a subcircuit of the kit"
        assert len([field for field in fields[1:] if field in KIT_DEVICES]) == 1, " ".join(fields)
        assert not any(field.startswith("m=") for field in fields)


def test_resistor_law_agrees_with_ngspice(tmp_path):
    law = comparator.rppd_law()
    corners = comparator.corner_table()
    lines = ["* rppd against the project's law", f".lib {kit.model_dir()}/cornerRES.lib res_wcs", ".temp 125",
             "v1 a 0 dc 1", "xr a 0 0 rppd w=0.5u l=23u", ".control", "set numdgt=10", "op",
             "let resistance = 1 / abs(i(v1))", "print resistance", ".endc", ".end", ""]
    simulated = spice.figures(spice.run("\n".join(lines), tmp_path, "rppd"), ["resistance"], "rppd")["resistance"]
    corner = corners["ss_hot"]
    assert comparator.rppd_ohm(0.5, 23.0, corner["res"], corner["temp"], law) == pytest.approx(simulated, rel=0.01)


def test_sizes_are_the_same_on_a_rebuild(design, tmp_path):
    out, sizes, predictions = design
    again, repeated = comparator.design(out / "tables")
    assert again == sizes
    assert repeated == predictions


def test_missing_tables_fail(tmp_path):
    with pytest.raises(comparator.ComparatorError, match="wetcap tables"):
        comparator.design(tmp_path / "none")


def test_garbled_design_file_fails(tmp_path):
    path = tmp_path / "design.json"
    path.write_text('{"sizes": {"tail_fingers": 9}}')
    with pytest.raises(comparator.ComparatorError, match="cannot read"):
        comparator.read(path)
    with pytest.raises(comparator.ComparatorError, match="cannot read"):
        comparator.read(tmp_path / "missing.json")


def test_latch_width_grows_with_its_regeneration_target(design):
    out, sizes, _ = design
    corner = comparator.Corner(comparator.corner_table()[comparator.SLOW_CORNER], out / "tables")
    node = comparator.latch(dataclasses.replace(sizes, latch_cap_um=0.0), corner, 1.0)["node"]
    assert comparator.latch_width_um(sizes, corner, node) == pytest.approx(sizes.latch_n_w_um, abs=0.01)


def test_extracted_wiring_enters_the_prediction(design, tmp_path):
    out, sizes, predictions = design
    path = tmp_path / "wired.spice"
    path.write_text(".subckt comparator prep pren outp outn avss\n"
                    "Cw1 prep avss 10f\nCw2 pren avss 10f\nCw3 outp avss 20f\nCw4 outn avss 20f\n.ends comparator\n")
    wired = comparator.extracted_prediction(sizes, path, "tt", out / "tables")
    bare = comparator.extracted_prediction(sizes, out / "netlist" / "comparator.spice", "tt", out / "tables")
    assert bare["noise_mv"] == pytest.approx(predictions["tt"]["noise_mv"], rel=1e-9)
    assert (wired["load_wiring_ff"], wired["node_wiring_ff"]) == pytest.approx((10.0, 20.0))
    assert wired["load_ff"] == pytest.approx(bare["load_ff"] + 10.0, rel=1e-6)
    assert wired["latch_node_ff"] == pytest.approx(bare["latch_node_ff"] + 20.0, rel=1e-6)
    assert wired["preamp_noise_mv"] < bare["preamp_noise_mv"] and wired["tau_regen_ps"] > bare["tau_regen_ps"]


# the sizing takes back the wiring of the preamplifier's outputs

WIRED = (".subckt comparator prep pren outp outn avss\n"
         "Cw1 prep avss 12f\nCw2 pren avss 12f\nCw3 outp avss 20f\nCw4 outn avss 20f\n.ends comparator\n")


def test_sizing_with_wiring_holds_the_preamplifier_time_constant(design):
    out, sizes, _ = design
    law = comparator.rppd_law()
    corners = {name: comparator.Corner(corner, out / "tables", law) for name, corner in comparator.corner_table().items()}
    slow = corners[comparator.SLOW_CORNER]
    target = comparator.PREAMP_TAU_NS * 1e-9
    assert comparator.preamp(sizes, slow, 12e-15)["tau"] > target
    taken = comparator.size(corners, load_wiring=12e-15)
    assert comparator.preamp(taken, slow, 12e-15)["tau"] <= target * 1.001
    assert taken.load_cap_um < sizes.load_cap_um


def test_design_reads_the_wiring_of_a_layout(design, tmp_path):
    out, _, _ = design
    path = tmp_path / "wired.spice"
    path.write_text(WIRED)
    assert comparator.layout_wiring(path) == pytest.approx((12e-15, 20e-15))
    sizes, predictions = comparator.write(tmp_path, folder=out / "tables", layout=path)
    record = comparator.read(tmp_path / "comparator" / "design.json")
    assert record == (sizes, predictions)
    assert predictions["tt"]["load_ff"] == pytest.approx(comparator.preamp(sizes, comparator.Corner(
        comparator.corner_table()["tt"], out / "tables"), 12e-15)["load"] * 1e15, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    (".subckt comparator prep pren outp outn avss\nXM1 pren vip tail avss sg13_lv_nmos w=1u l=0.36u\n"
     ".ends comparator\n", "no wiring"),
    (".subckt comparator prep pren outp outn avss\nCw1 prep avss 12q\n.ends comparator\n", "not understood"),
])
def test_layout_wiring_of_a_missing_schematic_or_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "extracted.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(comparator.ComparatorError, match=message):
        comparator.layout_wiring(path)


def test_input_devices_split_into_an_even_number():
    assert [comparator.input_fingers(width) for width in (4.0, 10.0, 10.01, 21.0)] == [2, 2, 4, 6]


def test_prediction_at_an_unknown_corner_fails(design):
    out, sizes, _ = design
    with pytest.raises(comparator.ComparatorError, match="no corner named hot"):
        comparator.extracted_prediction(sizes, out / "netlist" / "comparator.spice", "hot", out / "tables")
