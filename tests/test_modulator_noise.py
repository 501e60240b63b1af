import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import modellib  # noqa: E402
import modulator_noise as mn  # noqa: E402
from modellib import ModelError, NotSettled  # noqa: E402

WORD = modellib.frequency_word(19.3125)
CARRIER = 50e6 * 19.3125
RATE = 50e6 * mn.SAMPLES_PER_PERIOD
PERIODS = 1000


def grid(periods=PERIODS, start=0.0):
    return start + np.arange(periods * mn.SAMPLES_PER_PERIOD) / RATE


def tone(t, amplitude, frequency, angle=0.3):
    return amplitude * np.sin(2 * np.pi * frequency * t + angle)


def spectrum(phase):
    return mn.phase_psd(phase, RATE)


# phase from the model's record

def test_excess_phase_is_two_pi_cycles_with_sign():
    t = grid()
    cycles = CARRIER * t + tone(t, 1e-3, 3e6)
    phase = mn.excess_phase(t, cycles, CARRIER)
    assert np.allclose(phase, 2 * np.pi * tone(t, 1e-3, 3e6), atol=1e-9)


def test_record_window_takes_exact_count_from_start():
    t = grid(periods=50)
    phase = np.arange(t.size, dtype=float)
    start = 3.3 / 50e6
    cut_t, cut_phase = mn.record_window(t, phase, start, 20)
    assert cut_t.size == 20 * mn.SAMPLES_PER_PERIOD
    assert cut_t[0] >= start and cut_t[0] - start < 1 / RATE
    assert cut_phase[0] == np.searchsorted(t, start)


def test_record_window_too_short_fails():
    t = grid(periods=50)
    with pytest.raises(ModelError, match="samples"):
        mn.record_window(t, np.zeros(t.size), 40 / 50e6, 20)


def test_record_window_uneven_grid_fails():
    t = grid(periods=50)
    t[100:] += 0.2 / RATE
    with pytest.raises(ModelError, match="uniform"):
        mn.record_window(t, np.zeros(t.size), 0.0, 20)


def test_record_window_garbled_fails():
    t = grid(periods=50)
    phase = np.zeros(t.size)
    phase[7] = np.nan
    with pytest.raises(Exception):
        mn.record_window(t, phase, 0.0, 20)


@pytest.mark.parametrize("ppm", [3.0, -3.0])
def test_drift_keeps_its_sign(ppm):
    t = grid()
    phase = 2 * np.pi * CARRIER * ppm * 1e-6 * t + 2 * np.pi * tone(t, 1e-3, 2e6)
    assert mn.drift_ppm(t, phase, CARRIER) == pytest.approx(ppm, rel=0.02)


# spectrum and band jitter

def test_white_phase_gives_flat_one_sided_density():
    rng = np.random.default_rng(3)
    sigma = 0.02
    frequency, psd = spectrum(rng.normal(0, sigma, PERIODS * mn.SAMPLES_PER_PERIOD))
    assert np.mean(psd[10:-10]) == pytest.approx(2 * sigma ** 2 / RATE, rel=0.03)
    assert np.sum(psd) * frequency[1] == pytest.approx(sigma ** 2, rel=0.03)


def test_white_phase_band_jitter():
    rng = np.random.default_rng(4)
    sigma = 0.02
    frequency, psd = spectrum(rng.normal(0, sigma, PERIODS * mn.SAMPLES_PER_PERIOD))
    bins = np.count_nonzero((frequency >= 10e3) & (frequency <= 25e6))
    expected = sigma * math.sqrt(2 * bins * frequency[1] / RATE) / (2 * np.pi * CARRIER)
    assert mn.jitter_seconds(frequency, psd, CARRIER) == pytest.approx(expected, rel=0.04)


@pytest.mark.parametrize("offset", [3.125e6, 3.13e6, 24.9e6])
def test_tone_in_band_gives_its_rms_jitter(offset):
    t = grid()
    frequency, psd = spectrum(tone(t, 0.01, offset))
    expected = 0.01 / math.sqrt(2) / (2 * np.pi * CARRIER)
    assert mn.jitter_seconds(frequency, psd, CARRIER) == pytest.approx(expected, rel=0.01)


def test_tone_out_of_band_is_left_out():
    t = grid()
    frequency, psd = spectrum(tone(t, 0.01, 40e6) + tone(t, 1e-4, 5e6))
    expected = 1e-4 / math.sqrt(2) / (2 * np.pi * CARRIER)
    assert mn.jitter_seconds(frequency, psd, CARRIER) == pytest.approx(expected, rel=0.02)


def test_linear_trend_is_removed():
    t = grid()
    frequency, psd = spectrum(tone(t, 0.01, 2e6) + 3.0 * t / t[-1])
    assert mn.jitter_seconds(frequency, psd, CARRIER) * 1e12 == pytest.approx(
        0.01 / math.sqrt(2) / (2 * np.pi * CARRIER) * 1e12, rel=0.01)


def test_phase_psd_rejects_short_or_garbled_records():
    with pytest.raises(ModelError):
        mn.phase_psd(np.zeros(10), RATE)
    bad = np.zeros(1000)
    bad[5] = np.inf
    with pytest.raises(ModelError):
        mn.phase_psd(bad, RATE)
    with pytest.raises(ModelError):
        mn.phase_psd(np.zeros(1000), 0.0)


def test_band_must_fit_the_spectrum():
    frequency, psd = spectrum(tone(grid(periods=100), 0.01, 3e6))
    with pytest.raises(ModelError):
        mn.band_variance(frequency, psd, 10e3, 2e9)
    with pytest.raises(ModelError):
        mn.band_variance(frequency, psd, 10e3, 1e3)
    with pytest.raises(ModelError):
        mn.band_variance(frequency[::-1], psd, 10e3, 25e6)
    with pytest.raises(ModelError):
        mn.band_variance(frequency, psd[:-1], 10e3, 25e6)


# fractional spurs

def test_fractional_offsets_of_the_nominal_word():
    offsets = mn.fractional_offsets(WORD, CARRIER / 2)
    for expected in (15.625e6, 34.375e6, 65.625e6, 3.125e6, 28.125e6):
        assert np.any(np.isclose(offsets, expected))
    assert not np.any(np.isclose(offsets % 50e6, 0.0))
    assert offsets.max() <= CARRIER / 2
    assert np.all(np.isclose(offsets % 3.125e6, 0) | np.isclose(offsets % 3.125e6, 3.125e6))


def test_first_harmonic_folds_about_every_reference_harmonic():
    offsets = mn.fractional_offsets(WORD, 200e6, harmonics=1)
    assert np.allclose(offsets / 1e6, [15.625, 34.375, 65.625, 84.375, 115.625, 134.375, 165.625, 184.375])


def test_half_word_has_spurs_at_half_the_reference_only():
    offsets = mn.fractional_offsets(modellib.frequency_word(15.5), 200e6)
    assert np.allclose(offsets, [25e6, 75e6, 125e6, 175e6])


def test_integer_word_has_no_fractional_spur():
    with pytest.raises(ModelError):
        mn.fractional_offsets(19 * 65536, CARRIER / 2)


@pytest.mark.parametrize("offset, periods", [(15.625e6, PERIODS), (15.64e6, PERIODS), (15.64e6, 300)])
def test_tone_gives_its_single_sideband_level(offset, periods):
    t = grid(periods)
    frequency, psd = spectrum(tone(t, 0.01, offset))
    dbc, at, detected = mn.largest_spur(frequency, psd, [15.625e6, 34.375e6])
    assert dbc == pytest.approx(20 * math.log10(0.01 / 2), abs=0.1)
    assert at == pytest.approx(offset, abs=frequency[1])
    assert detected


@pytest.mark.parametrize("first, second", [(0.01, 0.003), (0.003, 0.01)])
def test_larger_of_two_spurs_is_taken(first, second):
    t = grid()
    frequency, psd = spectrum(tone(t, first, 15.625e6) + tone(t, second, 34.375e6))
    dbc, at, detected = mn.largest_spur(frequency, psd, [15.625e6, 34.375e6])
    assert dbc == pytest.approx(20 * math.log10(max(first, second) / 2), abs=0.1)
    assert at == pytest.approx(15.625e6 if first > second else 34.375e6, abs=frequency[1])


def test_reference_harmonic_is_not_a_fractional_spur():
    t = grid()
    frequency, psd = spectrum(tone(t, 0.05, 50e6) + tone(t, 0.001, 15.625e6))
    dbc, at, _ = mn.largest_spur(frequency, psd, [15.625e6, 50e6, 100e6])
    assert dbc == pytest.approx(20 * math.log10(0.001 / 2), abs=0.1)
    assert at == pytest.approx(15.625e6, abs=frequency[1])


def test_tone_in_noise_is_measured_above_the_floor():
    rng = np.random.default_rng(5)
    t = grid()
    noise = rng.normal(0, 2e-3, t.size)
    frequency, psd = spectrum(tone(t, 2e-3, 15.625e6) + noise)
    dbc, at, detected = mn.largest_spur(frequency, psd, [15.625e6, 34.375e6])
    assert detected
    assert dbc == pytest.approx(20 * math.log10(2e-3 / 2), abs=0.5)


def test_noise_alone_is_no_line_and_scales_with_resolution():
    rng = np.random.default_rng(6)
    sigma = 2e-3
    offsets = mn.fractional_offsets(WORD, CARRIER / 2)
    levels = []
    for periods in (PERIODS, 4 * PERIODS):
        frequency, psd = spectrum(rng.normal(0, sigma, periods * mn.SAMPLES_PER_PERIOD))
        dbc, _, detected = mn.largest_spur(frequency, psd, offsets)
        assert not detected
        lobe = 5 * frequency[1] * 2 * sigma ** 2 / RATE
        assert 10 * math.log10(lobe / 2) < dbc < 10 * math.log10(4 * lobe / 2)
        levels.append(dbc)
    assert levels[0] - levels[1] == pytest.approx(6.0, abs=1.5)


def test_spur_search_needs_offsets_inside_the_spectrum():
    frequency, psd = spectrum(tone(grid(), 0.01, 15.625e6))
    with pytest.raises(ModelError):
        mn.largest_spur(frequency, psd, [5e9])
    with pytest.raises(ModelError):
        mn.largest_spur(frequency, psd, [])


# a record through to its figures

def lock_record(periods=PERIODS, slip_at=None, ppm=0.0):
    t = grid(periods + 200)
    cycles = CARRIER * (1 + ppm * 1e-6) * t + tone(t, 0.01 / (2 * np.pi), 15.625e6)
    if slip_at is not None:
        cycles[t >= slip_at] += 1
    return t, cycles


def test_record_figures_of_a_known_tone():
    t, cycles = lock_record()
    figures = mn.record_figures(t, cycles, WORD, PERIODS, 100 / 50e6)
    assert figures["jitter_ps"] == pytest.approx(0.01 / math.sqrt(2) / (2 * np.pi * CARRIER) * 1e12, rel=0.01)
    assert figures["spur_dbc"] == pytest.approx(20 * math.log10(0.01 / 2), abs=0.1)
    assert figures["spur_hz"] == pytest.approx(15.625e6, abs=50e3)
    assert figures["resolution_hz"] == pytest.approx(50e3)
    assert figures["frequency"].size == figures["phase_psd"].size


def test_record_that_slips_a_cycle_fails():
    t, cycles = lock_record(slip_at=700 / 50e6)
    with pytest.raises(NotSettled):
        mn.record_figures(t, cycles, WORD, PERIODS, 100 / 50e6)


@pytest.mark.parametrize("ppm", [10.0, -10.0])
def test_record_off_frequency_fails(ppm):
    t, cycles = lock_record(ppm=ppm)
    with pytest.raises(NotSettled):
        mn.record_figures(t, cycles, WORD, PERIODS, 100 / 50e6)


@pytest.mark.parametrize("arguments", [{"seed": 0}, {"seed": 1 << 23}, {"cancel": 2}, {"periods": 8}])
def test_record_arguments_fail_before_any_run(arguments):
    keywords = {"cancel": 1, **arguments}
    with pytest.raises(ModelError):
        mn.modulator_record(None, None, 4, 1, 1, WORD, **keywords)


# dither sequence

def test_lfsr_first_steps_from_reset():
    assert mn.lfsr_state(0) == 1
    assert mn.lfsr_state(5) == 1 << 5
    # bit 17 reaches the feedback first, then bit 22 shifts out and feeds back
    assert mn.lfsr_state(18) == (1 << 18) | 1
    assert mn.lfsr_state(23) == (1 << 5) | 1


def test_lfsr_steps_add_up():
    assert mn.lfsr_state(3000) == mn.lfsr_state(1000, mn.lfsr_state(2000))
    assert mn.lfsr_state(100, 5) != mn.lfsr_state(100, 6)


def test_lfsr_ones_are_balanced_after_the_skip_and_sparse_before():
    outputs = []
    state = mn.lfsr_state(mn.LFSR_SKIP)
    for _ in range(2000):
        outputs.append(state >> 22 & 1)
        state = mn.lfsr_state(1, state)
    assert abs(np.mean(outputs) - 0.5) < 0.03
    early = [mn.lfsr_state(k) >> 22 & 1 for k in range(500)]
    assert np.mean(early) < 0.3


# the record around a stand-in for the model

class StandIn:
    def __init__(self, folder, echo=True):
        self.work, self.runs, self.echo, self.plusargs = folder, {}, echo, []

    def edge(self, corner, fit, plusargs, preset, after, word):
        self.plusargs.append(plusargs)
        return 200e-9, 0.25

    def run(self, corner, fit, name, tstop, plusargs, ref_start, preset, resolution, enable_at, slow):
        self.plusargs.append(plusargs)
        t = np.arange(0.0, tstop, resolution)
        log = self.work / f"{name}.log"
        lfsr = [arg for arg in plusargs if arg.startswith("+lfsr=")][0][6:]
        log.write_text(f"dither lfsr = {lfsr} at 54.965 ns\n" if self.echo else "no hook\n")
        corner.runs[name] = log
        return {"t": t, "phase": CARRIER * t + tone(t, 0.01 / (2 * np.pi), 15.625e6)}


def stand_in(monkeypatch, tmp_path, echo=True):
    model = StandIn(tmp_path, echo)
    monkeypatch.setattr(modellib, "first_feedback_edge", model.edge)
    monkeypatch.setattr(modellib, "run_model", model.run)
    monkeypatch.setattr(modellib, "lock_point", lambda fit, band, target: (0.717, 240e6))
    return model


def test_record_of_a_stand_in_model(monkeypatch, tmp_path):
    model = stand_in(monkeypatch, tmp_path)
    lines = []
    figures = mn.modulator_record(model, None, 4, 1, 1, WORD, 1, log=lines.append)
    assert figures["jitter_ps"] == pytest.approx(0.01 / math.sqrt(2) / (2 * np.pi * CARRIER) * 1e12, rel=0.01)
    assert figures["spur_dbc"] == pytest.approx(20 * math.log10(0.01 / 2), abs=0.1)
    assert figures["cpu_s"] >= 0 and len(lines) == 1
    lfsr = f"+lfsr={mn.lfsr_state(mn.LFSR_SKIP)}"
    assert all(lfsr in plusargs and "+cancel=1" in plusargs and "+trim=1" in plusargs
               for plusargs in model.plusargs)


def test_model_without_the_lfsr_hook_fails(monkeypatch, tmp_path):
    model = stand_in(monkeypatch, tmp_path, echo=False)
    with pytest.raises(ModelError, match="LFSR"):
        mn.modulator_record(model, None, 4, 1, 1, WORD, 0, log=lambda line: None)


def test_segment_mean_keeps_density_and_tone_power():
    rng = np.random.default_rng(8)
    sigma = 0.02
    t = grid()
    segment = 250 * mn.SAMPLES_PER_PERIOD
    frequency, psd = mn.phase_psd(rng.normal(0, sigma, t.size), RATE, segment)
    assert frequency[1] == pytest.approx(4 * 50e3)
    assert np.mean(psd[10:-10]) == pytest.approx(2 * sigma ** 2 / RATE, rel=0.03)
    frequency, psd = mn.phase_psd(tone(t, 0.01, 3.2e6), RATE, segment)
    assert mn.jitter_seconds(frequency, psd, CARRIER) == pytest.approx(0.01 / math.sqrt(2) / (2 * np.pi * CARRIER),
                                                                       rel=0.01)


def test_segment_must_fit_the_record():
    with pytest.raises(ModelError):
        mn.phase_psd(np.zeros(1000), RATE, 2000)


def test_white_noise_holds_no_line_at_any_fractional_offset():
    rng = np.random.default_rng(9)
    offsets = mn.fractional_offsets(WORD, CARRIER / 2)
    for _ in range(40):
        frequency, psd = spectrum(rng.normal(0, 1e-3, PERIODS * mn.SAMPLES_PER_PERIOD))
        assert not mn.largest_spur(frequency, psd, offsets)[2]
