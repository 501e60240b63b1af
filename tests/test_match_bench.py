import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import match_bench
import measure
from measure import MeasureError


# charge of one comparison

def test_charge_of_pulses():
    t = np.linspace(0, 20e-9, 20001)
    up = np.where((t >= 4e-9) & (t < 6.5e-9), 200e-6, 0.0)
    dac = np.where((t >= 5e-9) & (t < 9e-9), -75e-6, 0.0)
    charge = measure.charge_between(t, up + dac, [3e-9, 12e-9])[0]
    assert charge == pytest.approx(200e-6 * 2.5e-9 - 75e-6 * 4e-9, rel=1e-3)


def test_charge_outside_record_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.charge_between(t, np.zeros_like(t), [2e-9, 12e-9])


# pairing

def test_pair_steps():
    assert match_bench.pair_steps(1, 1) == (-1, 0)
    assert match_bench.pair_steps(0, 0) == (1, 0)
    assert match_bench.pair_steps(1, 0) == (0, 1)
    assert match_bench.pair_steps(0, 1) == (0, -1)


def test_pair_steps_garbled():
    with pytest.raises(MeasureError):
        match_bench.pair_steps(2, 0)
    with pytest.raises(MeasureError):
        match_bench.pair_steps(1, None)


def records(decisions, start):
    """Decision records that follow the rule from start, for a list of (plus, minus) decisions."""
    offset, gain, found = 0, start, []
    for pair, (plus, minus) in enumerate(decisions):
        found += [(pair, 1, offset, gain, plus), (pair, -1, offset, gain, minus)]
        step_offset, step_gain = match_bench.pair_steps(plus, minus)
        offset, gain = min(max(offset + step_offset, -31), 31), min(max(gain + step_gain, -31), 31)
    return found


def test_replay_follows_offset_then_gain():
    decisions = [(1, 1), (1, 1), (1, 0), (1, 0), (0, 0), (0, 1)]
    history, reached = match_bench.replay(records(decisions, -20), -20)
    assert history[0] == (0, -20)
    assert history[2] == (-2, -20)
    assert reached == (-1, -19)


def test_replay_in_any_record_order():
    found = records([(0, 0), (1, 0), (1, 1)], 20)
    history, reached = match_bench.replay(list(reversed(found)), 20)
    assert reached == (0, 21)


def test_replay_limits():
    history, reached = match_bench.replay(records([(1, 0)] * 3, 30), 30, limits=(-31, 31))
    assert reached == (0, 31)


def test_replay_rejects_wrong_trims():
    found = records([(1, 1), (1, 0)], -20)
    found[2] = (1, 1, 0, -20, 1)
    with pytest.raises(MeasureError):
        match_bench.replay(found, -20)


def test_replay_rejects_missing_side():
    found = records([(1, 1), (1, 0)], -20)
    with pytest.raises(MeasureError):
        match_bench.replay(found[:-1], -20)
    with pytest.raises(MeasureError):
        match_bench.replay([], -20)


def test_replay_rejects_repeated_side():
    found = records([(1, 1)], -20)
    with pytest.raises(MeasureError):
        match_bench.replay(found + found[:1], -20)


def test_read_decisions():
    text = ("decision start=-20 pair=0 side=1 offset=0 gain=-20 sign=1 la=1.79 lb=0.40 dv=0.032\n"
            "decision start=-20 pair=0 side=-1 offset=0 gain=-20 sign=0 la=0.3 lb=1.78 dv=-0.001\n")
    found = match_bench.read_decisions(text, (-20, 20))
    assert found[-20] == [(0, 1, 0, -20, 1), (0, -1, 0, -20, 0)]
    assert found[20] == []


def test_read_decisions_needs_one_latch_output():
    text = "decision start=20 pair=3 side=1 offset=-2 gain=19 sign=1 la=1.7 lb=1.6 dv=0.001\n"
    with pytest.raises(MeasureError):
        match_bench.read_decisions(text, (-20, 20))


# charge error

def charges(pump_step, dac_step):
    pump = {1: 100e-15 + pump_step, -1: 100e-15}
    dac = {1: 60e-15 + dac_step, -1: 60e-15}
    return {side: pump[side] - dac[side] for side in (1, -1)}, pump


def test_dac_error_sign_and_scale():
    total, pump = charges(200e-15, 206e-15)
    assert match_bench.dac_error_pct(total, pump) == pytest.approx(3.0, abs=1e-9)
    total, pump = charges(200e-15, 194e-15)
    assert match_bench.dac_error_pct(total, pump) == pytest.approx(-3.0, abs=1e-9)


def test_dac_error_swapped_sides_fails():
    total, pump = charges(200e-15, 206e-15)
    with pytest.raises(MeasureError):
        match_bench.dac_error_pct(total, {1: pump[-1], -1: pump[1]})


def test_dac_error_missing_side_fails():
    total, pump = charges(200e-15, 206e-15)
    with pytest.raises(MeasureError):
        match_bench.dac_error_pct({1: total[1]}, pump)
    with pytest.raises(MeasureError):
        match_bench.dac_error_pct(total, {1: pump[1], -1: float("nan")})


# worst of the two starts

def test_largest_in_both_orders():
    assert match_bench.largest([-3.1, 2.0]) == -3.1
    assert match_bench.largest([2.0, -3.1]) == -3.1
    assert match_bench.largest([3.1, -2.0]) == 3.1
    assert match_bench.largest([-2.0, 3.1]) == 3.1


def test_largest_garbled():
    with pytest.raises(MeasureError):
        match_bench.largest([])
    with pytest.raises(MeasureError):
        match_bench.largest([1.0, float("nan")])
