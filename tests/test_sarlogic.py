import json
from pathlib import Path

import pytest

from wetcap import kit, ron, sarlogic, tables, walk

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build"


def built(name):
    path = BUILT / name
    if not path.is_file():
        pytest.fail(f"build first (make): no {path}")
    return path


@pytest.fixture(scope="module")
def members():
    return sarlogic.read_verilog(built("netlist/sarlogic.v"))


@pytest.fixture(scope="module")
def capacitance():
    return sarlogic.pin_capacitance()


def key(members):
    return {(member.name, member.cell, frozenset(member.pins)) for member in members}


# kit cells

def test_every_cell_is_in_the_kits_verilog_and_spice_libraries(members):
    cells = {member.cell for member in members}
    assert cells <= sarlogic.verilog_cells()
    order = sarlogic.spice_pins()
    assert cells <= set(order)
    for member in members:
        assert set(member.nets) == set(order[member.cell]) - {"VDD", "VSS"}, member.name


def test_verilog_and_spice_list_the_same_instances(members):
    spiced = sarlogic.read_spice(built("netlist/sarlogic.spice"))
    assert len(spiced) == len(members) == len(key(members))
    assert key(spiced) == key(members)


def test_spice_names_the_kit_cells_and_copies_none():
    text = built("netlist/sarlogic.spice").read_text().lower()
    assert text.count(".subckt") == 1
    assert "sg13_lv_nmos" not in text and "sg13_lv_pmos" not in text


def test_every_net_has_one_driver(members, capacitance):
    drivers, loads = {}, set()
    for member in members:
        for pin, net in member.pins:
            if pin in capacitance[member.cell]:
                loads.add(net)
            else:
                drivers.setdefault(net, []).append(member.name)
    doubled = {net: names for net, names in drivers.items() if len(names) > 1}
    assert not doubled
    assert loads - set(drivers) == set(sarlogic.INPUTS)
    assert set(sarlogic.OUTPUTS) <= set(drivers)


# structure

def test_sequence_of_eleven_stages_and_the_code_flip_flops(members):
    control, code = walk.flops(members)
    assert [member.name for member in control] == ["Xcapture", "Xenable", *(f"Xstage{k}" for k in range(11))]
    assert sorted(member.name for member in code) == sorted(
        [f"Xcode{bit}" for bit in range(10)] + [f"Xhigh{k}" for k in range(9)])
    assert all(member.nets["RESET_B"] == "clear_n" for member in code)


def test_each_stage_is_one_or_gate_and_one_flip_flop_deep(members):
    named = {member.name: member for member in members}
    for k in range(10):
        bit = 9 - k
        gate = named[f"Xtake{k}"]
        assert gate.cell.startswith("sg13g2_or2_")
        assert gate.nets["A"] == "clock_n"
        stage = named[f"Xstage{k}"]
        active_low = stage.nets["Q"] if k == 0 else stage.nets["Q_N"]
        assert gate.nets["B"] == active_low
        assert named[f"Xcode{bit}"].nets["CLK"] == gate.nets["X"]
        if bit:
            assert named[f"Xhigh{bit - 1}"].nets["CLK"] == gate.nets["X"]
            assert named[f"Xlo{bit - 1}"].nets["A"] == named[f"Xcode{bit}"].nets["Q"]
            assert named[f"Xhi{bit - 1}"].nets["A"] == named[f"Xhigh{bit - 1}"].nets["Q"]

    # the stages and the enable move on the falling clk edge, the inverted clock
    clock = named["Xclock"]
    assert named["Xreceive"].nets["A"] == "clk" and clock.nets["A"] == named["Xreceive"].nets["Y"]
    for name in ["Xenable", *(f"Xstage{k}" for k in range(11))]:
        assert named[name].nets["CLK"] == clock.nets["X"], name


def test_only_the_rising_edge_of_sample_reaches_the_register(members):
    taking = [(member.name, pin) for member in members for pin, net in member.pins if net == "sample"]
    assert taking == [("Xcapture", "CLK")]


# drive choice

def test_drive_is_the_smallest_cell_within_the_fan_out(capacitance):
    for family, stages in ((sarlogic.BUFFERS, 2), (sarlogic.INVERTERS, 1)):
        for smaller, larger in zip(family, family[1:]):
            limit = sarlogic.FAN_OUT**stages * capacitance[smaller]["A"]
            assert sarlogic.choose(family, limit * 0.999, capacitance) == smaller
            assert sarlogic.choose(family, limit * 1.001, capacitance) == larger


def test_load_past_the_largest_cell_is_refused(capacitance):
    largest = sarlogic.BUFFERS[-1]
    limit = sarlogic.FAN_OUT**2 * capacitance[largest]["A"]
    assert sarlogic.choose(sarlogic.BUFFERS, limit, capacitance) == largest
    with pytest.raises(sarlogic.SarlogicError, match="past the drive"):
        sarlogic.choose(sarlogic.BUFFERS, limit * 1.001, capacitance)


def test_design_record_holds_each_driver_within_its_fan_out(capacitance):
    record = json.loads(built("sarlogic/design.json").read_text())
    for role, (family, net) in sarlogic.DRIVEN.items():
        entry = record["drivers"][role]
        assert entry["net"] == net
        assert entry["cell"] == sarlogic.choose(family, entry["load_ff"] * 1e-15, capacitance)
    assert record["instances"] == sum(record["cells"].values())


# loads of the neighbours

def switch_tables():
    try:
        return {model: ron.load(sarlogic.LOAD_CORNER, model, BUILT / "tables") for model in tables.MODELS}
    except tables.TablesError as error:
        pytest.fail(f"build the tables first (make): {error}")


def test_gate_load_sums_each_gate_on_the_port(tmp_path):
    corner = switch_tables()
    netlist = tmp_path / "block.spice"
    netlist.write_text("\n".join([
        ".subckt block hi0 out avdd avss",
        "XA out hi0 avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1",
        "XB out hi0 avss avss sg13_lv_nmos w=0.6u l=0.13u ng=2",
        "XC out other avss avss sg13_lv_nmos w=5u l=0.13u ng=1",
        ".ends block", ""]))
    found = sarlogic.gate_loads(netlist, ("hi0",), corner)
    expected = (corner[tables.MODELS[1]].gate_f(0.6, sarlogic.LOAD_VDD, 0.0, 0.13)
                + 2 * corner[tables.MODELS[0]].gate_f(0.3, sarlogic.LOAD_VDD, 0.0, 0.13))
    assert found["hi0"] == pytest.approx(float(expected), rel=1e-9)
    assert 0.5e-15 < found["hi0"] < 5e-15


def test_gate_load_of_a_missing_port_or_netlist_fails(tmp_path):
    corner = switch_tables()
    netlist = tmp_path / "block.spice"
    netlist.write_text("XA out hi0 avdd avdd sg13_lv_pmos w=0.6u l=0.13u\n")
    with pytest.raises(sarlogic.SarlogicError, match="no gate on lo0"):
        sarlogic.gate_loads(netlist, ("hi0", "lo0"), corner)
    with pytest.raises(sarlogic.SarlogicError, match="cannot read"):
        sarlogic.gate_loads(tmp_path / "missing.spice", ("hi0",), corner)
    netlist.write_text("XA out hi0 avdd avdd sg13_lv_pmos l=0.13u\n")
    with pytest.raises(sarlogic.SarlogicError, match="cannot take the gate of XA"):
        sarlogic.gate_loads(netlist, ("hi0",), corner)


def test_design_record_takes_the_switch_bank_gates():
    record = json.loads(built("sarlogic/design.json").read_text())
    found = sarlogic.gate_loads(built("netlist/dacsw.spice"), ("hi0", "conv"), switch_tables())

    # hi and lo each drive an inverter and a NAND input of 0.3 um and 0.6 um, and conv two NAND inputs a branch
    assert record["outside_ff"]["hi0"] == pytest.approx(found["hi0"] * 1e15)
    assert found["conv"] == pytest.approx(9 * found["hi0"], rel=1e-6)


# readers

def test_garbled_verilog_is_refused(tmp_path, members):
    good = built("netlist/sarlogic.v").read_text()
    cases = {
        "no module": good.replace("module sarlogic", "module other"),
        "are not those": good.replace("qb, en", "en", 1),
        "cannot read": good.replace(".CLK(sample)", "CLK(sample)", 1),
        "cannot be read": None,
        "Xtake3 named twice": good.replace("Xtake4 (", "Xtake3 ("),
        "has no instances": "module sarlogic (" + ", ".join(sarlogic.PORTS) + ");\nendmodule\n",
    }
    for message, text in cases.items():
        path = tmp_path / "register.v"
        if text is None:
            path = tmp_path / "missing.v"
        else:
            path.write_text(text)
        with pytest.raises(sarlogic.SarlogicError, match=message):
            sarlogic.read_verilog(path)


def test_garbled_spice_is_refused(tmp_path):
    good = built("netlist/sarlogic.spice").read_text()
    cases = {
        "no subcircuit sarlogic": good.replace(".subckt sarlogic", ".subckt other"),
        "are not those": good.replace(" dvdd dvss\n", " dvdd\n", 1),
        "no instance of a kit cell": good.replace("sg13g2_or2_1", "sg13g2_or7_1", 1),
        "off the supplies": good.replace("clk dvdd dvss sg13g2_inv", "clk dvss dvdd sg13g2_inv", 1),
        "Xtake3 named twice": good.replace("Xtake4 ", "Xtake3 "),
        "has no instances": f".subckt sarlogic {' '.join(sarlogic.PORTS + sarlogic.SUPPLIES)}\n.ends\n",
    }
    for message, text in cases.items():
        assert text != good or message == "has no instances"
        path = tmp_path / "register.spice"
        path.write_text(text)
        with pytest.raises(sarlogic.SarlogicError, match=message):
            sarlogic.read_spice(path)


def test_missing_kit_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError):
        sarlogic.spice_pins()
    with pytest.raises(kit.KitError):
        sarlogic.pin_capacitance()
