import math
import re
import shutil
import subprocess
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

PRESETS = {"00": 0.6, "01": 0.85, "10": 1.1}


def make_fit(gain=0.2, curvature=-0.05, k3=0.1):
    bands = list(1.3e9 * 0.97 ** np.arange(32))
    gains = list(gain * (1 + 0.02 * np.arange(32)))
    curvatures = list(np.full(32, curvature))
    return modellib.Fit(vdd=1.8, bands=bands, gains=gains, curvatures=curvatures, vref=0.85, k3=k3, vlow=0.6,
                        vhigh=1.1, icp_code=8, i_up=2e-4, i_dn=2e-4, q_lsb=6.4e-15, q_offset=0, trim_step=0.01,
                        window=4e-9, pfd_pulse=2.6e-10, c_cp_load=0, vpre=dict(PRESETS))


def test_fit_tuning_recovers_cubic():
    v = np.array([0.6, 0.7, 0.85, 1.0, 1.1])
    x = v - 0.85
    f = 1e9 * (1 + 0.2 * x - 0.05 * x ** 2 + 0.1 * x ** 3)
    assert modellib.fit_tuning(v, f, 0.85, 1e9) == pytest.approx([0.2, -0.05, 0.1], abs=1e-9)


def test_fit_tuning_with_cubic_held():
    v = np.array([0.6, 0.85, 1.1])
    x = v - 0.85
    f = 1e9 * (1 + 0.3 * x + 0.12 * x ** 2 - 0.2 * x ** 3)
    assert modellib.fit_tuning(v, f, 0.85, 1e9, k3=-0.2) == pytest.approx([0.3, 0.12, -0.2], abs=1e-9)
    # the cubic term held at the wrong sign moves the gain by 2 k3 x^2
    assert modellib.fit_tuning(v, f, 0.85, 1e9, k3=0.2)[0] == pytest.approx(0.3 - 0.4 * 0.25 ** 2, abs=1e-9)


def test_fit_tuning_rejects_few_or_bad_points():
    with pytest.raises(measure.MeasureError):
        modellib.fit_tuning([0.6, 0.85, 1.1], [1e9, 1e9, 1e9], 0.85, 1e9)
    with pytest.raises(measure.MeasureError):
        modellib.fit_tuning([0.6, 0.85], [1e9, 1e9], 0.85, 1e9, k3=0.0)
    with pytest.raises(ModelError):
        modellib.fit_tuning([0.6, 0.7, 0.85, 1.1], [1e9, -1e9, 1e9, 1e9], 0.85, 1e9)
    with pytest.raises(measure.MeasureError):
        modellib.fit_tuning([0.6, 0.85, 1.1], [1e9, 1e9, 1e9], 0.85, 1e9, k3=float("nan"))


def band_table(gains, curvatures, k3, presets=(0.6, 0.85, 1.1)):
    centre = 1.3e9 * 0.97 ** np.arange(32)
    x = np.array(presets)[:, None] - 0.85
    return centre, centre * (1 + gains * x + curvatures * x ** 2 + k3 * x ** 3)


def test_fit_bands_recovers_each_band():
    gains = 0.2 + 0.15 * (np.arange(32) < 4)
    curvatures = np.linspace(0.15, 0.06, 32)
    centre, table = band_table(gains, curvatures, -0.18)
    bands, fitted_gains, fitted_curvatures = modellib.fit_bands([0.6, 0.85, 1.1], table, 0.85, -0.18)
    assert bands == pytest.approx(centre, rel=1e-12)
    assert fitted_gains == pytest.approx(gains, abs=1e-9)
    assert fitted_curvatures == pytest.approx(curvatures, abs=1e-9)


def test_fit_bands_rejects_garbled_table():
    _, table = band_table(np.full(32, 0.2), np.zeros(32), 0.0)
    with pytest.raises(ModelError):
        modellib.fit_bands([0.6, 0.85, 1.1], table[:, :31], 0.85, 0.0)
    with pytest.raises(ModelError):
        modellib.fit_bands([0.6, 0.85, 1.1], table, 0.8, 0.0)
    bad = table.copy()
    bad[1, 7] = np.nan
    with pytest.raises(ModelError):
        modellib.fit_bands([0.6, 0.85, 1.1], bad, 0.85, 0.0)
    with pytest.raises(measure.MeasureError):
        modellib.fit_bands([1.1, 0.85, 0.6], table, 0.85, 0.0)


def test_frequency_follows_each_band():
    fit = make_fit(gain=0.2, curvature=0.1, k3=-0.2)
    for band in (0, 17, 31):
        f = fit.frequency(band, [0.6, 0.85, 1.1])
        gain = 0.2 * (1 + 0.02 * band)
        expected = fit.bands[band] * (1 + gain * np.array([-0.25, 0, 0.25]) + 0.1 * 0.0625
                                      * np.array([1, 0, 1]) - 0.2 * np.array([-1, 0, 1]) * 0.25 ** 3)
        assert f == pytest.approx(expected, rel=1e-12)
    with pytest.raises(ModelError):
        fit.frequency(32, 0.85)


def test_frequency_held_linear_outside_window():
    fit = make_fit()
    gain = fit.gains[5]
    assert fit.frequency(5, 1.2) == pytest.approx(fit.frequency(5, 1.1) + fit.bands[5] * gain * 0.1)
    assert fit.frequency(5, 0.4) == pytest.approx(fit.frequency(5, 0.6) - fit.bands[5] * gain * 0.2)


def test_lock_point_slope_of_its_band():
    fit = make_fit(gain=0.2, curvature=0, k3=0)
    for band in (3, 20):
        f0 = fit.bands[band]
        gain = fit.gains[band]
        vlock, slope = modellib.lock_point(fit, band, f0 * (1 + gain * 0.1))
        assert vlock == pytest.approx(0.95, abs=1e-4)
        assert slope == pytest.approx(gain * f0, rel=1e-6)


def test_lock_point_with_curvature():
    fit = make_fit(gain=0.25, curvature=0.12, k3=0)
    f0, gain = fit.bands[9], fit.gains[9]
    vlock, slope = modellib.lock_point(fit, 9, f0 * (1 + gain * 0.1 + 0.12 * 0.01))
    assert vlock == pytest.approx(0.95, abs=1e-4)
    assert slope == pytest.approx(f0 * (gain + 2 * 0.12 * 0.1), rel=1e-5)


def test_lock_point_beyond_the_window():
    # a band that starts above the target at the window's low end locks below it, at the band's gain
    fit = make_fit(gain=0.2, curvature=0, k3=0)
    f0, gain = fit.bands[6], fit.gains[6]
    vlock, slope = modellib.lock_point(fit, 6, f0 * (1 - gain * 0.3))
    assert vlock == pytest.approx(0.55, abs=1e-4)
    assert slope == pytest.approx(gain * f0, rel=1e-6)


def test_lock_point_outside_band_fails():
    fit = make_fit()
    with pytest.raises(ModelError):
        modellib.lock_point(fit, 3, fit.bands[3] * 1.5)
    fit = make_fit(gain=0.2, curvature=-3.0, k3=0)
    with pytest.raises(ModelError):
        modellib.lock_point(fit, 3, fit.bands[3])


def test_model_lines_carry_each_band():
    if not modellib.VVP.exists():
        pytest.skip("build/model/pll_cosim.vvp not built")
    fit = make_fit(gain=0.2, curvature=0.07, k3=-0.18)
    text = "\n".join(modellib.model_lines(fit, [], 1e-6))
    values = dict(re.findall(r"\b([a-z]+\d*)=([-+0-9.e]+)", text))
    for band in (0, 13, 31):
        assert float(values[f"fband{band}"]) == pytest.approx(fit.bands[band], rel=1e-7)
        assert float(values[f"kband{band}"]) == pytest.approx(fit.gains[band], rel=1e-6)
        assert float(values[f"cband{band}"]) == pytest.approx(0.07, rel=1e-6)
    assert float(values["k3"]) == pytest.approx(-0.18, rel=1e-6)
    assert "k1=" not in text
    fit.gains = fit.gains[:31]
    with pytest.raises(ModelError):
        modellib.model_lines(fit, [], 1e-6)


def test_model_parameters_match_verilog_a():
    text = (modellib.ROOT / "model/vco.va").read_text()
    for name in ("fband", "kband", "cband"):
        assert all(f"parameter real {name}{band} " in text for band in range(32))
        assert all(f"{name} = {name}{band};" in text for band in range(32))
    assert "fband*(1 + kband*x + cband*x*x + k3*x*x*x)" in text


@pytest.mark.parametrize("band, vctrl", [(3, 0.7), (20, 1.3)])
def test_verilog_a_runs_at_fit_frequency(tmp_path, band, vctrl):
    if not modellib.OSDI.exists() or shutil.which("ngspice") is None:
        pytest.skip("build/model/vco.osdi not built or no ngspice")
    fit = make_fit(gain=0.3, curvature=0.12, k3=-0.2)
    fit.gains[20], fit.curvatures[20] = 0.21, 0.06
    lines = modellib.model_lines(fit, [], 1e-6) if modellib.VVP.exists() else None
    model = [line for line in (lines or []) if line.startswith((".model ring_osc", "+ "))][:5]
    if not model:
        pytest.skip("build/model/pll_cosim.vvp not built")
    deck = ["vco alone", *model, "nvco vctrl band4 band3 band2 band1 band0 out vslow ring_osc",
            f"vctrl vctrl 0 {vctrl}", f"vslow vslow 0 {fit.slow_held}", "rout out 0 1meg"]
    deck += [f"vband{bit} band{bit} 0 {level}" for bit, level in zip("43210", modellib.bits(band, 5))]
    deck += [".control", f"pre_osdi {modellib.OSDI}", "tran 1p 60n", f"wrdata {tmp_path}/out.txt v(out)", ".endc",
             ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", str(tmp_path / "deck.sp")], capture_output=True, check=True, timeout=120)
    edges = measure.crossings(*measure.read_wrdata(tmp_path / "out.txt", ["out"])["out"], 0.5, "rise")
    assert (edges.size - 1) / (edges[-1] - edges[0]) == pytest.approx(fit.frequency(band, vctrl), rel=1e-5)


def test_save_and_load_fit(tmp_path):
    fit = make_fit(gain=0.23, curvature=0.08, k3=-0.15)
    path = tmp_path / "fit.json"
    modellib.save_fit(path, fit, corner="ss", bias={"iref_cp": 1e-5}, word=11.5)
    loaded, extra = modellib.load_fit(path)
    assert loaded == fit
    assert extra == {"corner": "ss", "bias": {"iref_cp": 1e-5}, "word": 11.5}
    assert loaded.frequency(7, 0.93) == pytest.approx(fit.frequency(7, 0.93), rel=1e-15)


@pytest.mark.parametrize("text", ["", "{", '{"corner": "tt"}', '{"fit": {"vdd": 1.8}}', "[1, 2]"])
def test_load_fit_garbled_fails(tmp_path, text):
    path = tmp_path / "fit.json"
    path.write_text(text)
    with pytest.raises(ModelError):
        modellib.load_fit(path)
    with pytest.raises(ModelError):
        modellib.load_fit(tmp_path / "missing.json")


def test_load_fit_short_band_list_fails(tmp_path):
    fit = make_fit()
    fit.curvatures = fit.curvatures[:30]
    path = tmp_path / "fit.json"
    modellib.save_fit(path, fit)
    with pytest.raises(ModelError):
        modellib.load_fit(path)


# the logic's count

def test_count_constants_match_logic():
    text = (modellib.ROOT / "rtl/band_search.sv").read_text()
    assert f"parameter int KVCO_CYCLES = {modellib.COUNT_CYCLES}" in text
    assert f"localparam int PUMP_RATIO = {modellib.PUMP_RATIO}" in text


def test_count_code_at_the_nominal_gain():
    word = modellib.frequency_word(19.3125)
    # 150 MHz/V over the 0.5 V between the presets at 1.8 V: 200 uA, code 8, as pump_code gives
    assert modellib.count_code(75e6, word) == 8 == modellib.pump_code(150e6, 19.3125)
    # twice the chord halves the current: 100 uA, code 0; half the chord asks for 400 uA, past code 15
    assert modellib.count_code(150e6, word) == 0
    assert modellib.count_code(37.5e6, word) == 15
    assert modellib.count_code(0.0, word) == 8
    assert modellib.count_code(-5e6, word) == 8


def test_count_code_rounds_at_the_middle_current():
    word = modellib.frequency_word(19.3125)
    # code 8 and 9 meet at 206.25 uA: the chord that asks for it
    boundary = 75e6 * 200 / 206.25 * (1236 / 64) / 19.3125
    assert modellib.count_code(boundary * 1.001, word) == 8
    assert modellib.count_code(boundary * 0.999, word) == 9


def test_count_code_follows_the_word():
    # the same chord at N 11.0 asks for 11/19.3125 of the current: 113.9 uA, code 1
    assert modellib.count_code(75e6, modellib.frequency_word(11.0)) == 1
    assert modellib.count_code(75e6, modellib.frequency_word(22.0)) == 10
    with pytest.raises(ModelError):
        modellib.count_code(75e6, 10 * 65536)
    with pytest.raises(measure.MeasureError):
        modellib.count_code(float("nan"), modellib.frequency_word(11.0))


def choice_fit(target, low_share, gain):
    """Fit whose band 9 is kept by the search for target (its middle tap 1 % below it) and whose
    chord starts at target * low_share."""
    fit = make_fit(gain=gain, curvature=0, k3=0)
    centre = target * 0.99
    fit.bands = list(centre * 1.04 ** (9 - np.arange(32)))
    fit.gains = list(np.full(32, gain))
    # the low preset sits 0.25 V below vref
    fit.gains[9] = (1 - target * low_share / centre) / 0.25
    return fit


def test_logic_choice_keeps_the_band_inside_its_chord():
    word = modellib.frequency_word(19.3125)
    target = modellib.F_REF * 19.3125
    fit = choice_fit(target, 0.95, 0.2)
    choice = modellib.logic_choice(fit, word)
    assert (choice["search_band"], choice["band"]) == (9, 9)
    assert choice["difference"] == pytest.approx(fit.bands[9] * fit.gains[9] * 0.5, rel=1e-9)
    assert choice["code"] == modellib.count_code(choice["difference"], word)


def test_logic_choice_steps_toward_the_target():
    word = modellib.frequency_word(19.3125)
    target = modellib.F_REF * 19.3125
    # the band starts above the target at the low preset: one band slower
    fit = choice_fit(target, 1.002, 0.2)
    choice = modellib.logic_choice(fit, word)
    assert (choice["search_band"], choice["band"]) == (9, 10)
    # the band ends below the target at the high preset: one band faster
    fit = choice_fit(target, 0.95, 0.2)
    fit.gains[9] = 0.03
    fit.bands[9] = target * 0.99
    fit.curvatures[9] = 0.0
    choice = modellib.logic_choice(fit, word)
    assert (choice["search_band"], choice["band"]) == (9, 8)
    # the code still comes from the searched band's chord
    assert choice["code"] == modellib.count_code(target * 0.99 * 0.03 * 0.5, word)


def test_search_threshold_half_band_below_target():
    word = modellib.frequency_word(19.3125)
    # wanted 48225/128 = 376.76 counts over 40 cycles: kept from 377 counts, in half the starts at 376.5
    assert modellib.search_threshold(word, 40) == pytest.approx(376.5 * 2 * 50e6 / 40)
    # wanted 12057/128 = 94.20 counts over 10 cycles: kept from 95, in half the starts at 94.5
    assert modellib.search_threshold(word, 10) == pytest.approx(945.0e6)
    low = modellib.search_threshold(modellib.frequency_word(11.0), 40) / 550e6
    high = modellib.search_threshold(modellib.frequency_word(22.0), 40) / 1.1e9
    assert 1 - low == pytest.approx(0.0159, abs=2e-4)
    assert 1 - high == pytest.approx(0.0284, abs=2e-4)
    with pytest.raises(ModelError):
        modellib.search_threshold(word, 20)


def test_settled_search_decides_on_settled_reads_beside_the_decision():
    word = modellib.frequency_word(19.3125)
    threshold = modellib.search_threshold(word, 40)
    # band 9, decided in the last 40-cycle step, is 0.2 % above the threshold settled and 0.3 % below on
    # the fast read, which reads every band 0.5 % low
    settled = 1.3e9 * 0.95 ** np.arange(32)
    settled = settled * threshold * 1.002 / settled[9]
    calls = []

    def slow(bands):
        calls.extend(bands)
        return [settled[band] for band in bands]

    band, reads = modellib.settled_search(lambda b: settled[b] * 0.995, slow, word)
    assert band == 9
    assert modellib.search_bands(lambda b: settled[b] * 0.995, word) == 8
    assert sorted(reads) == [7, 8, 9, 10] and sorted(calls) == [7, 8, 9, 10]
    # settled 0.2 % below, band 8 is kept either way
    lower = settled * 0.996
    band, reads = modellib.settled_search(lambda b: lower[b] * 0.995, lambda bands: lower[bands], word)
    assert band == 8 and sorted(reads) == [7, 8, 9]
    # band 0 and band 31 have one neighbour
    assert modellib.settled_search(lambda b: settled[b] * 10, lambda bands: settled[bands] * 10, word)[1].keys() == {30, 31}
    assert modellib.settled_search(lambda b: settled[b] / 10, lambda bands: settled[bands] / 10, word)[1].keys() == {0, 1}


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


def test_settled_after_judges_the_whole_record_once_frozen():
    times = np.arange(10) * 1e-6
    ppm = [500, 20, 0, 0, 0, 150, 0, 0, 0, 0]
    # an excursion after the first settling, before the freeze, sets the lock time
    assert modellib.settled_after(times, ppm, 100, 2e-6, 4e-6) == 6e-6
    assert modellib.settled_after(times, ppm, 200, 2e-6, 4e-6) == 1e-6
    assert modellib.settled_after(times, [0] * 10, 100, 2e-6, 7e-6) == 0.0


def test_settled_after_fails_without_record_after_the_freeze():
    times = np.arange(10) * 1e-6
    with pytest.raises(ModelError):
        modellib.settled_after(times, [0] * 10, 100, 2e-6, 7.5e-6)
    with pytest.raises(ModelError):
        modellib.settled_after(times, [0] * 10, 100, 1e-6, math.nan)
    with pytest.raises(measure.MeasureError):
        modellib.settled_after(times[::-1], [0] * 10, 100, 1e-6, 2e-6)


def test_last_change_finds_the_last_step():
    t = np.arange(6) * 1e-6
    assert modellib.last_change(t, [0, 0, 1, 1, 2, 2]) == 4e-6
    assert modellib.last_change(t, [3, 2, 3, 3, 3, 3]) == 2e-6
    assert modellib.last_change(t, [1] * 6) == 0.0
    with pytest.raises(measure.MeasureError):
        modellib.last_change(t, [0, 1])


def test_first_high_finds_the_first_rise():
    t = np.arange(6) * 1e-6
    assert modellib.first_high(t, [0, 0, 0.9, 1, 0, 1]) == 2e-6
    assert math.isnan(modellib.first_high(t, [0, 0.4, 0, 0, 0, 0]))
    with pytest.raises(measure.MeasureError):
        modellib.first_high(t, [0, 1])


def test_worst_after_takes_whole_windows_from_the_start():
    ends = np.arange(1, 21) * 1e-6
    ppm = np.array([900, -700, 50, 60, -120, 30, 20, 10, 5, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, -40.0])
    # windows of 1 us starting at 2 us or later end at 3 us or later
    assert modellib.worst_after(ends, ppm, 2e-6, 1e-6) == pytest.approx(120)
    assert modellib.worst_after(ends, ppm, 1e-6, 1e-6) == pytest.approx(700)
    assert modellib.worst_after(ends, ppm, 5e-6, 1e-6) == pytest.approx(40)
    # with 2 us windows, the window ending at 6 us starts at 4 us
    assert modellib.worst_after(ends, ppm, 4e-6, 2e-6) == pytest.approx(40)
    assert modellib.worst_after(ends, ppm, 3e-6, 2e-6) == pytest.approx(120)


def test_worst_after_fails_without_window_or_on_garbled():
    ends = np.arange(1, 11) * 1e-6
    with pytest.raises(ModelError):
        modellib.worst_after(ends, np.zeros(10), 9.5e-6, 1e-6)
    with pytest.raises(measure.MeasureError):
        modellib.worst_after(ends, np.zeros(9), 2e-6, 1e-6)
    with pytest.raises(ModelError):
        modellib.worst_after(ends, np.zeros(11), 2e-6, 1e-6)
    with pytest.raises(measure.MeasureError):
        modellib.worst_after(ends, np.zeros(10), float("nan"), 1e-6)
    with pytest.raises(measure.MeasureError):
        modellib.worst_after(ends[::-1], np.zeros(10), 2e-6, 1e-6)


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


def test_matching_edge_takes_the_first_division_with_the_error_word(tmp_path):
    path = tmp_path / "logic.txt"
    path.write_text("0.000020 17 32 0\n10.0 16 57 52428\n30.0 19 7 -52430\n50.0 17 51 39320\n70.0 17 32 -2\n"
                    "90.0 16 57 52426\n")
    edges = [12e-9, 32e-9, 52e-9, 72e-9, 92e-9]
    assert modellib.matching_edge(path, edges, 39320) == pytest.approx(52e-9)
    assert modellib.matching_edge(path, edges, -52430) == pytest.approx(32e-9)
    assert modellib.matching_edge(path, edges[3:], 52426) == pytest.approx(92e-9)
    with pytest.raises(ModelError):
        modellib.matching_edge(path, edges, 52427)
    with pytest.raises(ModelError):
        modellib.matching_edge(path, edges[:2], 39320)
    with pytest.raises(ModelError):
        modellib.matching_edge(tmp_path / "missing.txt", edges, 0)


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


# fit shared between benches

def cache_corner(tmp_path, netlist_text, name="tt"):
    header = tmp_path / "header.spice"
    header.write_text("* kit header\n.lib models tt\n")
    netlist = tmp_path / f"cells_{abs(hash(netlist_text))}.spice"
    netlist.write_text(netlist_text)
    return modellib.Corner(name, 1.8, str(header), str(netlist), tmp_path / "work")


def test_fit_key_ignores_comment_lines(tmp_path):
    first = cache_corner(tmp_path, "* The cells of bench loop\n.subckt ring a b\n.ends\n")
    second = cache_corner(tmp_path, "* The cells of bench model\n.subckt ring a b\n.ends\n")
    changed = cache_corner(tmp_path, "* The cells of bench model\n.subckt ring a c\n.ends\n")
    assert modellib.fit_key(first, 965.625e6) == modellib.fit_key(second, 965.625e6)
    assert modellib.fit_key(first, 965.625e6) != modellib.fit_key(changed, 965.625e6)
    assert modellib.fit_key(first, 965.625e6) != modellib.fit_key(first, 550e6)
    other = cache_corner(tmp_path, "* The cells of bench loop\n.subckt ring a b\n.ends\n", name="ss")
    assert modellib.fit_key(first, 965.625e6) != modellib.fit_key(other, 965.625e6)


def test_fit_key_missing_file_fails(tmp_path):
    corner = cache_corner(tmp_path, ".subckt ring a b\n.ends\n")
    Path(corner.netlist).unlink()
    with pytest.raises(ModelError):
        modellib.fit_key(corner, 965.625e6)


def test_fit_corner_fits_once(tmp_path, monkeypatch):
    monkeypatch.setattr(modellib, "FIT_CACHE", tmp_path / "cache")
    calls = []

    def fake(corner, target, log):
        calls.append(target)
        return {"target": target}, {"band": 5}

    monkeypatch.setattr(modellib, "fit_corner_once", fake)
    corner = cache_corner(tmp_path, ".subckt ring a b\n.ends\n")
    first = modellib.fit_corner(corner, 965.625e6, log=lambda text: None)
    second = modellib.fit_corner(corner, 965.625e6, log=lambda text: None)
    third = modellib.fit_corner(corner, 550e6, log=lambda text: None)
    assert calls == [965.625e6, 550e6]
    assert first == second and first[1]["fitted_in"] == str(corner.work)
    assert third[0] == {"target": 550e6}


def test_shared_start_runs_once_per_build_and_settings(tmp_path, monkeypatch):
    monkeypatch.setattr(modellib, "FIT_CACHE", tmp_path / "cache")
    vvp, osdi = tmp_path / "pll_cosim.vvp", tmp_path / "vco.osdi"
    vvp.write_text("logic 1")
    osdi.write_text("model 1")
    monkeypatch.setattr(modellib, "VVP", vvp)
    monkeypatch.setattr(modellib, "OSDI", osdi)
    calls = []
    monkeypatch.setattr(modellib, "ring_start", lambda corner: calls.append("ring") or {"start": 1.1e-6})

    def cold(corner, fit, word, tstop, start_at, require_lock):
        calls.append(("cold", word, tstop, start_at, require_lock))
        return {"band": 5}

    monkeypatch.setattr(modellib, "cold_start", cold)
    corner = cache_corner(tmp_path, ".subckt ring a b\n.ends\n")
    word = modellib.frequency_word(19.3125)
    quiet = {"log": lambda text: None}
    first = modellib.shared_start(corner, None, 965.625e6, word, 12e-6, **quiet)
    assert modellib.shared_start(corner, None, 965.625e6, word, 12e-6, **quiet) == first
    assert calls == ["ring", ("cold", word, 12e-6, 1.1e-6, False)]
    modellib.shared_start(corner, None, 965.625e6, word, 10e-6, **quiet)
    assert len(calls) == 4
    vvp.write_text("logic 2")
    modellib.shared_start(corner, None, 965.625e6, word, 10e-6, **quiet)
    assert len(calls) == 6
    osdi.unlink()
    with pytest.raises(ModelError):
        modellib.shared_start(corner, None, 965.625e6, word, 10e-6, **quiet)


def test_deck_digest_reads_included_text_without_comments(tmp_path):
    import benchlib
    first, second = tmp_path / "a.spice", tmp_path / "b.spice"
    first.write_text("* The cells of bench loop\n.subckt ring a b\n.ends\n")
    second.write_text("* The cells of bench cycles\n.subckt ring a b\n.ends\n")
    assert benchlib.deck_digest(["t", f".include {first}", "vdd vdd 0 1.8"]) == \
        benchlib.deck_digest(["t", f".include {second}", "vdd vdd 0 1.8"])
    assert benchlib.deck_digest(["t", f".include {first}", "vdd vdd 0 1.8"]) != \
        benchlib.deck_digest(["t", f".include {first}", "vdd vdd 0 1.71"])
    second.write_text("* The cells of bench cycles\n.subckt ring a b c\n.ends\n")
    assert benchlib.deck_digest([f".include {first}"]) != benchlib.deck_digest([f".include {second}"])
    with pytest.raises(benchlib.BenchError):
        benchlib.deck_digest([f".include {tmp_path / 'missing.spice'}"])


def test_subckt_closure_follows_instances_and_drops_comments():
    text = ("* cells\n.subckt ring a b\nxinv a b inv w=1\n* size\nxm1 a b c d sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n"
            ".subckt inv a b\nxm a b a a sky130_fd_pr__pfet_01v8\n.ends\n"
            ".subckt filter a\nr1 a 0 1k\n.ends\n.subckt buffer a b\nxi a b inv\n.ends ring\n")
    closure = modellib.subckt_closure(text, ["ring", "buffer"])
    assert ".subckt inv" in closure and ".subckt ring" in closure and ".subckt buffer" in closure
    assert "filter" not in closure and "* size" not in closure
    assert modellib.subckt_closure(text.replace("r1 a 0 1k", "r1 a 0 2k"), ["ring", "buffer"]) == closure
    assert modellib.subckt_closure(text.replace("a b a a", "a b b a"), ["ring", "buffer"]) != closure
    with pytest.raises(ModelError):
        modellib.subckt_closure(text, ["ring", "bias"])


def test_ring_sweep_measures_each_setting_and_is_shared(tmp_path, monkeypatch):
    monkeypatch.setattr(modellib, "FIT_CACHE", tmp_path / "cache")
    runs = []
    rates = {(3, 0.85): 900e6, (4, 0.85): 870e6}

    def fake_deck(corner, name, lines, control, figures=(), timeout=1200, osdi=False):
        runs.append(name)
        stop = float(control[0].split()[2])
        # ck as a square wave whose rate steps at the second setting's start
        second = float([line for line in lines if line.startswith("vband0")][0].split("pwl(")[1].split()[2])
        t = np.arange(0, stop, 2e-12)
        phase = np.where(t < second, t * rates[(3, 0.85)], second * rates[(3, 0.85)] + (t - second) * rates[(4, 0.85)])
        ck = np.where(phase % 1 < 0.5, 1.8, 0.0)
        np.savetxt(corner.work / control[1].split()[1], np.column_stack([t, ck]))
        return {}, ""

    monkeypatch.setattr(modellib, "run_deck", fake_deck)
    text = ".subckt ring a b\nxm a b c d sky130_fd_pr__nfet_01v8\n.ends\n.subckt buffer a b\n.ends\n"
    corner = cache_corner(tmp_path, text)
    corner.work.mkdir(parents=True, exist_ok=True)
    bias = {"iref_ring": 20e-6}
    found = modellib.ring_sweep(corner, bias, "sweep", [(3, 0.85), (4, 0.85)])
    assert found[0] == pytest.approx(900e6, rel=2e-3) and found[1] == pytest.approx(870e6, rel=2e-3)
    again = modellib.ring_sweep(corner, bias, "sweep", [(3, 0.85), (4, 0.85)])
    assert list(again) == list(found) and runs == ["sweep"]
    # another bench's netlist with the same ring and buffer shares it; a changed ring does not
    other = cache_corner(tmp_path, "* other bench\n" + text + ".subckt filter a\n.ends\n")
    other.work = corner.work
    modellib.ring_sweep(other, bias, "sweep", [(3, 0.85), (4, 0.85)])
    assert runs == ["sweep"]
    changed = cache_corner(tmp_path, text.replace("a b c d", "a b c c"))
    changed.work = corner.work
    modellib.ring_sweep(changed, bias, "sweep", [(3, 0.85), (4, 0.85)])
    assert runs == ["sweep", "sweep"]
    modellib.ring_sweep(corner, {"iref_ring": 21e-6}, "sweep", [(3, 0.85), (4, 0.85)])
    assert len(runs) == 3


def test_search_outcomes_branch_where_a_count_may_fall_either_side():
    word = modellib.frequency_word(19.3125)
    assert modellib.search_count(word, 10) == 95 and modellib.search_count(word, 40) == 377
    bands = 1.3e9 * 0.95 ** np.arange(32)
    # band 8, decided in a 10-cycle step, counts 94.3 at 943 MHz: 94 or 95 against 95 needed
    ambiguous = bands * 943e6 / bands[8]
    assert modellib.search_outcomes(lambda b: ambiguous[b], word) == {7, 8}
    assert modellib.search_bands(lambda b: ambiguous[b], word) == 7
    # at 950 MHz it always counts 95 and band 8 is the only outcome; at 939 MHz never
    assert modellib.search_outcomes(lambda b: ambiguous[b] * 950 / 943, word) == {8}
    assert 8 not in modellib.search_outcomes(lambda b: ambiguous[b] * 939 / 943, word)
    # a band far from every threshold leaves one outcome, the search's own
    for scale in (0.7, 1.0, 1.4):
        outcomes = modellib.search_outcomes(lambda b: bands[b] * scale, word)
        assert modellib.search_bands(lambda b: bands[b] * scale, word) in outcomes
    with pytest.raises(ModelError):
        modellib.search_count(word, 20)


def test_started_choice_takes_the_cold_starts_band_and_code(monkeypatch):
    asked = {}

    def fit_corner(corner, target, log=print):
        asked["target"] = target
        return "fit", {}

    def shared_start(corner, fit, target, word, tstop, log=print):
        asked.update(fit=fit, word=word, tstop=tstop)
        return {"start": 1e-6}, {"band": 8, "icp_code": 3, "gain_trim": 1}

    monkeypatch.setattr(modellib, "fit_corner", fit_corner)
    monkeypatch.setattr(modellib, "shared_start", shared_start)
    assert modellib.started_choice("corner", 19 * 65536 + 20480) == (8, 3)
    assert asked == {"target": 965.625e6, "fit": "fit", "word": 19 * 65536 + 20480, "tstop": 24e-6}


@pytest.mark.parametrize("cold", [{"band": None, "icp_code": 3}, {"band": 8}, {"band": 32, "icp_code": 3},
                                  {"band": 8, "icp_code": 16}])
def test_started_choice_without_a_band_or_code_fails(monkeypatch, cold):
    monkeypatch.setattr(modellib, "fit_corner", lambda corner, target, log=print: ("fit", {}))
    monkeypatch.setattr(modellib, "shared_start", lambda *args, **kwargs: ({}, cold))
    with pytest.raises(modellib.ModelError):
        modellib.started_choice("corner", 19 * 65536)


def reference_edges(line):
    values = [float(x) for x in line[line.index("pwl(") + 4:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rising = np.flatnonzero((levels[1:] > levels[:-1]))
    return times[rising]


def test_reference_source_steps_after_the_lock_cycles():
    line = modellib.reference_source("ref", 100e-9, 300e-12, 3, 100e-9 + 6 / modellib.F_REF, 1.8, 50e-12, 9.95e-9)
    edges = reference_edges(line)
    expected = 100e-9 + np.arange(7) / modellib.F_REF + np.where(np.arange(7) >= 3, 300e-12, 0.0)
    assert edges.size == 7 and np.allclose(edges, expected, rtol=0, atol=1e-15)
    late = reference_edges(modellib.reference_source("ref", 100e-9, -300e-12, 3, 200e-9, 1.8, 50e-12, 9.95e-9))
    assert late[3] - late[2] == pytest.approx(1 / modellib.F_REF - 300e-12, abs=1e-15)


def test_reference_source_without_lock_cycles_is_one_pulse():
    line = modellib.reference_source("refsrc", 100e-9, 300e-12, 0, 1e-6, 1.0, 1e-12, 9.999e-9)
    assert line == "vref refsrc 0 pulse(0 1.0 1.003000e-07 1e-12 1e-12 9.999e-09 20n)"
