import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import oscillator_bench as bench
from measure import MeasureError


def clock(t, period, phase=37e-12, edge=40e-12, high=1.8):
    u = np.mod(t - phase, period)
    half = period / 2
    return high * np.clip(np.minimum(u / edge, (half + edge - u) / edge), 0, 1)


def times(t_end, step=3e-12, seed=3):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5 * step, 1.5 * step, int(1.2 * t_end / step)))))
    return t[t <= t_end]


# frequency

def test_frequency_exact():
    t = times(20e-9)
    f = bench.frequency(t, clock(t, 1 / 965.625e6), 0.9, 5e-9, 20e-9)
    assert f == pytest.approx(965.625e6, rel=1e-5)


def test_frequency_uses_only_the_window():
    t = times(30e-9)
    v = np.where(t < 15e-9, clock(t, 2e-9), clock(t, 1e-9, phase=15e-9 + 37e-12))
    assert bench.frequency(t, v, 0.9, 1e-9, 14e-9) == pytest.approx(500e6, rel=1e-5)
    assert bench.frequency(t, v, 0.9, 16e-9, 30e-9) == pytest.approx(1e9, rel=1e-5)


def test_frequency_fails_with_too_few_edges():
    t = times(10e-9)
    with pytest.raises(MeasureError, match="rising edges"):
        bench.frequency(t, clock(t, 3e-9), 0.9, 0, 10e-9)


def test_frequency_fails_when_not_settled():
    t = times(20e-9)
    phase = 2 * np.pi * (0.9e9 * t + 0.5 * 10e15 * t ** 2)
    v = 0.9 + 0.9 * np.sin(phase)
    with pytest.raises(MeasureError, match="not settled"):
        bench.frequency(t, v, 0.9, 2e-9, 20e-9)


def test_frequency_fails_without_a_crossing():
    t = times(5e-9)
    with pytest.raises(MeasureError):
        bench.frequency(t, np.full(t.size, 1.8), 0.9, 0, 5e-9)


def test_frequency_fails_on_garbled_wave():
    t = times(20e-9)
    v = clock(t, 1e-9)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        bench.frequency(t, v, 0.9, 0, 20e-9)


# overlap

def test_overlap_least_pair_in_both_orders():
    low = np.array([1000.0, 900.0, 800.0])
    high = np.array([1100.0, 1050.0, 820.0])
    overlap, band = bench.least_overlap_pct(low, high)
    assert overlap == pytest.approx(100 * (820 - 900) / 900)
    assert band == 1
    low, high = np.array([1000.0, 900.0, 800.0]), np.array([1100.0, 950.0, 930.0])
    overlap, band = bench.least_overlap_pct(low, high)
    assert overlap == pytest.approx(100 * (950 - 1000) / 1000)
    assert band == 0


def test_overlap_sign_and_scale():
    overlap, _ = bench.least_overlap_pct([100.0, 90.0], [110.0, 103.0])
    assert overlap == pytest.approx(3.0)
    gap, _ = bench.least_overlap_pct([100.0, 90.0], [110.0, 97.0])
    assert gap == pytest.approx(-3.0)


def test_overlap_fails_on_a_band_that_does_not_tune():
    with pytest.raises(MeasureError, match="band 1"):
        bench.least_overlap_pct([100.0, 90.0], [110.0, 89.0])


def test_overlap_fails_on_mismatched_or_missing_input():
    with pytest.raises(MeasureError):
        bench.least_overlap_pct([100.0, 90.0, 80.0], [110.0, 95.0])
    with pytest.raises(MeasureError):
        bench.least_overlap_pct([100.0, np.nan], [110.0, 95.0])
    with pytest.raises(MeasureError):
        bench.least_overlap_pct([100.0], [110.0])


# band choice, drift, pull and gain

def band_table(f8, f9):
    bands = 965.625e6 * 1.04 ** (8.5 - np.arange(32))
    bands[8], bands[9] = f8, f9
    return bands


def test_kept_band_differs_from_nearest_in_both_orders():
    bands = band_table(970e6, 945e6)
    assert np.argmin(np.abs(bands - 965.625e6)) == 8
    assert bench.kept_band(bands, 965.625e6) == 9
    bands = band_table(1000e6, 940e6)
    assert np.argmin(np.abs(bands - 965.625e6)) == 9
    assert bench.kept_band(bands, 965.625e6) == 8


def test_kept_band_fails_on_garbled_input():
    with pytest.raises(MeasureError):
        bench.kept_band([], 965.625e6)
    with pytest.raises(MeasureError):
        bench.kept_band([1.0, "x"], 965.625e6)
    with pytest.raises(MeasureError):
        bench.kept_band(band_table(970e6, 945e6)[:31], 965.625e6)
    with pytest.raises(MeasureError):
        bench.kept_band(band_table(970e6, 945e6)[::-1], 965.625e6)
    with pytest.raises(MeasureError):
        bench.kept_band(band_table(970e6, float("nan")), 965.625e6)


def test_drift_sign_and_scale():
    assert bench.drift_pct(950.0, 980.0, 1000.0) == pytest.approx(3.0)
    assert bench.drift_pct(980.0, 950.0, 1000.0) == pytest.approx(-3.0)


def test_drift_fails_on_bad_reference():
    with pytest.raises(MeasureError):
        bench.drift_pct(950.0, 980.0, 0.0)
    with pytest.raises(MeasureError):
        bench.drift_pct(950.0, None, 1000.0)


def test_pull_each_side():
    low, high = bench.pull_pct(900.0, 1050.0, 1000.0)
    assert low == pytest.approx(10.0)
    assert high == pytest.approx(5.0)
    low, high = bench.pull_pct(980.0, 1100.0, 1000.0)
    assert low == pytest.approx(2.0)
    assert high == pytest.approx(10.0)


def test_pull_fails_on_swapped_ends():
    with pytest.raises(MeasureError):
        bench.pull_pct(1050.0, 900.0, 1000.0)


def test_kvco_slope_and_sign():
    assert bench.kvco(940e6, 960e6, 0.80, 0.90) == pytest.approx(200e6)
    with pytest.raises(MeasureError, match="does not rise"):
        bench.kvco(960e6, 940e6, 0.80, 0.90)
    with pytest.raises(MeasureError):
        bench.kvco(940e6, 960e6, 0.90, 0.80)


# run sizing

def test_estimates_bracket_a_linear_bank():
    periods = {0.60: lambda b: 1e-9 * (1 + 0.07 * b), 1.10: lambda b: 0.9e-9 * (1 + 0.07 * b)}
    ends = {(b, v): 1 / periods[v](b) for b in (0, 31) for v in (0.60, 1.10)}
    slow, fast = bench.estimates(ends)
    for b in range(32):
        assert slow[b] < 1 / periods[0.60](b) < 1 / periods[1.10](b) < fast[b]


# impulse sensitivity

def test_kick_sensitivity_sign_and_scale():
    period, charge = 1e-9, 1e-15
    ref = np.arange(60) * period
    index = [5, 5 + bench.KICK_SPACING, 5 + 2 * bench.KICK_SPACING]
    delays = [2e-12, -1e-12, 0.5e-12]
    kicked = ref.copy()
    for k, delay in zip(index, delays):
        kicked[k + 1:] += delay
    steps = bench.kick_sensitivity(ref, kicked, index, period, charge)
    expected = [-2 * np.pi * d / period / charge for d in delays]
    assert steps == pytest.approx(expected, rel=1e-9)


def test_kick_sensitivity_fails_without_edges_after_a_kick():
    ref = np.arange(10) * 1e-9
    with pytest.raises(MeasureError):
        bench.kick_sensitivity(ref, ref, [8], 1e-9, 1e-15)
    with pytest.raises(MeasureError):
        bench.kick_sensitivity([], ref, [1], 1e-9, 1e-15)


# drift against the reach of the controls

def test_follow_margin_takes_the_largest_drift_either_way():
    assert bench.follow_margin_pct([-7.8, 3.4], 12.0, 9.0) == pytest.approx(1.2)
    assert bench.follow_margin_pct([3.4, -7.8], 9.0, 12.0) == pytest.approx(1.2)
    assert bench.follow_margin_pct([7.6, -4.7], 5.0, 9.0) == pytest.approx(-2.6)


def test_follow_margin_fails_on_missing_input():
    with pytest.raises(MeasureError):
        bench.follow_margin_pct([], 5.0, 9.0)
    with pytest.raises(MeasureError):
        bench.follow_margin_pct([1.0, float("nan")], 5.0, 9.0)
    with pytest.raises(MeasureError):
        bench.follow_margin_pct([1.0], None, 9.0)


# gain at the lock point over the words

def curve(middle, slope, curvature=0.0):
    return [middle + slope * x + curvature * x * x for x in (-0.25, 0.0, 0.25)]


def test_lock_point_linear():
    assert bench.lock_point(curve(900e6, 200e6), 950e6) == pytest.approx((1.10, 200e6))
    assert bench.lock_point(curve(900e6, 200e6), 880e6) == pytest.approx((0.75, 200e6))


def test_lock_point_curved_either_way():
    assert bench.lock_point(curve(900e6, 200e6, 160e6), 921.6e6) == pytest.approx((0.95, 232e6))
    assert bench.lock_point(curve(900e6, 200e6, -160e6), 918.4e6) == pytest.approx((0.95, 168e6))
    assert bench.lock_point(curve(900e6, 200e6, 160e6), 881.6e6) == pytest.approx((0.75, 168e6))


def test_lock_point_fails_on_bad_curves():
    with pytest.raises(MeasureError, match="never rises"):
        bench.lock_point(curve(900e6, 200e6, -160e6), 1000e6)
    with pytest.raises(MeasureError, match="does not rise"):
        bench.lock_point([940e6, 900e6, 860e6], 900e6)
    with pytest.raises(MeasureError):
        bench.lock_point([860e6, float("nan"), 940e6], 900e6)
    with pytest.raises(MeasureError):
        bench.lock_point([860e6, 940e6], 900e6)
    with pytest.raises(MeasureError):
        bench.lock_point(curve(900e6, 200e6), None)


def test_slope_ratio_larger_over_smaller():
    assert bench.slope_ratio(curve(900e6, 200e6, 160e6)) == pytest.approx(1.5)
    assert bench.slope_ratio(curve(900e6, 200e6, -160e6)) == pytest.approx(1.5)
    assert bench.slope_ratio(curve(900e6, 200e6, 320e6)) == pytest.approx(280 / 120)
    assert bench.slope_ratio(curve(900e6, 200e6)) == pytest.approx(1.0)


def test_words_cover_the_range():
    grid = bench.words(550e6, 1100e6, 1e6)
    assert grid.size == 551
    assert grid[0] == 11 * 65536
    assert grid[-1] == 22 * 65536
    assert grid[415] / 65536 * 50e6 == pytest.approx(965e6, abs=400)
    with pytest.raises(MeasureError):
        bench.words(500e6, 1100e6, 1e6)
    with pytest.raises(MeasureError):
        bench.words(1100e6, 550e6, 1e6)


def linear_bank(gains, curvatures=None):
    """32 bands at 1.4 GHz times 0.96 per band at 0.85 V, each with its K_VCO/f0 (per volt)."""
    middle = 1.4e9 * 0.96 ** np.arange(32)
    curvatures = curvatures or {}
    return np.array([curve(f, gains.get(b, 0.2) * f, curvatures.get(b, 0.0) * f) for b, f in enumerate(middle)])


def survey_words():
    return [bench.modellib.frequency_word(965.625 / 50), bench.modellib.frequency_word(12.0)]


def test_gain_survey_linear_bands_known_gain():
    bands = linear_bank({})
    figures = bench.gain_survey(bands, survey_words())
    assert figures["kept_bands_lowest"] == 9
    assert figures["kept_bands_highest"] == 21
    gain_9 = 0.2 * bands[9, 1] / 965.625e6
    gain_21 = 0.2 * bands[21, 1] / 600e6
    assert figures["kvco_over_f_least"] == pytest.approx(min(gain_9, gain_21), rel=1e-9)
    assert figures["kvco_over_f_largest"] == pytest.approx(max(gain_9, gain_21), rel=1e-9)
    assert 0.19 < gain_21 < gain_9 < 0.21
    assert figures["kvco_over_f_least_mhz"] == pytest.approx(600.0)
    assert figures["kvco_over_f_largest_mhz"] == pytest.approx(965.625)
    v_21 = 0.85 + (600e6 / bands[21, 1] - 1) / 0.2
    assert figures["lock_vctrl_lowest_v"] == pytest.approx(min(v_21, 0.85 + (965.625e6 / bands[9, 1] - 1) / 0.2))
    assert figures["slope_ratio_largest"] == pytest.approx(1.0)


def test_gain_survey_least_and_largest_in_both_orders():
    figures = bench.gain_survey(linear_bank({21: 0.3}), survey_words())
    assert figures["kvco_over_f_largest_mhz"] == pytest.approx(600.0)
    assert figures["kvco_over_f_least_mhz"] == pytest.approx(965.625)
    assert figures["kvco_over_f_largest"] == pytest.approx(0.3 * 1.4e9 * 0.96 ** 21 / 600e6)
    figures = bench.gain_survey(linear_bank({9: 0.3}), survey_words())
    assert figures["kvco_over_f_largest_mhz"] == pytest.approx(965.625)
    assert figures["kvco_over_f_least_mhz"] == pytest.approx(600.0)
    assert figures["kvco_over_f_least"] == pytest.approx(0.2 * 1.4e9 * 0.96 ** 21 / 600e6)


def test_gain_survey_slope_ratio_of_used_bands_only():
    figures = bench.gain_survey(linear_bank({}, {0: 1.0, 9: 0.16, 21: 0.32}), survey_words())
    assert figures["slope_ratio_largest"] == pytest.approx(280 / 120)
    assert figures["slope_ratio_band"] == 21
    figures = bench.gain_survey(linear_bank({}, {0: 1.0, 9: 0.32, 21: 0.16}), survey_words())
    assert figures["slope_ratio_largest"] == pytest.approx(280 / 120)
    assert figures["slope_ratio_band"] == 9


def test_gain_survey_fails_on_garbled_input():
    bands = linear_bank({})
    with pytest.raises(MeasureError):
        bench.gain_survey(bands[:31], survey_words())
    broken = bands.copy()
    broken[30, 0] = np.nan
    with pytest.raises(MeasureError):
        bench.gain_survey(broken, survey_words())
    falling = bands.copy()
    falling[21] = falling[21, ::-1]
    with pytest.raises(MeasureError):
        bench.gain_survey(falling, survey_words())
    with pytest.raises(MeasureError):
        bench.gain_survey(bands, [])


def test_quadratic_at_known_curve():
    def curve(v):
        return 900e6 + 200e6 * (v - 0.85) - 150e6 * (v - 0.85) ** 2

    freqs = [curve(v) for v in (bench.LOW, bench.MIDDLE, bench.HIGH)]
    for v in (0.8075, 0.85, 0.8925, 1.0):
        assert bench.quadratic_at(freqs, v) == pytest.approx(curve(v), rel=1e-12)
    assert bench.quadratic_at(freqs, 0.8075) < freqs[1]
    with pytest.raises(MeasureError):
        bench.quadratic_at(freqs[:2], 0.8)
    with pytest.raises(MeasureError):
        bench.quadratic_at(freqs, float("nan"))


def test_gain_survey_takes_search_column():
    curves = np.array([[f * 0.94, f, f * 1.06] for f in 1.3e9 * 0.97 ** np.arange(bench.BANDS)])
    grid = bench.words(900e6, 910e6, 5e6)
    plain = bench.gain_survey(curves, grid)
    lowered = bench.gain_survey(curves, grid, curves[:, 1] * 0.97)
    assert lowered["kept_bands_highest"] == plain["kept_bands_highest"] - 1
