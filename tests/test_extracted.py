import subprocess
from pathlib import Path

import pytest

from wetcap import cli, extracted

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "extracted_small.spice"


def test_sum_to_ground():
    # 25 fF to avss and 3 fF to the substrate; the 0.8 fF to a bottom plate and 1 fF to top_p are not ground
    assert extracted.to_ground(SMALL, "lowtop_p") == pytest.approx(28e-15)
    assert extracted.to_ground(SMALL, "top_p") == pytest.approx(88e-15)


def test_unknown_net_fails():
    with pytest.raises(extracted.NetlistError, match="net top_n has no wiring"):
        extracted.to_ground(SMALL, "top_n")


@pytest.mark.parametrize("name, message", [
    ("extracted_garbled.spice", "line not understood"),
    ("extracted_bad_value.spice", "not understood"),
    ("absent.spice", "cannot be read"),
])
def test_bad_netlist_fails(name, message):
    with pytest.raises(extracted.NetlistError, match=message):
        extracted.wiring(CASES / name)


def test_command(capsys):
    assert cli.main(["parasitic", str(SMALL), "lowtop_p"]) == 0
    assert capsys.readouterr().out.strip() == "lowtop_p = 28.00 fF"
    assert cli.main(["parasitic", str(CASES / "extracted_garbled.spice"), "lowtop_p"]) == 2


def test_agrees_with_ngspice_ac(tmp_path):
    # second method: ngspice drives every port with the same 1 V at 1 MHz, so only the ground capacitance draws current from lowtop_p
    netlist = "\n".join(line for line in SMALL.read_text().splitlines() if not line.startswith("X"))
    deck = tmp_path / "ac.sp"
    deck.write_text(f"""* lowtop_p to ground
{netlist}
xdut top lowtop bottom 0 small
vtop top 0 dc 0 ac 1
vlow lowtop 0 dc 0 ac 1
vbottom bottom 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let farads = -imag(i(vlow)) / (2 * pi * 1e6)
echo farads = $&farads
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert run.returncode == 0, run.stderr
    value = next(float(line.split("=")[1]) for line in run.stdout.splitlines() if line.startswith("farads ="))
    assert value == pytest.approx(extracted.to_ground(SMALL, "lowtop_p"), rel=1e-3)


# wiring of a matched pair

def test_pair_wiring_counts_the_bridge_twice():
    first, second = extracted.pair_wiring(CASES / "extracted_pair.spice", "prep", "pren")
    assert first == pytest.approx(5e-15 + 1e-15 + 2 * 2e-15)
    assert second == pytest.approx(4e-15 + 2 * 2e-15)
    assert extracted.pair_wiring(CASES / "extracted_pair.spice", "pren", "prep") == pytest.approx((second, first))


def test_pair_wiring_of_a_schematic_is_zero(tmp_path):
    path = tmp_path / "schematic.spice"
    path.write_text(".subckt pair prep pren avss\nX0 prep pren avss avss sg13_lv_nmos w=1u l=0.13u\n.ends pair\n")
    assert extracted.pair_wiring(path, "prep", "pren") == (0.0, 0.0)


def test_pair_wiring_of_an_unwired_net_fails():
    with pytest.raises(extracted.NetlistError, match="outn has no wiring"):
        extracted.pair_wiring(CASES / "extracted_pair.spice", "prep", "outn")


def test_pair_wiring_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(extracted.NetlistError, match="cannot be read"):
        extracted.pair_wiring(tmp_path / "absent.spice", "prep", "pren")
