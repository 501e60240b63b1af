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


# a comparator on a sampled difference that is linear in the trims

class Comparator:
    """Sampled difference dv(e) = mean + slope*(1 + e)*(match - gain) in offset steps, plus the trim.

    A DAC that sinks too little (gain below match) leaves v(sb) high at e = +0.5, so the larger e
    decides high there; swapped reverses the gain's sign. dead widens the band of gains at which
    no offset splits a pair.
    """

    def __init__(self, match=2.4, mean=0.0, slope=1.45, dead=0.0, swapped=False):
        self.match, self.mean, self.slope, self.dead, self.swapped = match, mean, slope, dead, swapped
        self.calls = 0
        self.predictor = None

    def difference(self, side, offset, gain):
        error = self.match - gain
        if abs(error) < self.dead:
            error = 0.0
        if self.swapped:
            error = -error
        return self.mean + self.slope * (1 + side / 2) * error + offset + 0.37

    def pair(self, offset, gain):
        self.calls += 1
        decisions = tuple(int(self.difference(side, offset, gain) > 0) for side in (1, -1))
        if self.predictor:
            for side, decision in zip((1, -1), decisions):
                sampled = self.difference(side, offset, gain) - offset - 0.37
                self.predictor.add(side, offset, gain, sampled * self.predictor.step, decision)
        return decisions


def test_split_offset_known_answer():
    comparator = Comparator()
    offset, direction = match_bench.split_offset(comparator.pair, -20, 0)
    plus, minus = comparator.pair(offset, -20)
    assert (plus, minus) == (1, 0) and direction == 1
    offset, direction = match_bench.split_offset(comparator.pair, 20, 0)
    assert direction == -1


def test_split_offset_narrow_window():
    comparator = Comparator(match=2.0)
    offset, direction = match_bench.split_offset(comparator.pair, 2, 0)
    assert direction == 0
    assert abs(offset + 0.37) < 1


def test_split_offset_wrong_bracket_searches_on():
    comparator = Comparator()
    offset, direction = match_bench.split_offset(comparator.pair, -20, 6, bracket=(5, 8))
    assert comparator.pair(offset, -20) == (1, 0) and direction == 1
    assert -32 <= offset < -16


def test_split_offset_dead_band_needs_both_codes_tried():
    comparator = Comparator(match=2.0)
    tried = []
    offset, direction = match_bench.split_offset(comparator.pair, 2, 3, bracket=(3, 3),
                                                 seen=lambda o, p, m: tried.append(o))
    assert direction == 0 and offset in tried and offset + 1 in tried


def test_split_offset_beyond_reach_both_ways():
    with pytest.raises(match_bench.ReachError):
        match_bench.split_offset(Comparator(mean=20.0).pair, -20, 0)
    with pytest.raises(match_bench.ReachError):
        match_bench.split_offset(Comparator(mean=-60.0).pair, 20, 0)


def test_split_offset_garbled_decision():
    with pytest.raises(MeasureError):
        match_bench.split_offset(lambda offset, gain: (1, None), 0, 0)
    with pytest.raises(MeasureError):
        match_bench.split_offset(lambda offset, gain: (2, 0), 0, 0)


def test_search_ends_toggle_around_match():
    comparator = Comparator(match=2.5, slope=2.0)
    search = match_bench.Search(comparator.pair)
    assert search.ends(-20) == [2, 3]
    assert search.ends(20) == [2, 3]
    assert comparator.calls < 20


def test_search_with_prediction_asks_fewer_pairs():
    for match in (2.5, -7.5):
        plain = Comparator(match=match, mean=5.0, slope=2.0)
        guided = Comparator(match=match, mean=5.0, slope=2.0)
        guided.predictor = match_bench.Predictor()
        ends = [match_bench.Search(c.pair, predictor=c.predictor) for c in (plain, guided)]
        assert [s.ends(-20) for s in ends] == [[int(match - 0.5), int(match + 0.5)]] * 2
        assert [s.ends(20) for s in ends] == [[int(match - 0.5), int(match + 0.5)]] * 2
        assert guided.calls < plain.calls


def test_predictor_match_and_offset():
    predictor = match_bench.Predictor(step=1e-3)
    for gain, side, offset in ((-20, 1, 0), (20, 1, 0), (20, -1, 0), (-20, -1, -20)):
        sampled = 1e-3 * (3 - 1.5 * (1 + side / 2) * (gain - 4))
        predictor.add(side, offset, gain, sampled, int(sampled + 5e-3 + 1e-3 * offset > 0))
    assert predictor.gain() == pytest.approx(4.0)
    assert predictor.offset_bounds == [pytest.approx(-1e-3), pytest.approx(9e-3)]
    assert predictor.offset(4.0) == pytest.approx(-7.0)


def test_sampled_difference():
    t = np.linspace(0, 10e-9, 10001)
    cp = 0.85 + 1e-3 * (t > 5e-9)
    tra = np.where(t < 2e-9, 1.8, 0.0)
    trb = np.where(t < 8e-9, 1.8, 0.0)
    assert match_bench.sampled_difference(t, cp, tra, trb, 1.8) == pytest.approx(1e-3)
    assert match_bench.sampled_difference(t, -cp, tra, trb, 1.8) == pytest.approx(-1e-3)
    with pytest.raises(MeasureError):
        match_bench.sampled_difference(t, cp, trb, tra, 1.8)
    with pytest.raises(MeasureError):
        match_bench.sampled_difference(t, cp, tra, np.full_like(t, 1.8), 1.8)


class StepMean(Comparator):
    """A mean that jumps with the gain trim's code, as the trim's own mismatch can make it."""

    def difference(self, side, offset, gain):
        return super().difference(side, offset, gain) + 6.0 * ((gain % 3) - 1)


def test_search_mean_not_monotonic_in_gain():
    for starts in ((-20, 20), (20, -20)):
        comparator = StepMean(match=2.5, slope=2.0)
        search = match_bench.Search(comparator.pair, starts=starts)
        ends, failed = search.all_ends()
        assert failed == {} and ends == {-20: [2, 3], 20: [2, 3]}


def test_search_ends_negative_match():
    search = match_bench.Search(Comparator(match=-7.5, mean=5.0, slope=2.0).pair)
    assert search.ends(-20) == [-8, -7]
    assert search.ends(20) == [-8, -7]


def test_search_swapped_sign_ends_on_the_rails():
    search = match_bench.Search(Comparator(match=2.4, swapped=True).pair)
    assert search.ends(-20) == [-20]
    assert search.ends(20) == [20]


def test_search_dead_band_ends_at_each_edge():
    search = match_bench.Search(Comparator(match=2.0, dead=2.5).pair)
    assert search.ends(-20) == [0]
    assert search.ends(20) == [4]


def test_search_one_start_beyond_reach():
    search = match_bench.Search(Comparator(match=2.5, mean=10.0, slope=2.0).pair)
    ends, failed = search.all_ends()
    assert list(failed) == [-20]
    assert ends == {20: [2, 3]}


def test_search_whole_range_beyond_reach():
    search = match_bench.Search(Comparator(match=2.5, mean=-100.0).pair)
    ends, failed = search.all_ends()
    assert ends == {} and sorted(failed) == [-20, 20]


def test_search_match_beyond_the_rail():
    search = match_bench.Search(Comparator(match=25.0, mean=-30.0).pair)
    assert search.ends(-20) == [20]
    assert search.ends(20) == [20]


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
    total, pump = charges(100e-15, 206e-15)
    assert match_bench.dac_error_pct(total, pump) == pytest.approx(106.0, abs=1e-9)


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


# latch decision

def latch(rise_a, rise_b, sign_high, end=3e-9):
    t = np.linspace(0, end, 3001)
    la = np.where(t > rise_a, 1.8, 0.0) if rise_a else np.zeros_like(t)
    lb = np.where(t > rise_b, 1.8, 0.0) if rise_b else np.zeros_like(t)
    sign = np.full_like(t, 1.8 if sign_high else 0.0)
    return t, la, lb, sign


def test_latch_decision_each_way():
    decision, rose = match_bench.latch_decision(*latch(2e-9, None, True), 1e-9, 1.8)
    assert decision == 1 and rose == pytest.approx(2e-9, abs=2e-12)
    decision, rose = match_bench.latch_decision(*latch(None, 1.5e-9, False), 1e-9, 1.8)
    assert decision == 0 and rose == pytest.approx(1.5e-9, abs=2e-12)


def test_latch_decision_not_yet():
    assert match_bench.latch_decision(*latch(None, None, False), 1e-9, 1.8) is None
    assert match_bench.latch_decision(*latch(2.9e-9, None, False), 1e-9, 1.8) is None


def test_latch_decision_sign_still_following():
    assert match_bench.latch_decision(*latch(2e-9, None, False), 1e-9, 1.8) is None
    assert match_bench.latch_decision(*latch(None, 2e-9, True), 1e-9, 1.8) is None


def test_held_decision_reads_the_sign_output():
    t, la, lb, sign = latch(None, None, True)
    la[1500:1600] = 0.12
    assert match_bench.held_decision(t, la, lb, sign, 1e-9, 1.8) == 1
    assert match_bench.held_decision(*latch(None, None, False), 1e-9, 1.8) == 0


def test_held_decision_waits_for_the_clear_and_refuses_a_decision():
    t, la, lb, sign = latch(None, None, True)
    lb[-10:] = 0.4
    assert match_bench.held_decision(t, la, lb, sign, 1e-9, 1.8) is None
    with pytest.raises(MeasureError):
        match_bench.held_decision(*latch(2e-9, None, True), 1e-9, 1.8)
    with pytest.raises(MeasureError):
        match_bench.held_decision(*latch(None, 2e-9, False), 1e-9, 1.8)
    with pytest.raises(MeasureError):
        match_bench.held_decision(*latch(None, None, True), 4e-9, 1.8)
    t, la, lb, sign = latch(None, None, True)
    sign[5] = np.nan
    with pytest.raises(MeasureError):
        match_bench.held_decision(t, la, lb, sign, 1e-9, 1.8)


def test_latch_decision_faults():
    with pytest.raises(MeasureError):
        match_bench.latch_decision(*latch(2e-9, 2e-9, True), 1e-9, 1.8)
    with pytest.raises(MeasureError):
        match_bench.latch_decision(*latch(2e-9, None, False, end=4e-9), 1e-9, 1.8)
    with pytest.raises(MeasureError):
        match_bench.latch_decision(*latch(None, 2e-9, True, end=4e-9), 1e-9, 1.8)
    with pytest.raises(MeasureError):
        match_bench.latch_decision(*latch(2e-9, None, True), 4e-9, 1.8)
    t, la, lb, sign = latch(2e-9, None, True)
    la[100] = np.nan
    with pytest.raises(MeasureError):
        match_bench.latch_decision(t, la, lb, sign, 1e-9, 1.8)


# replayed windows and trim words

def test_thin_rebuilds_an_edge():
    t = np.linspace(0, 2e-9, 2001)
    v = 1.8 / (1 + np.exp(-(t - 1e-9) / 20e-12))
    kept_t, kept_v = match_bench.thin(t, v, 2e-3)
    assert kept_t.size < 60
    assert np.max(np.abs(np.interp(t, kept_t, kept_v) - v)) <= 2e-3
    assert kept_t[0] == 0 and kept_t[-1] == t[-1]


def test_pwl_expression():
    text = match_bench.pwl(np.array([0.0, 1e-9]), np.array([0.0, 1.8]))
    assert text == "pwl(time, 0.000000e+00, 0, 1.000000e-09, 1.8)"


def test_pwl_of_a_shifted_time():
    text = match_bench.pwl(np.array([0.0, 1e-9]), np.array([0.0, 1.8]), at="(time - v(shift))")
    assert text.startswith("pwl((time - v(shift)), 0.000000e+00, 0,")


def pulse(rise, fall, low=0.0, high=1.8):
    t = np.linspace(0, 4e-9, 4001)
    v = np.where((t > rise) & (t < fall), high, low)
    return t, v


def rebuilt(split, t, shift):
    middle, lead, trail, level = split
    return np.interp(t - shift, *lead) + np.interp(t, *trail) - level


def test_split_pulse_moves_the_leading_edge_only():
    t, v = pulse(1e-9, 3e-9)
    split = match_bench.split_pulse(t, v, 1.8)
    assert split[0] == pytest.approx(2e-9, abs=2e-12) and split[3] == pytest.approx(1.8)
    assert np.max(np.abs(rebuilt(split, t, 0.0) - v)) < 1e-9
    moved = rebuilt(split, t, 0.3e-9)
    rise = measure.crossings(t, moved, 0.9, "rise")[0]
    fall = measure.crossings(t, moved, 0.9, "fall")[0]
    assert rise == pytest.approx(1.3e-9, abs=2e-12) and fall == pytest.approx(3e-9, abs=2e-12)
    early = rebuilt(split, t, -0.3e-9)
    assert measure.crossings(t, early, 0.9, "rise")[0] == pytest.approx(0.7e-9, abs=2e-12)


def test_split_pulse_of_a_low_going_pulse():
    t, v = pulse(1e-9, 2e-9, low=1.8, high=0.0)
    split = match_bench.split_pulse(t, v, 1.8)
    assert split[0] == pytest.approx(1.5e-9, abs=2e-12) and split[3] == pytest.approx(0.0)
    moved = rebuilt(split, t, 0.2e-9)
    assert measure.crossings(t, moved, 0.9, "fall")[0] == pytest.approx(1.2e-9, abs=2e-12)
    assert measure.crossings(t, moved, 0.9, "rise")[0] == pytest.approx(2e-9, abs=2e-12)


def test_split_pulse_needs_two_edges():
    t, v = pulse(1e-9, 5e-9)
    with pytest.raises(MeasureError):
        match_bench.split_pulse(t, v, 1.8)
    t = np.linspace(0, 4e-9, 4001)
    v = np.where(((t > 0.5e-9) & (t < 1e-9)) | ((t > 2e-9) & (t < 3e-9)), 1.8, 0.0)
    with pytest.raises(MeasureError):
        match_bench.split_pulse(t, v, 1.8)


def test_trim_bits():
    assert match_bench.trim_bits(-1) == [1, 1, 1, 1, 1, 1]
    assert match_bench.trim_bits(-32) == [0, 0, 0, 0, 0, 1]
    assert match_bench.trim_bits(20) == [0, 0, 1, 0, 1, 0]
    with pytest.raises(MeasureError):
        match_bench.trim_bits(32)
    with pytest.raises(MeasureError):
        match_bench.trim_bits(1.5)
