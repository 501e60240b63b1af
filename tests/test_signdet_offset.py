import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import signdet_offset
from signdet_offset import BenchError

VDD = 1.8


def bisection_log(offset, rest=1e-3, undecided=None):
    """The lines that the deck echoes for a comparator whose decision turns high above offset."""
    lo, hi, lines = -signdet_offset.BRACKET_MV / 1e3, signdet_offset.BRACKET_MV / 1e3, []
    for _ in range(signdet_offset.STEPS):
        mid = (lo + hi) / 2
        high = mid > offset
        la, lb = (1.8, 0.0) if high else (0.0, 1.8)
        if undecided is not None and abs(mid - undecided) < 1e-12:
            la = lb = 0.0
        lines.append(f"step {mid:.9g} rest {rest} la {la} lb {lb} sign {1.8 if high else 0.0}")
        hi, lo = (mid, lo) if high else (hi, mid)
    return "noise\n" + "\n".join(lines) + "\n"


# threshold

@pytest.mark.parametrize("offset", [3.1e-3, -7.45e-3, 0.2e-3])
def test_threshold_finds_offset(offset):
    found = signdet_offset.threshold(bisection_log(offset), VDD)[0]
    assert found == pytest.approx(offset, abs=2 * signdet_offset.BRACKET_MV / 1e3 / 2 ** signdet_offset.STEPS)


def test_threshold_keeps_sign():
    assert signdet_offset.threshold(bisection_log(5e-3), VDD)[0] > 4e-3
    assert signdet_offset.threshold(bisection_log(-5e-3), VDD)[0] < -4e-3


def test_threshold_fails_on_edge():
    with pytest.raises(BenchError, match="edge"):
        signdet_offset.threshold(bisection_log(70e-3), VDD)


def test_threshold_fails_without_decision_far_from_it():
    log = bisection_log(1e-3, undecided=0.0)
    with pytest.raises(BenchError, match="no single decision"):
        signdet_offset.threshold(log, VDD)


def test_threshold_allows_no_decision_next_to_it():
    lo, hi = -signdet_offset.BRACKET_MV / 1e3, signdet_offset.BRACKET_MV / 1e3
    for _ in range(8):
        mid = (lo + hi) / 2
        hi, lo = (mid, lo) if mid > 1e-3 else (hi, mid)
    log = bisection_log(1e-3, undecided=(lo + hi) / 2)
    assert "la 0.0 lb 0.0" in log
    found, undecided, runts = signdet_offset.threshold(log, VDD)
    assert found == pytest.approx(1e-3, abs=0.05e-3)
    assert (undecided, runts) == (1, 0)


def test_threshold_fails_when_mismatch_moves():
    log = bisection_log(1e-3).replace("rest 0.001", "rest 0.0012", 1)
    with pytest.raises(BenchError, match="bias node"):
        signdet_offset.threshold(log, VDD)


def test_threshold_fails_on_swapped_sign():
    log = bisection_log(1e-3).replace("la 0.0 lb 1.8 sign 0.0", "la 0.0 lb 1.8 sign 1.8", 1)
    with pytest.raises(BenchError, match="against the latch"):
        signdet_offset.threshold(log, VDD)


def test_threshold_fails_on_short_log():
    log = "\n".join(bisection_log(1e-3).split("\n")[:-3])
    with pytest.raises(BenchError, match="bisection steps"):
        signdet_offset.threshold(log, VDD)


# trim

def test_trim_figures_known_codes():
    figures = signdet_offset.trim_figures({0: 0.5, 31: -30.5, -32: 32.5})
    assert figures["trim_step_mv"] == pytest.approx(1.0)
    assert figures["trim_reach_up_mv"] == pytest.approx(31.0)
    assert figures["trim_reach_down_mv"] == pytest.approx(32.0)


def test_trim_figures_fail_without_an_end():
    with pytest.raises(BenchError, match="codes"):
        signdet_offset.trim_figures({0: 0.5, 31: -30.5})


def test_threshold_counts_runt_next_to_it():
    log = bisection_log(1e-3).split("\n")
    last = log[-2].split()
    last[-1] = "0.0" if float(last[-1]) > 0.9 else "1.8"
    log[-2] = " ".join(last)
    found, undecided, runts = signdet_offset.threshold("\n".join(log), VDD)
    assert found == pytest.approx(1e-3, abs=0.05e-3)
    assert (undecided, runts) == (0, 1)


# deck and environment

def test_deck_needs_signdet_in_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pump_dac a b\n.ends\n")
    with pytest.raises(BenchError, match="no signdet"):
        signdet_offset.deck("header.spice", netlist, 1.8, 0)
    netlist.write_text(".subckt signdet vdd vss in sa sb sign o5 o4 o3 o2 o1 o0\n.ends\n")
    text = signdet_offset.deck("header.spice", netlist, 1.8, -1)
    assert ".include header.spice" in text
    assert "vo0 o0 0 1.8" in text and "vo5 o5 0 1.8" in text


def test_main_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError, match="signoff sim"):
        signdet_offset.main([])
