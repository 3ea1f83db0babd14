import pytest

from wetcap import spice, timing


def test_ten_strobes_one_a_phase():
    text = timing.deck()
    strobes = [line for line in text.splitlines() if line.startswith("vs")]
    enables = [line for line in text.splitlines() if line.startswith("ve")]
    assert len(enables) == timing.DECISIONS
    assert len(strobes) == timing.DECISIONS
    times = [float(line.split()[5].rstrip("n")) for line in strobes]
    assert [later - earlier for earlier, later in zip(times, times[1:])] == pytest.approx([timing.PHASE_NS] * 9)


def test_decision_k_moves_branch_8_minus_k():
    lines = timing.deck().splitlines()
    assert "alo8 [d0 ed0] lod8 both" in lines
    assert "ahi8 [db0 ed0] hid8 both" in lines
    assert "alo0 [d8 ed8] lod0 both" in lines
    assert not any(line.startswith("alo") and "[d9 " in line for line in lines)


def test_step_left_to_ngspice_or_fixed():
    assert "tran 1n 182n" in timing.deck().splitlines()
    assert "tran 0.01n 182n 0 50p" in timing.deck(50).splitlines()


def test_low_side_plates_start_where_asked():
    assert "v(lowtop_p)=0.45 v(lowtop_n)=0.75" in timing.deck(lowtop=(0.45, 0.75))


def test_missing_decision_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(timing.spice, "run", lambda *arguments, **keywords: "decision0 = 1.2\nresidue0 = 0.1\n")
    monkeypatch.setattr(timing.decks, "assemble", lambda *arguments, **keywords: ("deck", "cells"))
    with pytest.raises(spice.SpiceError, match="no decision 1"):
        timing.convert("tt", tmp_path)


def test_missing_residue_fails(tmp_path, monkeypatch):
    decisions = "".join(f"decision{k} = 0\n" for k in range(timing.DECISIONS))
    monkeypatch.setattr(timing.spice, "run", lambda *arguments, **keywords: decisions)
    monkeypatch.setattr(timing.decks, "assemble", lambda *arguments, **keywords: ("deck", "cells"))
    with pytest.raises(spice.SpiceError, match="no residue 0"):
        timing.convert("tt", tmp_path)
