import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
RC = ["v(in)", "v(out)", "i(vin)"]


def square(t, period=1e-9, phase=123.4e-12, edge=50e-12, high=1.8):
    u = np.mod(t - phase, period)
    half = period / 2
    return high * np.clip(np.minimum(u / edge, (half + edge - u) / edge), 0, 1)


def random_times(t_end, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2 * step, 1.8 * step, int(1.2 * t_end / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_end]


# crossings

def test_crossings_rise_and_fall_exact():
    t = random_times(20e-9, 4e-12)
    v = square(t)
    rise = measure.crossings(t, v, 0.9, "rise")
    fall = measure.crossings(t, v, 0.9, "fall")
    k = np.arange(20)
    assert rise.size == 20 and fall.size == 20
    assert np.max(np.abs(rise - (123.4e-12 + 25e-12 + k * 1e-9))) < 0.1e-12
    assert np.max(np.abs(fall - (123.4e-12 + 500e-12 + 25e-12 + k * 1e-9))) < 0.1e-12


def test_crossings_level_off_centre():
    t = random_times(3e-9, 4e-12)
    rise = measure.crossings(t, square(t), 0.45, "rise")
    fall = measure.crossings(t, square(t), 0.45, "fall")
    assert abs(rise[0] - (123.4e-12 + 12.5e-12)) < 0.1e-12
    assert abs(fall[0] - (123.4e-12 + 500e-12 + 37.5e-12)) < 0.1e-12


def test_crossings_sample_on_level():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    assert list(measure.crossings(t, [0, 0.9, 0.9, 1.8, 1.8, 0], 0.9, "rise")) == [1.0]
    assert list(measure.crossings(t, [0, 0.9, 0.9, 1.8, 1.8, 0], 0.9, "fall")) == [4.5]
    with pytest.raises(MeasureError):
        measure.crossings(t, [0, 0.9, 0, 0, 0, 0], 0.9, "rise")


@pytest.mark.parametrize("edge", ["rising", "both", "RISE", "", None])
def test_crossings_bad_edge(edge):
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.crossings(t, np.linspace(0, 1.8, 11), 0.9, edge)


def test_crossings_none():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="no fall"):
        measure.crossings(t, np.linspace(0, 1.8, 11), 0.9, "fall")
    with pytest.raises(MeasureError, match="no rise"):
        measure.crossings(t, np.full(11, 0.5), 0.9, "rise")


def test_crossings_bad_wave():
    t = np.linspace(0, 1e-9, 11)
    v = np.linspace(0, 1.8, 11)
    with pytest.raises(MeasureError):
        measure.crossings(t, v[:-1], 0.9, "rise")
    with pytest.raises(MeasureError):
        measure.crossings(t, np.where(t > 5e-10, np.nan, v), 0.9, "rise")
    with pytest.raises(MeasureError):
        measure.crossings(t[::-1], v, 0.9, "rise")
    with pytest.raises(MeasureError):
        measure.crossings(t, v, float("nan"), "rise")


# division counts

def test_division_counts_sequence():
    clock = np.arange(120) * 1.036e-9
    boundaries = 5 + np.cumsum([0, 19, 20, 21, 18])
    assert list(measure.division_counts(clock, clock[boundaries])) == [19, 20, 21, 18]
    assert list(measure.division_counts(clock, clock[boundaries] + 0.3e-9)) == [19, 20, 21, 18]


def test_division_counts_edge_on_clock_counts_before():
    clock = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert list(measure.division_counts(clock, [1.0, 3.0, 4.5])) == [2, 1]


def test_division_counts_fails():
    clock = np.arange(10.0)
    with pytest.raises(MeasureError, match="cover"):
        measure.division_counts(clock, [2.0, 11.0])
    with pytest.raises(MeasureError):
        measure.division_counts(clock, [2.0])
    with pytest.raises(MeasureError):
        measure.division_counts(clock, [5.0, 2.0])


# frequency

@pytest.mark.parametrize("offset_ppm", [100.0, -100.0])
def test_frequency_offset_from_edges(offset_ppm):
    edges = 0.37e-9 + np.arange(1100) / (1e9 * (1 + offset_ppm * 1e-6))
    worst_ppm, ppm = measure.frequency_error_ppm(edges, 1e9, 0.0, 1e-6, 200e-9)
    assert ppm.size == 65
    assert abs(worst_ppm - 100.0) < 1.0
    assert np.all(np.abs(ppm - offset_ppm) < 1.0)


def test_frequency_offset_through_crossings():
    f = 1e9 * (1 + 100e-6)
    t = random_times(1.05e-6, 5e-12)
    edges = measure.crossings(t, square(t, period=1 / f), 0.9, "rise")
    worst_ppm, ppm = measure.frequency_error_ppm(edges, 1e9, 0.0, 1e-6, 250e-9)
    assert abs(worst_ppm - 100.0) < 1.0
    assert np.all(ppm > 99.0)


def test_frequency_worst_window():
    period = np.where(np.arange(2000) < 1000, 1e-9, 1e-9 / (1 - 300e-6))
    edges = np.cumsum(period)
    worst_ppm, ppm = measure.frequency_error_ppm(edges, 1e9, 0.0, 1.9e-6, 100e-9)
    assert abs(worst_ppm - 300.0) < 1.0
    assert abs(ppm[0]) < 1.0 and ppm[-1] < -299.0


def test_frequency_fails():
    edges = np.arange(1000) * 1e-9
    with pytest.raises(MeasureError, match="shorter"):
        measure.frequency_error_ppm(edges, 1e9, 0.0, 150e-9, 200e-9)
    with pytest.raises(MeasureError, match="cover"):
        measure.frequency_error_ppm(edges, 1e9, 0.0, 2e-6, 200e-9)
    sparse = np.arange(30) * 100e-9
    with pytest.raises(MeasureError, match="edges"):
        measure.frequency_error_ppm(sparse, 1e7, 0.0, 2e-6, 150e-9)
    with pytest.raises(MeasureError):
        measure.frequency_error_ppm(edges, 0.0, 0.0, 500e-9, 200e-9)


# power and charge

def test_power_sign_and_value():
    t = np.linspace(0, 10e-9, 101)
    assert measure.mean_power_mw(t, np.full(t.size, -2e-3), 1.8, 1e-9, 9e-9) == pytest.approx(3.6, rel=1e-12)
    assert measure.mean_power_mw(t, np.full(t.size, 2e-3), 1.8, 1e-9, 9e-9) == pytest.approx(-3.6, rel=1e-12)


def test_power_ramp_between_samples():
    t = np.linspace(0, 10e-9, 11)
    current = -1e-3 * t / 1e-9
    vdd = np.full(t.size, 1.71)
    t0, t1 = 2.5e-9, 7.25e-9
    expected = 1.71 * 1e-3 * (t0 + t1) / 2 / 1e-9 * 1e3
    assert measure.mean_power_mw(t, current, vdd, t0, t1) == pytest.approx(expected, rel=1e-12)


def test_power_fails():
    t = np.linspace(0, 10e-9, 11)
    i = np.full(t.size, -1e-3)
    with pytest.raises(MeasureError):
        measure.mean_power_mw(t, i, 1.8, 5e-9, 5e-9)
    with pytest.raises(MeasureError):
        measure.mean_power_mw(t, i, 1.8, 1e-9, 11e-9)
    with pytest.raises(MeasureError):
        measure.mean_power_mw(t, i, np.full(5, 1.8), 1e-9, 9e-9)


def test_charge_of_pulse():
    t = np.array([0, 1e-9, 1.01e-9, 2e-9, 2.01e-9, 3e-9])
    i = np.array([0, 0, 200e-6, 200e-6, 0, 0])
    assert measure.charge_between(t, i, [0, 3e-9]) == pytest.approx([202e-18], rel=1e-12)
    assert measure.charge_between(t, i, [0, 1.5e-9, 3e-9]) == pytest.approx([99e-18, 103e-18], rel=1e-12)
    assert measure.charge_between(t, i, [1e-9, 1.005e-9]) == pytest.approx([0.25e-18], rel=1e-12)
    assert measure.charge_between(t, -i, [0, 3e-9]) == pytest.approx([-202e-18], rel=1e-12)


def test_charge_fails():
    t = np.linspace(0, 3e-9, 4)
    i = np.ones(4)
    with pytest.raises(MeasureError):
        measure.charge_between(t, i, [0, 4e-9])
    with pytest.raises(MeasureError):
        measure.charge_between(t, i, [2e-9, 1e-9])
    with pytest.raises(MeasureError):
        measure.charge_between(t, i, [1e-9])


# sign of corrections

def test_wrong_signed_each_way():
    assert measure.wrong_signed([0.5], [-1.0], 0.1) == 0
    assert measure.wrong_signed([0.5], [1.0], 0.1) == 1
    assert measure.wrong_signed([-0.5], [1.0], 0.1) == 0
    assert measure.wrong_signed([-0.5], [-1.0], 0.1) == 1
    assert measure.wrong_signed([0.5], [0.0], 0.1) == 1
    assert measure.wrong_signed([0.05, -0.05], [1.0, -1.0], 0.1) == 0
    phases = [0.5, 0.5, -0.5, -0.5, 0.5, 0.05, -0.3]
    corrections = [-1, 1, 1, -1, 0, 1, 2]
    assert measure.wrong_signed(phases, corrections, 0.1) == 3


def test_wrong_signed_fails():
    with pytest.raises(MeasureError):
        measure.wrong_signed([0.5, 0.2], [1.0], 0.1)
    with pytest.raises(MeasureError):
        measure.wrong_signed([], [], 0.1)
    with pytest.raises(MeasureError):
        measure.wrong_signed([0.5], [1.0], -0.1)


# worst

@pytest.mark.parametrize("values, expected", [
    ([-3, 2], (-3.0, 0)),
    ([2, -3], (-3.0, 1)),
    ([1, -5, 4], (-5.0, 1)),
    ([4, -5, 1], (-5.0, 1)),
    ([-5, 1, 4], (-5.0, 0)),
    ([4, 1, -5], (-5.0, 2)),
])
def test_worst_both_orders(values, expected):
    assert measure.worst(values) == expected


def test_worst_key():
    assert measure.worst([-5, 4], key=lambda x: x) == (4.0, 1)
    assert measure.worst([4, -5], key=lambda x: -x) == (-5.0, 1)


def test_worst_fails():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])


# swing

def test_swing_around_reference():
    t = np.linspace(0, 10e-9, 11)
    reference = 0.80 + 0.01 * t / 1e-9
    offset = np.array([0.2, 0, 0.03, 0.06, 0, -0.02, -0.01, 0, 0, 0, -0.3])
    peak, high, low = measure.swing(t, reference + offset, reference, 1e-9, 9e-9)
    assert (peak, high, low) == pytest.approx((0.08, 0.06, -0.02), abs=1e-12)
    peak, high, low = measure.swing(t, 0.8 - offset, 0.8, 1e-9, 9e-9)
    assert (peak, high, low) == pytest.approx((0.08, 0.02, -0.06), abs=1e-12)


def test_swing_interpolates_ends():
    t = np.array([0.0, 1.0, 2.0])
    peak, high, low = measure.swing(t, [0.0, 1.0, 0.0], 0.0, 0.25, 0.5)
    assert (peak, high, low) == pytest.approx((0.25, 0.5, 0.25))


def test_swing_fails():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        measure.swing(t, np.zeros(11), np.zeros(10), 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        measure.swing(t, np.zeros(11), 0.8, 9e-9, 1e-9)


# offset of the reference edge

@pytest.mark.parametrize("e", [0.3, -0.45])
def test_mean_offset_periods(e):
    period = 1.036e-9
    tap = 5e-9 + np.arange(40) * 20e-9
    ref = tap + e * period + 0.01 * period * np.sin(np.arange(40))
    expected = e + 0.01 * np.mean(np.sin(np.arange(40)))
    assert measure.mean_offset_periods(ref, tap, period) == pytest.approx(expected, abs=1e-9)


def test_mean_offset_nearest_tap():
    tap = np.array([0.0, 20.0, 40.0, 60.0])
    assert measure.mean_offset_periods([29.0, 49.0], tap, 1.0, ref_period=20.0) == pytest.approx(9.0)
    assert measure.mean_offset_periods([31.0, 51.0], tap, 1.0, ref_period=20.0) == pytest.approx(-9.0)


def test_mean_offset_missing_pairs():
    period = 1.036e-9
    tap = 5e-9 + np.arange(40) * 20e-9
    ref = tap + 0.3 * period
    with pytest.raises(MeasureError, match="no tap"):
        measure.mean_offset_periods(ref, np.delete(tap, 17), period)
    with pytest.raises(MeasureError, match="no tap"):
        measure.mean_offset_periods(ref, tap[:30], period)
    with pytest.raises(MeasureError):
        measure.mean_offset_periods(ref[:1], tap, period)


# ngspice files

@pytest.mark.parametrize("name, single", [
    ("rc_pair.txt", False),
    ("rc_single.txt", True),
    ("rc_named.txt", True),
])
def test_read_wrdata_formats(name, single):
    waves = measure.read_wrdata(CASES / name, RC, single_scale=single)
    assert list(waves) == RC
    t, v = waves["v(in)"]
    assert t.size == 69 and t[0] == 0.0 and t[-1] == pytest.approx(1e-9)
    assert measure.crossings(t, v, 0.9, "rise") == pytest.approx([0.225e-9], abs=0.1e-12)
    assert measure.crossings(t, v, 0.9, "fall") == pytest.approx([0.725e-9], abs=0.1e-12)


def test_read_wrdata_same_in_both_layouts():
    pair = measure.read_wrdata(CASES / "rc_pair.txt", RC)
    single = measure.read_wrdata(CASES / "rc_single.txt", RC, single_scale=True)
    for name in RC:
        assert np.array_equal(pair[name][0], single[name][0])
        assert np.array_equal(pair[name][1], single[name][1])


def test_simulated_charge_and_power():
    waves = measure.read_wrdata(CASES / "rc_single.txt", RC, single_scale=True)
    t, current = waves["i(vin)"]
    _, out = waves["v(out)"]
    charge = measure.charge_between(t, -current, [0.0, 0.7e-9])[0]
    assert charge == pytest.approx(100e-15 * np.interp(0.7e-9, t, out), rel=1e-3)
    power = measure.mean_power_mw(t, current, 1.8, 0.25e-9, 0.7e-9)
    assert power > 0
    delivered = measure.charge_between(t, -current, [0.25e-9, 0.7e-9])[0]
    assert power * 1e-3 * 0.45e-9 == pytest.approx(1.8 * delivered, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty"),
    ("blank.txt", "empty"),
    ("text_middle.txt", r"text_middle.txt:3: not numeric"),
    ("nan.txt", r"nan.txt:2: non-finite"),
    ("short_row.txt", r"short_row.txt:2: 1 columns"),
    ("backwards.txt", r"backwards.txt:3: time not increasing"),
    ("one_row.txt", "1 data rows"),
])
def test_read_wrdata_garbled(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(CASES / name, ["v(out)"])


def test_read_wrdata_scale_mismatch():
    with pytest.raises(MeasureError, match="time column 3"):
        measure.read_wrdata(CASES / "scale_mismatch.txt", ["v(a)", "v(b)"])


def test_read_wrdata_column_count():
    with pytest.raises(MeasureError, match="6 columns, expected 4"):
        measure.read_wrdata(CASES / "rc_pair.txt", RC, single_scale=True)
    with pytest.raises(MeasureError, match="4 columns, expected 3"):
        measure.read_wrdata(CASES / "rc_single.txt", RC[:2], single_scale=True)
    with pytest.raises(MeasureError, match="4 columns, expected 6"):
        measure.read_wrdata(CASES / "rc_single.txt", RC)


def test_read_wrdata_header_names():
    with pytest.raises(MeasureError, match="header names"):
        measure.read_wrdata(CASES / "rc_named.txt", ["v(in)", "v(x)", "i(vin)"], single_scale=True)
    with pytest.raises(MeasureError, match="header"):
        measure.read_wrdata(CASES / "rc_named.txt", RC[:2], single_scale=True)
    with pytest.raises(MeasureError, match="distinct"):
        measure.read_wrdata(CASES / "rc_pair.txt", ["v(in)", "v(in)", "i(vin)"])


def test_read_wrdata_binary(tmp_path):
    path = tmp_path / "raw.bin"
    path.write_bytes(b"\x00\x01\x02\xff 1.0\n2.0 \xfe\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(out)"])


# lock point

def test_lock_point_known_line():
    late = np.array([-300, -200, -100, 0, 100]) * 1e-12
    charge = 0.2e-3 * (late - 140e-12)
    offset, gain = measure.lock_point(late, charge)
    assert offset == pytest.approx(140e-12, rel=1e-6)
    assert gain == pytest.approx(0.2e-3, rel=1e-6)
    offset, _ = measure.lock_point(late[::-1], -0.2e-3 * (140e-12 - late[::-1]))
    assert offset == pytest.approx(140e-12, rel=1e-6)


def test_lock_point_negative_offset():
    late = np.array([50, -20, 10, 80]) * 1e-12
    offset, gain = measure.lock_point(late, 0.1e-3 * (late + 30e-12))
    assert offset == pytest.approx(-30e-12, rel=1e-6)
    assert gain == pytest.approx(0.1e-3, rel=1e-6)


def test_lock_point_fails():
    with pytest.raises(MeasureError):
        measure.lock_point([1e-12, 2e-12, 3e-12], [3e-15, 2e-15, 1e-15])
    with pytest.raises(MeasureError):
        measure.lock_point([1e-12, 1e-12, 1e-12], [1e-15, 2e-15, 3e-15])
    with pytest.raises(MeasureError):
        measure.lock_point([1e-12, 2e-12], [1e-15, 2e-15])
    with pytest.raises(MeasureError):
        measure.lock_point([1e-12, 2e-12, float("nan")], [1e-15, 2e-15, 3e-15])
    with pytest.raises(MeasureError):
        measure.lock_point([1e-12, 2e-12, 3e-12], [1e-15, 2e-15])


def test_divided_edges_rebuild_an_even_clock():
    clock = 1e-9 * np.arange(0, 60)
    divider = clock[[0, 19, 39, 58]]
    counts = measure.division_counts(clock, divider)
    assert list(counts) == [19, 20, 19]
    assert measure.divided_edges(divider, counts) == pytest.approx(clock[:59], abs=1e-18)
    ppm, _ = measure.frequency_error_ppm(measure.divided_edges(divider, counts), 1e9, 0, 58e-9, 16e-9)
    assert ppm == pytest.approx(0, abs=1e-6)


def test_divided_edges_follow_a_slow_division():
    divider = np.array([0.0, 20e-9, 40.02e-9])
    edges = measure.divided_edges(divider, [20, 20])
    assert edges.size == 41
    assert edges[25] - edges[24] == pytest.approx(1.001e-9)
    assert edges[5] - edges[4] == pytest.approx(1e-9)


@pytest.mark.parametrize("counts", [[20], [20, 0], [20, 19.5], [20, 20, 20]])
def test_divided_edges_refuse_wrong_counts(counts):
    with pytest.raises(measure.MeasureError):
        measure.divided_edges([0.0, 20e-9, 40e-9], counts)


def test_divided_edges_refuse_unordered_edges():
    with pytest.raises(measure.MeasureError):
        measure.divided_edges([0.0, 40e-9, 20e-9], [20, 20])
