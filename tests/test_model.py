import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import modellib  # noqa: E402
from modellib import ModelError  # noqa: E402

F = np.logspace(3, 9, 601)
S = 2j * np.pi * F


# words and pump codes

def test_word_round_trip():
    assert modellib.frequency_word(19.3125) == 19 * 65536 + 20480
    assert modellib.word_ratio(19 * 65536 + 20480) == 19.3125


@pytest.mark.parametrize("bad", [10.99, 22.01, float("nan")])
def test_word_out_of_range_fails(bad):
    with pytest.raises(ModelError):
        modellib.frequency_word(bad)


def test_pump_code_nearest_product():
    assert modellib.pump_code(150e6, 19.3125) == 8
    assert modellib.pump_code(300e6, 19.3125) == 0
    assert modellib.pump_code(75e6, 19.3125) == 15
    assert modellib.pump_current(8) == pytest.approx(200e-6)
    # 143 MHz/V: 212.5 uA misses 30 A*Hz/V by less than 200 uA does
    assert modellib.pump_code(143e6, 19.3125) == 9


def test_pump_code_holds_loop_gain_over_n():
    # 113 MHz/V at N 11.0625: 152 uA holds I_CP K_VCO / N, code 4 (150 uA) against 13 without N
    assert modellib.pump_code(113e6, 11.0625) == 4
    # 150 MHz/V at N 11.0625: 114.6 uA, code 1; at N 22: 227.8 uA, code 10
    assert modellib.pump_code(150e6, 11.0625) == 1
    assert modellib.pump_code(150e6, 22.0) == 10


@pytest.mark.parametrize("bad", [0.0, -150e6, float("nan")])
def test_pump_code_rejects_bad_gain(bad):
    with pytest.raises(ModelError):
        modellib.pump_code(bad, 19.3125)


@pytest.mark.parametrize("bad", [10.5, 22.5, float("nan")])
def test_pump_code_rejects_bad_ratio(bad):
    with pytest.raises(ModelError):
        modellib.pump_code(150e6, bad)


def test_word_modulus_range():
    word = modellib.frequency_word(11.0625)
    assert modellib.word_modulus(11, word)
    assert modellib.word_modulus(7, word) and modellib.word_modulus(14, word)
    assert not modellib.word_modulus(6, word) and not modellib.word_modulus(15, word)
    # the reset word's moduli are not those of 11.0625
    assert not modellib.word_modulus(19, word) and not modellib.word_modulus(20, word)


def test_pump_current_rejects_code():
    with pytest.raises(ModelError):
        modellib.pump_current(16)


# printed figures

def test_parse_figures_last_value():
    text = "noise\nf0 = 1.5e9\nf0 = 2.5e9\n  i_up = 2.1e-4\n"
    assert modellib.parse_figures(text, ["f0", "i_up"]) == {"f0": 2.5e9, "i_up": 2.1e-4}


@pytest.mark.parametrize("text", ["f0 = \n", "f0 = abc\n", "f0 = nan\n", "g0 = 1\n", ""])
def test_parse_figures_missing_or_garbled_fails(text):
    with pytest.raises(ModelError):
        modellib.parse_figures(text, ["f0"])


# loop figures

def test_loop_resistor_is_first_order():
    icp, kvco, n, r = 200e-6, 150e6, 19.3125, 8.3e3
    figures = modellib.loop_figures(F, np.full(F.size, r + 0j), icp, kvco, n, t_ref=1e-15)
    expected = icp * kvco * r / (2 * np.pi * n)
    assert figures["unity_hz"] == pytest.approx(expected, rel=1e-3)
    assert figures["margin_deg"] == pytest.approx(90, abs=0.05)
    assert figures["closed_hz"] == pytest.approx(expected, rel=1e-3)


def test_loop_sampling_delay_costs_phase():
    icp, kvco, n, r = 200e-6, 150e6, 19.3125, 8.3e3
    figures = modellib.loop_figures(F, np.full(F.size, r + 0j), icp, kvco, n, t_ref=20e-9)
    delay = 360 * figures["unity_hz"] * 10e-9
    assert figures["margin_deg"] == pytest.approx(90 - delay, abs=0.05)


def test_loop_type_two_textbook():
    c, wn, zeta, n, icp = 67e-12, 2 * np.pi * 1e6, 1 / math.sqrt(2), 19.3125, 200e-6
    kvco = wn ** 2 * c * n / icp
    r = 2 * zeta / (wn * c)
    figures = modellib.loop_figures(F, r + 1 / (S * c), icp, kvco, n, t_ref=1e-15)
    assert figures["unity_hz"] == pytest.approx(1e6 * math.sqrt(1 + math.sqrt(2)), rel=2e-3)
    assert figures["closed_hz"] == pytest.approx(1e6 * math.sqrt(2 + math.sqrt(5)), rel=2e-3)
    assert figures["margin_deg"] == pytest.approx(math.degrees(math.atan(2 * zeta * 1.5538)), abs=0.1)


def test_loop_gain_doubled_moves_crossing():
    r = 8.3e3
    one = modellib.loop_figures(F, np.full(F.size, r + 0j), 100e-6, 150e6, 19.3125, t_ref=1e-15)
    two = modellib.loop_figures(F, np.full(F.size, r + 0j), 200e-6, 150e6, 19.3125, t_ref=1e-15)
    assert two["unity_hz"] / one["unity_hz"] == pytest.approx(2, rel=1e-3)


def test_loop_rejects_garbled_input():
    with pytest.raises(ModelError):
        modellib.loop_figures(F, np.ones(F.size - 1), 200e-6, 150e6, 19.3125)
    with pytest.raises(ModelError):
        modellib.loop_figures(F, np.full(F.size, np.nan + 0j), 200e-6, 150e6, 19.3125)
    with pytest.raises(ModelError):
        modellib.loop_figures(F, np.ones(F.size), -200e-6, 150e6, 19.3125)
    with pytest.raises(measure.MeasureError):
        modellib.loop_figures(F[::-1], np.ones(F.size), 200e-6, 150e6, 19.3125)


def test_loop_without_crossing_fails():
    with pytest.raises(ModelError):
        modellib.loop_figures(F, np.full(F.size, 1e-9 + 0j), 200e-6, 150e6, 19.3125)


def test_cp_load_from_two_impedances():
    sweep = {"frequency": F, "z_cp": 1 / (S * 1.85e-12), "z_cp_bare": 1 / (S * 1.4e-12)}
    assert modellib.cp_load(sweep) == pytest.approx(0.45e-12, rel=1e-6)


# oscillator fit

def make_fit(k1=0.2, k2=-0.05, k3=0.1):
    bands = list(1.3e9 * 0.97 ** np.arange(32))
    return modellib.Fit(1.8, bands, 0.85, k1, k2, k3, 0.6, 1.1, 8, 2e-4, 2e-4, 6.4e-15, 0, 0.01, 4e-9,
                        2.6e-10, 0, {"00": 0.7, "01": 0.85, "10": 1.0})


def test_fit_tuning_recovers_cubic():
    v = np.array([0.6, 0.7, 0.85, 1.0, 1.1])
    x = v - 0.85
    f = 1e9 * (1 + 0.2 * x - 0.05 * x ** 2 + 0.1 * x ** 3)
    assert modellib.fit_tuning(v, f, 0.85, 1e9) == pytest.approx([0.2, -0.05, 0.1], abs=1e-9)


def test_fit_tuning_rejects_few_or_bad_points():
    with pytest.raises(measure.MeasureError):
        modellib.fit_tuning([0.6, 0.85, 1.1], [1e9, 1e9, 1e9], 0.85, 1e9)
    with pytest.raises(ModelError):
        modellib.fit_tuning([0.6, 0.7, 0.85, 1.1], [1e9, -1e9, 1e9, 1e9], 0.85, 1e9)


def test_lock_point_of_linear_band():
    fit = make_fit(k1=0.2, k2=0, k3=0)
    f0 = fit.bands[3]
    vlock, slope = modellib.lock_point(fit, 3, f0 * 1.02)
    assert vlock == pytest.approx(0.85 + 0.1, abs=1e-4)
    assert slope == pytest.approx(0.2 * f0, rel=1e-6)


def test_lock_point_outside_band_fails():
    fit = make_fit()
    with pytest.raises(ModelError):
        modellib.lock_point(fit, 3, fit.bands[3] * 1.5)


def test_frequency_held_linear_outside_window():
    fit = make_fit()
    inside = fit.frequency(0, 1.1)
    assert fit.frequency(0, 1.2) == pytest.approx(inside + fit.bands[0] * 0.2 * 0.1)


def test_search_threshold_half_band_below_target():
    word = modellib.frequency_word(19.3125)
    assert modellib.search_threshold(word, 40) == pytest.approx(965.625e6 * (1 - 1215 / 49440))
    assert modellib.search_threshold(word, 10) == pytest.approx(965.625e6 * (1 - 303 / 12360))
    low = modellib.search_threshold(modellib.frequency_word(11.0), 40) / 550e6
    high = modellib.search_threshold(modellib.frequency_word(22.0), 40) / 1.1e9
    assert 1 - low == pytest.approx(0.0141, abs=2e-4)
    assert 1 - high == pytest.approx(0.0282, abs=2e-4)
    with pytest.raises(ModelError):
        modellib.search_threshold(word, 20)


def test_choose_band_centres_lock_point():
    bands = 1.3e9 * 0.95 ** np.arange(32)
    word = modellib.frequency_word(19.3125)
    threshold = modellib.search_threshold(word, 40)
    # band 9 just above the threshold is kept, although it is below the target
    bands_above = bands * threshold * 1.001 / bands[9]
    assert bands_above[9] < 965.625e6
    assert modellib.choose_band(bands_above, word) == 9
    # just below it, the faster band 8 is kept
    assert modellib.choose_band(bands * threshold * 0.999 / bands[9], word) == 8
    assert modellib.choose_band(bands * 0.1, word) == 0
    assert modellib.choose_band(bands * 10, word) == 31
    with pytest.raises(ModelError):
        modellib.choose_band(bands[::-1], word)
    with pytest.raises(measure.MeasureError):
        modellib.choose_band(bands[:31], word)
    with pytest.raises(ModelError):
        modellib.choose_band(1.3e9 * 0.95 ** np.arange(33), word)


def test_band_centre_matches_logic():
    text = (modellib.ROOT / "rtl/band_search.sv").read_text()
    assert f"parameter int CENTRE = {modellib.BAND_CENTRE}" in text


# responses

def test_frequency_ppm_known_offset():
    t = np.linspace(0, 2e-6, 20001)
    phase = 965.625e6 * (1 + 50e-6) * t
    _, ppm = modellib.frequency_ppm(t, phase, 965.625e6, 320e-9)
    assert ppm == pytest.approx(np.full(ppm.size, 50.0), abs=1e-6)
    _, ppm = modellib.frequency_ppm(t, 965.625e6 * (1 - 50e-6) * t, 965.625e6, 320e-9)
    assert ppm == pytest.approx(np.full(ppm.size, -50.0), abs=1e-6)


def test_frequency_ppm_short_record_fails():
    t = np.linspace(0, 500e-9, 501)
    with pytest.raises(ModelError):
        modellib.frequency_ppm(t, 1e9 * t, 1e9, 320e-9)


def test_settled_at_last_excursion():
    times = np.arange(10) * 1e-6
    assert modellib.settled_at(times, [500, 20, 150, 30, 10, 0, 0, 0, 0, 0], 100, 2e-6) == 3e-6
    assert modellib.settled_at(times, [150, 20, 500, 30, 10, 0, 0, 0, 0, 0], 100, 2e-6) == 3e-6
    assert modellib.settled_at(times, [-150, 20, 0, 0, -101, 0, 0, 0, 0, 0], 100, 2e-6) == pytest.approx(5e-6)


def test_settled_at_fails_without_margin():
    times = np.arange(10) * 1e-6
    with pytest.raises(ModelError):
        modellib.settled_at(times, [0] * 8 + [200, 0], 100, 2e-6)
    with pytest.raises(ModelError):
        modellib.settled_at(times, [0] * 9 + [200], 100, 2e-6)


def step_response(t, scale):
    return 0.8 + scale * 0.01 * np.exp(-t / 300e-9) * np.sin(2 * np.pi * t / 600e-9)


def test_agreement_identical_is_zero():
    t = np.linspace(0, 2e-6, 20001)
    v = step_response(t, 1)
    assert modellib.agreement_pct(t, v, t, v, 0, 2e-6) == pytest.approx(0, abs=1e-9)


def test_agreement_scaled_response():
    t = np.linspace(0, 2e-6, 20001)
    base = step_response(t, 1)
    model = step_response(t, 1.2)
    value = modellib.agreement_pct(t, model, t, base, 0, 2e-6)
    means = modellib.cycle_means(t, base, 0, 2e-6, 20e-9) - 0.8
    rms_over_peak = np.sqrt(np.mean(means ** 2)) / np.max(np.abs(means))
    assert value == pytest.approx(20 * rms_over_peak, rel=1e-3)
    # the transistor response sets the scale, so the two orders differ by the ratio of peaks
    swapped = modellib.agreement_pct(t, base, t, model, 0, 2e-6)
    assert swapped == pytest.approx(value / 1.2, rel=1e-3)


def test_agreement_ignores_ripple_and_start_level():
    t = np.linspace(0, 2e-6, 200001)
    base = step_response(t, 1)
    rippled = base + 0.05 + 0.03 * np.sin(2 * np.pi * 50e6 * t)
    assert modellib.agreement_pct(t, rippled, t, base, 0, 2e-6) < 0.5


def test_agreement_baseline_before_the_first_comparison():
    t = np.linspace(-100e-9, 2e-6, 210001)
    base = np.where(t < 0, 0.8, step_response(t, 1))
    dipped = base - 0.002 * (np.abs(t) < 2e-9)
    assert modellib.agreement_pct(t, dipped, t, base, 0, 2e-6) > 5
    assert modellib.agreement_pct(t, dipped, t, base, 0, 2e-6, baseline=-50e-9) < 0.5
    assert modellib.agreement_pct(t, base, t, dipped, 0, 2e-6, baseline=-50e-9) < 0.5
    with pytest.raises(ModelError):
        modellib.agreement_pct(t, base, t, base, 0, 2e-6, baseline=10e-9)
    with pytest.raises(ModelError):
        modellib.agreement_pct(t, base, t, base, 0, 2e-6, baseline=-200e-9)


def test_agreement_rejects_flat_or_garbled():
    t = np.linspace(0, 2e-6, 2001)
    flat = np.full(t.size, 0.8)
    with pytest.raises(ModelError):
        modellib.agreement_pct(t, step_response(t, 1), t, flat, 0, 2e-6)
    bad = step_response(t, 1)
    bad[100] = np.nan
    with pytest.raises(measure.MeasureError):
        modellib.agreement_pct(t, bad, t, step_response(t, 1), 0, 2e-6)
    with pytest.raises(measure.MeasureError):
        modellib.agreement_pct(t, step_response(t, 1), t, step_response(t, 1), 0, 3e-6)


def test_cycle_means_of_sine_plus_level():
    t = np.linspace(0, 200e-9, 20001)
    v = 0.5 + np.sin(2 * np.pi * 50e6 * t)
    assert modellib.cycle_means(t, v, 0, 200e-9, 20e-9) == pytest.approx(np.full(10, 0.5), abs=1e-6)


def test_modulator_log_skips_unknown_reset_rows(tmp_path):
    path = tmp_path / "logic.txt"
    path.write_text("0.000000 x x x\n0.000020 19 32 0\n27.5 19 22 -20480\n40.25 20 12 -40960\n")
    rows = modellib.modulator_log(path)
    assert rows.shape == (3, 4)
    assert rows[1, 0] == pytest.approx(27.5e-9)
    assert list(rows[2, 1:]) == [20, 12, -40960]
    assert rows[2, 3] / 65536 == pytest.approx(-0.625)


@pytest.mark.parametrize("text", ["1.0 19 32\n2.0 19 32 0\n3.0 19 32 0\n", "2.0 x 32 0\n3.0 19 32 0\n4.0 19 32 0\n",
                                  "0.1 19 32 0\n", "t 19 32 0\n2.0 19 32 0\n3.0 19 32 0\n", ""])
def test_modulator_log_garbled_or_short_fails(tmp_path, text):
    path = tmp_path / "logic.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        modellib.modulator_log(path)
    with pytest.raises(ModelError):
        modellib.modulator_log(tmp_path / "missing.txt")


def test_edge_error_takes_the_division_before_the_edge(tmp_path):
    path = tmp_path / "logic.txt"
    path.write_text("0.000000 x x x\n0.000020 19 32 0\n27.5 19 22 -20480\n40.25 20 12 -40960\n")
    assert modellib.edge_error(path, 30e-9) == pytest.approx(-0.3125)
    assert modellib.edge_error(path, 41e-9, word=19.3125 * 65536) == pytest.approx(-0.625)
    with pytest.raises(ModelError):
        modellib.edge_error(path, 41e-9, word=12 * 65536)
    with pytest.raises(ModelError):
        modellib.edge_error(path, 0.0)


# drift of the free-running oscillator

def test_worst_drift_keeps_sign_in_both_orders():
    assert modellib.worst_drift({"supply": -0.078, "temperature": 0.034}) == pytest.approx(-0.078)
    assert modellib.worst_drift({"supply": 0.034, "temperature": -0.078}) == pytest.approx(-0.078)
    assert modellib.worst_drift({"supply": 0.024, "temperature": -0.033}) == pytest.approx(-0.033)


def test_worst_drift_fails_on_missing_or_garbled():
    with pytest.raises(ModelError):
        modellib.worst_drift({"supply": 0.02})
    with pytest.raises(modellib.measure.MeasureError):
        modellib.worst_drift({"supply": float("nan"), "temperature": 0.01})


def drift_record(vctrl_dip=0.0, lock_drop=False, ppm_end=20.0):
    t = np.linspace(0, 20e-6, 2001)
    vctrl = 0.85 - vctrl_dip * np.exp(-((t - 15e-6) / 1e-6) ** 2)
    lock = np.where(t > 5e-6, 1.0, 0.0)
    if lock_drop:
        lock[(t > 16e-6) & (t < 16.2e-6)] = 0.0
    ends = t[::10]
    ppm = np.where(ends > 14e-6, 60.0, 500.0)
    ppm[(ends > 14.45e-6) & (ends < 14.65e-6)] = -80.0
    ppm[ends >= 19.5e-6] = ppm_end
    return {"t": t, "vctrl": vctrl, "lock": lock, "vint": np.full(t.size, 0.9), "ppm_t": ends, "ppm": ppm}


def test_drift_figures_worst_after_the_start():
    figures = modellib.drift_figures(drift_record(), 12e-6)
    assert figures["ppm_worst"] == pytest.approx(500.0)
    figures = modellib.drift_figures(drift_record(), 14.05e-6)
    assert figures["ppm_worst"] == pytest.approx(80.0)
    assert figures["held"]
    assert figures["vctrl_min"] == pytest.approx(0.85)


def test_drift_figures_lose_lock_on_window_flag_or_end():
    assert not modellib.drift_figures(drift_record(vctrl_dip=0.3), 12e-6)["held"]
    assert modellib.drift_figures(drift_record(vctrl_dip=0.2), 12e-6)["vctrl_min"] == pytest.approx(0.65, abs=1e-3)
    assert not modellib.drift_figures(drift_record(lock_drop=True), 12e-6)["held"]
    assert not modellib.drift_figures(drift_record(ppm_end=150.0), 12e-6)["held"]


def test_drift_figures_fail_on_a_start_outside_the_record():
    with pytest.raises(ModelError):
        modellib.drift_figures(drift_record(), 19.5e-6)
    with pytest.raises(ModelError):
        modellib.drift_figures(drift_record(), -1e-6)


# subcircuit ports

RING = ["vdd", "vss", "vctrl", "band4", "band3", "band2", "band1", "band0", "iref", "out", "pbias"]


def test_subckt_ports_with_continuation_and_case():
    text = (".subckt pfd vdd vss ref div\n+ dnoff up upb dn dnb\nx1 a b c inv\n.ends\n"
            ".SUBCKT ring " + " ".join(RING) + " hold\n.ends\n")
    assert modellib.subckt_ports(text, "pfd") == ["vdd", "vss", "ref", "div", "dnoff", "up", "upb", "dn", "dnb"]
    assert modellib.subckt_ports(text, "ring") == RING + ["hold"]


@pytest.mark.parametrize("text", ["", ".subckt ringx a b\n", ".subckt ring\n", ".subckt ring a b w=1\n"])
def test_subckt_ports_missing_or_garbled_fails(text):
    with pytest.raises(ModelError):
        modellib.subckt_ports(text, "ring")


def test_connect_ties_hold_only_where_present():
    nodes = [f"n{k}" for k in range(len(RING))]
    assert modellib.connect("xr", "ring", RING, RING, nodes, "vdd") == "xr " + " ".join(nodes) + " ring"
    assert modellib.connect("xr", "ring", RING + ["hold"], RING, nodes, "vdd") == "xr " + " ".join(nodes) + " vdd ring"


def test_connect_rejects_other_ports():
    nodes = [f"n{k}" for k in range(len(RING))]
    with pytest.raises(ModelError):
        modellib.connect("xr", "ring", ["hold"] + RING, RING, nodes, "vdd")
    with pytest.raises(ModelError):
        modellib.connect("xr", "ring", RING + ["hold", "en"], RING, nodes, "vdd")
    with pytest.raises(ModelError):
        modellib.connect("xr", "ring", RING, RING, nodes[:-1], "vdd")


# ring start

def test_clock_start_after_the_last_gap():
    early = [20e-9, 60e-9, 250e-9]
    steady = 1.1e-6 + np.arange(200) * 1e-9
    start, frequency = modellib.clock_start(np.concatenate([early, steady]), steady[-1] + 0.5e-9)
    assert start == pytest.approx(1.1e-6)
    assert frequency == pytest.approx(1e9, rel=1e-9)
    # a slow clock speeding up counts from its first period within twice the final
    slowing = 1e-6 + np.cumsum(np.concatenate([[4e-9, 3e-9, 2.5e-9, 1.9e-9], np.full(100, 1e-9)]))
    assert modellib.clock_start(slowing, slowing[-1])[0] == pytest.approx(slowing[2])


def test_clock_start_without_gap_is_the_first_edge():
    edges = 0.3e-6 + np.arange(100) * 1.5e-9
    assert modellib.clock_start(edges, edges[-1])[0] == pytest.approx(0.3e-6)


def test_clock_start_fails_on_stop_few_edges_or_garbled():
    edges = 1e-6 + np.arange(100) * 1e-9
    with pytest.raises(ModelError):
        modellib.clock_start(edges, edges[-1] + 50e-9)
    with pytest.raises(ModelError):
        modellib.clock_start(np.concatenate([[0.1e-6], 1e-6 + np.arange(20) * 1e-9]), 1.02e-6)
    with pytest.raises(measure.MeasureError):
        modellib.clock_start(edges[::-1], 2e-6)
    with pytest.raises(measure.MeasureError):
        modellib.clock_start(np.append(edges, np.nan), 2e-6)


# the loop's close

def test_after_close_least_vctrl_from_the_fall():
    t = np.linspace(0, 10e-6, 10001)
    hold = np.where((t > 0.2e-6) & (t < 4e-6), 1.0, 0.0)
    vctrl = 0.85 - 0.3 * np.exp(-((t - 4.5e-6) / 0.2e-6) ** 2) - 0.5 * np.exp(-((t - 1e-6) / 0.1e-6) ** 2)
    close, least = modellib.after_close(t, hold, vctrl, 10e-6)
    assert close == pytest.approx(4e-6, abs=2e-9)
    assert least == pytest.approx(0.55, abs=1e-4)
    assert modellib.after_close(t, hold, vctrl, 4.2e-6)[1] == pytest.approx(0.85 - 0.3 * math.exp(-2.25), abs=1e-3)


def test_after_close_fails_without_fall_or_on_garbled():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(ModelError):
        modellib.after_close(t, np.zeros(t.size), np.ones(t.size), 10e-6)
    with pytest.raises(ModelError):
        modellib.after_close(t, np.where(t > 1e-6, 1.0, 0.0), np.ones(t.size), 10e-6)
    with pytest.raises(ModelError):
        modellib.after_close(t, np.where(t < 5e-6, 1.0, 0.0), np.ones(t.size), 4e-6)
    with pytest.raises(ModelError):
        modellib.after_close(t, np.where(t < 5e-6, 1.0, 0.0), np.ones(t.size - 1), 10e-6)


# margin against loop gain

def lead_lag(c1, c2, r):
    return 1 / (S * c1 + 1 / (r + 1 / (S * c2)))


def peak_gain(c1, c2, r, icp, kvco, n):
    omega = math.sqrt((1 / (r * c2)) * ((c1 + c2) / (r * c1 * c2)))
    s = 1j * omega
    z = 1 / (s * c1 + 1 / (r + 1 / (s * c2)))
    return 1 / abs(icp * kvco * z / (n * s))


@pytest.mark.parametrize("c1, c2", [(1.4e-12, 67.2e-12), (0.7e-12, 67.2e-12), (2.8e-12, 67.2e-12)])
def test_margin_peak_of_lead_lag(c1, c2):
    r, icp, kvco, n = 8.3e3, 200e-6, 150e6, 19.3125
    peak = modellib.margin_peak(F, lead_lag(c1, c2, r), icp, kvco, n, t_ref=1e-15, low=0.1, high=10, points=801)
    b = 1 + c2 / c1
    assert peak["margin_deg"] == pytest.approx(math.degrees(math.asin((b - 1) / (b + 1))), abs=0.05)
    assert peak["gain"] == pytest.approx(peak_gain(c1, c2, r, icp, kvco, n), rel=0.02)


def test_margin_peak_at_the_scan_end_fails():
    with pytest.raises(ModelError):
        modellib.margin_peak(F, 8.3e3 + 1 / (S * 67e-12), 200e-6, 150e6, 19.3125, t_ref=1e-15)


# tuning curve points

def test_tuning_points_keep_presets_and_spread():
    first = modellib.tuning_points({"00": 0.6993, "01": 0.85, "10": 0.9994}, (0.60, 1.10))
    assert first == pytest.approx([0.60, 0.6993, 0.725, 0.85, 0.975, 0.9994, 1.10])
    wide = modellib.tuning_points({"00": 0.5993, "01": 0.85, "10": 1.0994}, (0.60, 1.10))
    assert wide == pytest.approx([0.5993, 0.725, 0.85, 0.975, 1.0994])


def test_tuning_points_need_every_preset():
    with pytest.raises(KeyError):
        modellib.tuning_points({"00": 0.6, "10": 1.1}, (0.60, 1.10))
