import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import pump_bench
from measure import MeasureError

F = 50e6


def record(t_end, step, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3 * step, 1.7 * step, int(1.3 * t_end / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_end]


# tones

def test_tones_two_harmonics():
    t = record(120e-9, 10e-12)
    v = 0.85 + 2e-3 * np.sin(2 * np.pi * F * t + 0.3) + 0.5e-3 * np.cos(4 * np.pi * F * t)
    amplitudes, drift = pump_bench.tones(t, v, F, 40e-9, 3, 3)
    assert amplitudes[0] == pytest.approx(2e-3, rel=1e-3)
    assert amplitudes[1] == pytest.approx(0.5e-3, rel=1e-3)
    assert amplitudes[2] < 1e-6
    assert abs(drift) < 1.0


def test_tones_on_a_ramp():
    t = record(120e-9, 10e-12)
    slope = 2e4
    v = 0.85 + slope * t + 1e-3 * np.sin(2 * np.pi * F * t)
    amplitudes, drift = pump_bench.tones(t, v, F, 50e-9, 3, 2)
    assert drift == pytest.approx(slope, rel=1e-3)
    assert amplitudes[0] == pytest.approx(1e-3, rel=2e-3)
    assert amplitudes[1] < 2e-6


def test_tones_one_cycle_on_a_ramp():
    t = record(120e-9, 10e-12)
    v = 0.85 - 3e4 * t + 1e-3 * np.sin(2 * np.pi * F * t + 1.0) + 0.2e-3 * np.sin(6 * np.pi * F * t)
    amplitudes, drift = pump_bench.tones(t, v, F, 63e-9, 1, 3)
    assert drift == pytest.approx(-3e4, rel=1e-3)
    assert amplitudes == pytest.approx([1e-3, 0, 0.2e-3], abs=3e-6)


def test_tones_falling_ramp_sign():
    t = record(120e-9, 10e-12)
    _, drift = pump_bench.tones(t, 0.9 - 1e4 * t, F, 30e-9, 4, 1)
    assert drift == pytest.approx(-1e4, rel=1e-3)


def test_tones_pulse_train():
    # a rectangular pulse of width w in each period: fundamental 2 h sin(pi f w) / pi
    t = record(100e-9, 5e-12)
    width = 4e-9
    v = np.where(np.mod(t, 1 / F) < width, 1.0, 0.0)
    amplitudes, _ = pump_bench.tones(t, v, F, 27e-9, 3, 2)
    assert amplitudes[0] == pytest.approx(2 * math.sin(math.pi * F * width) / math.pi, rel=5e-3)
    assert amplitudes[1] == pytest.approx(math.sin(2 * math.pi * F * width) / math.pi, rel=5e-3)


@pytest.mark.parametrize("args", [
    (50e6, 40e-9, 0, 1),
    (50e6, 80e-9, 3, 1),       # runs past the record
    (-50e6, 40e-9, 3, 1),
    (50e6, 40e-9, 2.5, 1),
    (50e6, 40e-9, 2, 0),
])
def test_tones_bad_window(args):
    t = record(120e-9, 10e-12)
    with pytest.raises(MeasureError):
        pump_bench.tones(t, np.sin(2 * np.pi * F * t), *args)


def test_tones_garbled_input():
    t = record(120e-9, 10e-12)
    v = np.sin(2 * np.pi * F * t)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        pump_bench.tones(t, v, F, 40e-9, 3, 1)
    with pytest.raises(MeasureError):
        pump_bench.tones(t, v[:-5], F, 40e-9, 3, 1)
    with pytest.raises(MeasureError):
        pump_bench.tones(t[::-1], v, F, 40e-9, 3, 1)
    with pytest.raises(MeasureError):
        pump_bench.tones([], [], F, 40e-9, 3, 1)


def test_tones_too_sparse():
    t = np.linspace(0, 120e-9, 30)
    with pytest.raises(MeasureError):
        pump_bench.tones(t, np.sin(2 * np.pi * F * t), F, 40e-9, 3, 4)


# spur

def test_fm_spur_known():
    # 150 MHz/V and 1 mV at 50 MHz: beta 3e-3, sideband 20 log10(1.5e-3)
    assert pump_bench.fm_spur_dbc(150e6, 1e-3, 50e6) == pytest.approx(-56.478, abs=1e-3)
    # twice the ripple is 6.02 dB higher, not 3
    assert pump_bench.fm_spur_dbc(150e6, 2e-3, 50e6) - pump_bench.fm_spur_dbc(150e6, 1e-3, 50e6) \
        == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("args", [(0, 1e-3, 50e6), (150e6, 0, 50e6), (150e6, 1e-3, -50e6), (-150e6, 1e-3, 50e6),
                                  (150e6, float("nan"), 50e6), (150e6, "x", 50e6), (150e6, 1.0, 50e6)])
def test_fm_spur_bad(args):
    with pytest.raises(MeasureError):
        pump_bench.fm_spur_dbc(*args)


def test_harmonic_spurs_scale_with_order():
    spurs = pump_bench.harmonic_spurs_dbc(150e6, [1e-3, 1e-3], 50e6)
    assert spurs[0] == pytest.approx(-56.478, abs=1e-3)
    assert spurs[0] - spurs[1] == pytest.approx(6.0206, abs=1e-4)


# cp window

def test_cp_excursion():
    t = np.linspace(0, 40e-9, 4001)
    vctrl = 0.85 + 1e-3 * np.sin(2 * np.pi * F * t)
    cp = vctrl + np.where((t > 22e-9) & (t < 24e-9), 0.05, 0.0) - np.where((t > 26e-9) & (t < 27e-9), 0.03, 0.0)
    swing, high, low = pump_bench.cp_excursion(t, cp, vctrl, 20e-9, 40e-9)
    assert swing == pytest.approx(0.08, abs=1e-9)
    assert high == pytest.approx(0.85 + 0.05 + 1e-3 * np.sin(2 * np.pi * F * t[(t > 22e-9) & (t < 24e-9)]).max(),
                                 abs=1e-6)
    assert low < 0.85 - 0.03 + 1e-3 and low > 0.85 - 0.03 - 1e-3


def test_cp_excursion_garbled():
    t = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasureError):
        pump_bench.cp_excursion(t, np.full(400, 0.85), 0.85, 20e-9, 40e-9)
    with pytest.raises(MeasureError):
        pump_bench.cp_excursion(t, np.full(401, 0.85), 0.85, 30e-9, 50e-9)


# oscillator

def test_oscillator_gain():
    kvco, vlock = pump_bench.oscillator_gain([0.80, 0.90], [950e6, 968e6], 965.625e6)
    assert kvco == pytest.approx(180e6)
    assert vlock == pytest.approx(0.80 + 15.625 / 180)


@pytest.mark.parametrize("points, freqs", [([0.9, 0.8], [950e6, 968e6]), ([0.8, 0.9], [968e6, 950e6]),
                                           ([0.8], [950e6]), ([0.8, 0.9], [950e6, float("inf")])])
def test_oscillator_gain_bad(points, freqs):
    with pytest.raises(MeasureError):
        pump_bench.oscillator_gain(points, freqs, 965.625e6)


def test_dac_bits():
    assert pump_bench.dac_bits(32) == [0, 0, 0, 1, 1, 1, 1, 0, 0, 0]
    assert pump_bench.dac_bits(8) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0]
    assert pump_bench.dac_bits(45) == [0, 0, 1, 1, 1, 1, 1, 1, 0, 1]
    assert pump_bench.dac_bits(63) == [1] * 10
    for code in (-1, 64, 2.5):
        with pytest.raises(MeasureError):
            pump_bench.dac_bits(code)


# charge

def test_net_charge():
    t = np.linspace(0, 20e-9, 2001)
    cp = 0.80 + 1e6 * t
    zero = 0.80 - 2e3 * t
    vctrl = np.full(t.size, 0.80)
    charge = pump_bench.net_charge(t, [cp, zero, vctrl], [1.4e-12, 67e-12, 0.47e-12], 5e-9, 15e-9)
    assert charge == pytest.approx(1.4e-12 * 10e-3 - 67e-12 * 20e-6, rel=1e-9)
    # a falling cp gives the opposite sign
    falling = pump_bench.net_charge(t, [1.6 - cp, zero, vctrl], [1.4e-12, 67e-12, 0.47e-12], 5e-9, 15e-9)
    assert falling == pytest.approx(-1.4e-12 * 10e-3 - 67e-12 * 20e-6, rel=1e-9)


def test_net_charge_bad():
    t = np.linspace(0, 20e-9, 201)
    with pytest.raises(MeasureError):
        pump_bench.net_charge(t, [t, t], [1e-12], 5e-9, 15e-9)
    with pytest.raises(MeasureError):
        pump_bench.net_charge(t, [t[:-1]], [1e-12], 5e-9, 15e-9)
    with pytest.raises(MeasureError):
        pump_bench.net_charge(t, [t], [1e-12], 15e-9, 5e-9)
    with pytest.raises(MeasureError):
        pump_bench.net_charge(t, [], [], 5e-9, 15e-9)
