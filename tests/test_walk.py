import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from wetcap import sarlogic, walk
from wetcap.sarlogic import instance
from planting import patched_copy

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "sarlogic.v"
FAULTS = {"sarlogic_take_inverted": "startup_wrong_code", "sarlogic_eoc_from_stage": "startup_hang"}
STATES = 2 ** (13 + 1)

WRITE = """
import json
import sys

import wetcap
from wetcap import sarlogic

drives, path = json.loads(sys.argv[1]), sys.argv[2]
with open(path, "w") as handle:
    handle.write(sarlogic.verilog(sarlogic.instances(drives)))
print(wetcap.__file__)
"""


def drives():
    record = ROOT / "build" / "sarlogic" / "design.json"
    if not record.is_file():
        pytest.fail(f"build first (make): no {record}")
    return {role: entry["cell"] for role, entry in json.loads(record.read_text())["drivers"].items()}


@pytest.fixture(scope="module")
def product():
    if not NETLIST.is_file():
        pytest.fail(f"build first (make): no {NETLIST}")
    return walk.walk(NETLIST)


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """The register written by a copy of the package, clean and with each fault patched in."""
    written = {}
    for fault in (None, *FAULTS):
        root = tmp_path_factory.mktemp(fault or "clean")
        patched_copy(root, fault)
        netlist = root / "sarlogic.v"
        run = subprocess.run([sys.executable, "-c", WRITE, json.dumps(drives()), str(netlist)], cwd=root,
                             env=dict(os.environ, PYTHONPATH=str(root)), capture_output=True, text=True, timeout=120)
        assert run.returncode == 0, run.stderr
        assert Path(run.stdout.strip()).is_relative_to(root)
        written[fault] = netlist
    return written


# the product

def test_every_start_state_reaches_eoc_and_converts(product):
    assert product["states_walked"] == STATES
    assert product["control_flops"] == 13
    assert product["code_flops"] == 19
    for name in ("startup_fail", "startup_late", "startup_hang", "startup_wrong_code"):
        assert product[name] == 0, name

    # a whole conversion from the first stage, the slowest start
    bound = walk.WINDOW_PERIODS * walk.PERIOD_NS
    assert product["startup_ns"] == pytest.approx(walk.FIRST_EDGE_NS + 10.5 * walk.PERIOD_NS)
    assert product["startup_ns"] < bound


def test_d_holds_and_sample_edges_are_taken_only_when_stopped(product):
    for name in ("d_hold_changes", "duty_code_differences", "early_edges_taken", "hold_fail", "tracking_errors"):
        assert product[name] == 0, name


def test_clean_copy_writes_the_built_netlist(planted):
    assert planted[None].read_text() == NETLIST.read_text()


@pytest.mark.parametrize("fault", FAULTS)
def test_planted_fault_is_found_by_the_walk(planted, fault):
    found = walk.walk(planted[fault])
    assert found["states_walked"] == STATES
    assert found[FAULTS[fault]] > 0
    assert found["startup_fail"] > 0


def test_spice_netlist_walks_as_the_verilog(product):
    spiced = walk.register(ROOT / "build" / "netlist" / "sarlogic.spice")
    assert {(member.name, member.cell, frozenset(member.pins)) for member in spiced} == {
        (member.name, member.cell, frozenset(member.pins)) for member in walk.register(NETLIST)}


# a small register, whose sample edge sets start, which runs clk through a chain of wait flip-flops until the last
# one clears it. eoc follows start, and the code stays at zero.

WAITS = 6
MINI_CONTROL = 1 + WAITS


def mini(sources=None, extra=()):
    members = [
        instance("Xlow", "sg13g2_tielo", L_LO="low"),
        instance("Xhigh", "sg13g2_tiehi", L_HI="high"),
        instance("Xstart", "sg13g2_dfrbp_1", Q="busy", Q_N="idle", CLK="sample", D="high", RESET_B="done_n"),
    ]
    for k in range(WAITS):
        members.append(instance(f"Xwait{k}", "sg13g2_dfrbpq_1", Q=f"wait{k}", CLK="clk",
                                D="busy" if k == 0 else f"wait{k - 1}", RESET_B="busy"))
    members.append(instance("Xdone", "sg13g2_inv_1", A=f"wait{WAITS - 1}", Y="done_n"))
    members += list(extra)
    nets = {port: "low" for port in sarlogic.OUTPUTS} | {"en": "busy", "eoc": "idle", "trk": "eoc"} | (sources or {})
    members += [instance(f"Xout_{port}", "sg13g2_buf_1", A=net, X=port) for port, net in nets.items()]
    return members


def walk_mini(tmp_path, name, members):
    path = tmp_path / f"{name}.v"
    path.write_text(sarlogic.verilog(members))
    return walk.walk(path, jobs=1)


def test_small_register_counts_only_its_wrong_codes(tmp_path):
    found = walk_mini(tmp_path, "clean", mini())
    runs = 2 ** (MINI_CONTROL + 1)
    assert found["states_walked"] == runs
    assert found["startup_wrong_code"] == runs
    assert found["startup_fail"] == runs
    for name in ("startup_late", "startup_hang", "d_hold_changes", "duty_code_differences", "early_edges_taken",
                 "tracking_errors"):
        assert found[name] == 0, name


def test_start_is_late_just_past_the_window(tmp_path, monkeypatch):
    # the slowest start of the small register runs its whole chain, eoc at the sixth rising clk edge
    slowest = walk.FIRST_EDGE_NS + (WAITS - 1) * walk.PERIOD_NS
    for window, late in ((slowest + 0.05, False), (slowest - 0.05, True)):
        monkeypatch.setattr(walk, "WINDOW_PERIODS", window / walk.PERIOD_NS)
        found = walk_mini(tmp_path, "window", mini())
        assert (found["startup_late"] > 0) == late
        assert found["startup_hang"] == 0
        if not late:
            assert found["startup_ns"] == pytest.approx(slowest)


def test_state_with_the_clock_stopped_and_no_eoc_hangs(tmp_path):
    # eoc also waits for a flag that only a sample edge sets, so a stopped state with the flag clear sees no edge
    flag = [instance("Xflag", "sg13g2_dfrbp_1", Q="flag", Q_N="flag_n", CLK="sample", D="high", RESET_B="high"),
            instance("Xgate", "sg13g2_and2_1", A="idle", B="flag", X="flagged")]
    found = walk_mini(tmp_path, "hang", mini({"eoc": "flagged"}, flag))
    runs = 2 ** (MINI_CONTROL + 2)
    assert found["states_walked"] == runs
    assert found["startup_late"] == runs // 2

    # stopped, or started with the last wait already set, which clears start before the first edge
    assert found["startup_hang"] == runs // 4 + runs // 8
    assert found["startup_fail"] == found["startup_late"] + found["startup_wrong_code"]


def test_clock_that_never_stops_is_late_but_not_hung(tmp_path):
    found = walk_mini(tmp_path, "running", mini({"en": "high"}))
    runs = 2 ** (MINI_CONTROL + 1)
    assert found["startup_late"] == runs
    assert found["startup_hang"] == 0


def test_d_that_follows_sample_after_eoc_is_counted(tmp_path):
    found = walk_mini(tmp_path, "follows", mini({"d0": "sample"}))
    assert found["d_hold_changes"] > 0
    assert found["hold_fail"] >= found["d_hold_changes"]


def test_code_from_the_level_of_sample_differs_with_the_duty_cycle(tmp_path):
    # the level is taken one clk edge before eoc, after a 20 % pulse has ended and while an 80 % one lasts
    level = [instance("Xtap", "sg13g2_buf_1", A=f"wait{WAITS - 2}", X="tap"),
             instance("Xsense", "sg13g2_buf_1", A="sample", X="sensed"),
             instance("Xlevel", "sg13g2_dfrbpq_1", Q="level", CLK="tap", D="sensed", RESET_B="high")]
    found = walk_mini(tmp_path, "level", mini({"d0": "level"}, level))
    runs = 2 ** (MINI_CONTROL + 2)
    assert found["duty_code_differences"] == runs
    assert found["d_hold_changes"] == 0
    assert found["early_edges_taken"] == 0
    assert found["hold_fail"] == runs


def test_sample_edge_before_eoc_that_is_taken_is_counted(tmp_path):
    # a mark set by any sample edge that comes while start is up, so each early edge changes the code
    mark = [instance("Xmark", "sg13g2_dfrbpq_1", Q="mark", CLK="sample", D="busy", RESET_B="high")]
    found = walk_mini(tmp_path, "mark", mini({"d0": "mark"}, mark))
    runs = 2 ** (MINI_CONTROL + 2)
    assert found["early_edges_taken"] == 2 * runs
    assert found["d_hold_changes"] == 0
    assert found["duty_code_differences"] == 0


def test_tracking_while_converting_is_counted(tmp_path):
    found = walk_mini(tmp_path, "tracking", mini({"trk": "busy"}))
    assert found["tracking_errors"] > 0


# failures to run

def test_missing_or_garbled_netlist_fails_the_walk(tmp_path, capsys):
    assert walk.main(["--netlist", str(tmp_path / "missing.v")], environ={}) == 1
    truncated = tmp_path / "truncated.v"
    truncated.write_text(NETLIST.read_text()[: len(NETLIST.read_text()) // 2])
    assert walk.main(["--netlist", str(truncated)], environ={}) == 1
    garbled = tmp_path / "garbled.v"
    garbled.write_text(NETLIST.read_text().replace("sg13g2_or2_1 Xtake2", "sg13g2_or9_1 Xtake2"))
    assert walk.main(["--netlist", str(garbled)], environ={}) == 1
    assert "iverilog failed" in capsys.readouterr().err


def test_walk_without_its_tools_or_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert walk.main(["--netlist", str(NETLIST)], environ={}) == 1
    monkeypatch.undo()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert walk.main(["--netlist", str(NETLIST)], environ={}) == 1


def test_register_the_walk_cannot_set_is_refused():
    members = mini(extra=[instance("Xlatch", "sg13g2_dlhq_1", Q="latched", D="busy", GATE="clk")])
    with pytest.raises(walk.WalkError, match="cannot set the state of sg13g2_dlhq_1"):
        walk.flops(members)
    members = mini(extra=[instance(f"Xmore{k}", "sg13g2_dfrbpq_1", Q=f"more{k}", CLK="clk", D="busy", RESET_B="high")
                          for k in range(walk.MAX_CONTROL)])
    with pytest.raises(walk.WalkError, match="past the 16"):
        walk.flops(members)
    members = mini(extra=[instance("Xloop", "sg13g2_dfrbpq_1", Q="looped", CLK="busy", D="idle", RESET_B="high")])
    with pytest.raises(walk.WalkError, match="busy both clock and feed"):
        walk.flops(members)


# reading the simulator's output

def output(first=0, last=4, **values):
    found = {name: 0 for name in walk.FIGURES} | {"states_walked": last - first} | values
    lines = [f"walk {name} {value}" for name, value in found.items()]
    return "\n".join(lines + [f"walk done {first} {last}"])


def test_output_of_a_whole_run_is_read():
    assert walk.parse(output(startup_hang=3), 0, 4)["startup_hang"] == 3


def test_unfinished_or_short_output_fails():
    cases = {
        "did not finish": output().replace("walk done 0 4", ""),
        "covered 3": output(states_walked=3),
        "could not be set": output(load_errors=1),
        "no room": output(early_missed=2),
    }
    for message, text in cases.items():
        with pytest.raises(walk.WalkError, match=message):
            walk.parse(text, 0, 4)
    short = "\n".join(line for line in output().splitlines() if "tracking_errors" not in line)
    with pytest.raises(walk.WalkError, match="did not finish"):
        walk.parse(short, 0, 4)


def test_halves_of_a_walk_add_up_and_take_the_slower_start():
    first = walk.parse(output(0, 4, startup_ns=100.0, startup_late=1, d_hold_changes=2), 0, 4)
    second = walk.parse(output(4, 8, startup_ns=120.0, startup_wrong_code=3, early_edges_taken=5), 4, 8)
    for halves in ([first, second], [second, first]):
        found = walk.figures(halves, [None] * 2, [])
        assert found["startup_ns"] == 120.0
        assert found["states_walked"] == 8
        assert found["startup_fail"] == 4
        assert found["hold_fail"] == 7


def test_ranges_cover_every_state_once():
    for total, jobs in ((16384, 2), (7, 2), (5, 1)):
        covered = [index for first, last in walk.ranges(total, jobs) for index in range(first, last)]
        assert covered == list(range(total))
