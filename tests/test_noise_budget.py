import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import noise_bench  # noqa: E402
import noise_budget as budget  # noqa: E402
from noise_budget import BudgetError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F = budget.offsets()
F_OUT = 965.625e6


def approx(expected, rel=1e-6):
    return pytest.approx(expected, rel=rel, abs=0)


def first_order(fc, frequency=F):
    return fc / (1j * frequency)


# loop

def test_open_loop_hand_value():
    z = 8.3e3 + 1 / (2j * np.pi * 1e6 * 67e-12)
    loop = budget.open_loop(np.array([1e6]), np.array([z]), 200e-6, 150e6, 19.3125, t_ref=0.0)
    expected = 200e-6 * 150e6 * abs(z) / (19.3125 * 2 * np.pi * 1e6)
    assert abs(loop[0]) == approx(expected, rel=1e-9)


def test_open_loop_delay_turns_phase_only():
    z = np.full(F.size, 1e4 + 0j)
    plain = budget.open_loop(F, z, 1e-4, 1e8, 20, t_ref=0.0)
    delayed = budget.open_loop(F, z, 1e-4, 1e8, 20)
    assert np.allclose(np.abs(plain), np.abs(delayed))
    assert delayed / plain == approx(np.exp(-2j * np.pi * F * 10e-9))


@pytest.mark.parametrize("bad", [0.0, -1e-4, float("nan")])
def test_open_loop_bad_current_fails(bad):
    with pytest.raises(BudgetError):
        budget.open_loop(F, np.ones(F.size), bad, 1e8, 20)


def test_impedance_interpolation_of_a_capacitor():
    sweep = np.logspace(4, 9, 501)
    z = 1 / (2j * np.pi * sweep * 1e-12)
    found = budget.impedance_at(sweep, z, np.array([3e5, 7e6]))
    assert found == approx(1 / (2j * np.pi * np.array([3e5, 7e6]) * 1e-12), rel=1e-6)


def test_impedance_outside_the_sweep_fails():
    sweep = np.logspace(5, 9, 101)
    with pytest.raises(BudgetError):
        budget.impedance_at(sweep, np.ones(sweep.size, dtype=complex), F)


def test_shaping_of_a_first_order_loop():
    loop = first_order(1e6, np.array([1e4, 1e6, 1e8]))
    high_pass = budget.oscillator_shaping(loop)
    low_pass = budget.forward_shaping(loop)
    assert high_pass == approx([1e-4 / (1 + 1e-4), 0.5, 1 / (1 + 1e-4)], rel=1e-9)
    assert low_pass == approx([1 / (1 + 1e-4), 0.5, 1e-4 / (1 + 1e-4)], rel=1e-9)


# sources

def test_ring_through_a_first_order_loop():
    # L = a / f^2 high-passed by f^2 / (f^2 + fc^2): 2a / fc (atan(f2/fc) - atan(f1/fc)) rad^2
    a, fc = 100.0, 2e6
    variance = budget.integrate(F, budget.oscillator_phase(a / F ** 2, first_order(fc)))
    expected = 2 * a / fc * (math.atan(25e6 / fc) - math.atan(10e3 / fc))
    assert variance == approx(expected, rel=2e-3)


def test_current_noise_in_band():
    loop = first_order(1e12)
    s = budget.current_phase(1e-22, loop, 200e-6, 19.3125)
    assert s[0] == approx(1e-22 * (2 * np.pi * 19.3125 / 200e-6) ** 2, rel=1e-6)
    swapped = budget.current_phase(1e-22, loop, 19.3125, 200e-6)
    assert swapped[0] < 1e-6 * s[0]


def test_vctrl_noise_agrees_with_frequency_noise_open_loop():
    loop = np.zeros(F.size)
    s_v = 1e-14 * (1 + 1e6 / F)
    through_loop = budget.vctrl_phase(F, s_v, loop, 250e6)
    free = budget.oscillator_phase(budget.phase_from_frequency_noise(F, s_v, 250e6), loop)
    assert through_loop == approx(free, rel=1e-12)
    assert budget.dbc(through_loop)[np.argmin(abs(F - 1e6))] == pytest.approx(
        10 * math.log10(250e6 ** 2 * 2e-14 / (2 * 1e12)), abs=0.2)


def test_edge_noise_in_band():
    s = budget.edge_phase(F, 1e-33, first_order(1e12), F_OUT)
    assert s[0] == approx(1e-33 * (2 * np.pi * F_OUT) ** 2, rel=1e-6)


def test_stage_phase_white_and_flicker():
    g = 1e13
    flat = budget.stage_phase(np.array([1e6]), np.full(8, g), 1e-22, np.array([4e-22]), stages=3)
    assert flat[0] == approx(3 * g ** 2 * (4e-22 + 1e-22) / (2 * (2 * np.pi * 1e6) ** 2), rel=1e-12)

    # an alternating sensitivity has no mean: flicker drops out, white stays
    alternating = np.array([g, -g] * 4)
    both = budget.stage_phase(np.array([1e6]), alternating, 1e-22, np.array([4e-22]), stages=3)
    assert both[0] == approx(3 * g ** 2 * 1e-22 / (2 * (2 * np.pi * 1e6) ** 2), rel=1e-12)


def test_flicker_through_slow_gain_matches_the_sensitivity_mean():
    g = 2e12
    flicker = np.array([4e-22])
    through_mean = budget.stage_phase(np.array([1e6]), np.full(8, g), 0.0, flicker)
    through_gain = budget.flicker_phase(np.array([1e6]), g / (2 * np.pi), flicker)
    assert through_gain == approx(through_mean, rel=1e-12)
    assert budget.flicker_phase(np.array([2e6]), g / (2 * np.pi), flicker) == approx(through_mean / 4, rel=1e-12)


def test_switched_current_weights():
    assert budget.switched_current(1.0, 0.0, 0.25) == approx(0.25)
    assert budget.switched_current(0.0, 1.0, 0.25) == approx(0.0625)
    with pytest.raises(BudgetError):
        budget.switched_current(1.0, 1.0, 1.5)


def test_split_white():
    frequency = np.logspace(4, 9, 51)
    density = 1e-24 * (1 + 1e6 / frequency)
    white, flicker = budget.split_white(frequency, density, 1e9)
    assert white == approx(1e-24 * 1.001, rel=1e-9)
    assert flicker[np.argmin(abs(frequency - 1e6))] == approx(1e-24 * (1 + 1 - 1.001), rel=1e-6)
    with pytest.raises(BudgetError):
        budget.split_white(frequency, density, 1e10)


def test_edge_time_noise():
    s = budget.edge_time_noise(F, 1e-12, np.zeros(F.size), 400e-12)
    assert s == approx(np.full(F.size, 2e-24 / 50e6))


# integration

def test_flat_phase_noise_integrates_to_its_bandwidth():
    variance = budget.integrate(F, np.full(F.size, 1e-12))
    assert variance == approx(1e-12 * (25e6 - 10e3), rel=1e-6)
    linear = np.linspace(0, 30e6, 3001)
    assert budget.integrate_linear(linear, np.full(linear.size, 1e-12)) == approx(variance, rel=1e-6)


def test_jitter_of_a_phase_variance():
    assert budget.jitter_ps(1e-4, 1e9) == approx(1e-2 / (2 * np.pi * 1e9) * 1e12)
    assert budget.jitter_ps(4e-4, 1e9) == approx(2 * budget.jitter_ps(1e-4, 1e9))


def test_spectrum_short_of_the_band_fails():
    with pytest.raises(BudgetError):
        budget.integrate(np.logspace(5, 8, 50), np.ones(50))
    with pytest.raises(BudgetError):
        budget.integrate(F, np.full(F.size, np.nan))


def test_total_and_cancel_gain():
    assert budget.total_ps([3.0, 4.0]) == approx(5.0)
    assert budget.cancel_gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert budget.cancel_gain_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(BudgetError):
        budget.total_ps([])


def test_dbc():
    assert budget.dbc(2e-10) == approx(-100.0)


# .noise files

def test_read_noise_keeps_devices_and_drops_components():
    noise = budget.read_noise(CASES / "noise_contributions.txt")
    assert sorted(noise["devices"]) == ["onoise.m.xa.msky130_fd_pr__nfet_01v8", "onoise_r.xslow.xb.x0.rbody",
                                        "onoise_rl"]
    assert noise["frequency"] == approx([1e4, 1e5, 1e6])
    assert budget.device_power(noise, ".xslow.") == pytest.approx([16e-18, 16e-18, 64e-18], rel=1e-6)
    with pytest.raises(BudgetError):
        budget.device_power(noise, ".xnone.")


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_unbalanced.txt", "empty.txt", "missing.txt"])
def test_bad_noise_file_fails(name):
    with pytest.raises(BudgetError):
        budget.read_noise(CASES / name)


# bench measurements

def test_kick_steps_sign_and_size():
    period = 1e-9
    reference = np.arange(40) * period
    kicked = reference.copy()
    kicked[12:] += 2e-12
    kicked[24:] -= 1e-12
    steps = measure.kick_steps(reference, kicked, [10, 22], 4, period, 1e-15)
    assert steps == approx([-2 * np.pi * 2e-3 / 1e-15, 2 * np.pi * 1e-3 / 1e-15])
    with pytest.raises(measure.MeasureError):
        measure.kick_steps(reference, kicked, [38], 4, period, 1e-15)


def test_on_grid_power_law_and_range():
    frequency = np.logspace(4, 9, 101)
    found = noise_bench.on_grid(frequency, 1e-20 / frequency, np.array([3e4, 2e6]))
    assert found == approx(1e-20 / np.array([3e4, 2e6]))
    with pytest.raises(noise_bench.BenchError):
        noise_bench.on_grid(frequency, 1e-20 / frequency, np.array([5e3, 1e6]))


def test_pump_duties():
    duties = noise_bench.pump_duties(1e-9, 0.2e-9)
    assert duties == approx({"up": 2.2 / 20, "dn": 1.2 / 20, "dac": 4 / 20})
    with pytest.raises(noise_bench.BenchError):
        noise_bench.pump_duties(0.2e-9, 1e-9)


def test_edge_sigma():
    assert noise_bench.edge_sigma(1e-15, 400e-12) == approx(math.sqrt(1e-15 * 200e-12))
    with pytest.raises(noise_bench.BenchError):
        noise_bench.edge_sigma(1e-15, 0.0)


# modulator, through a stand-in for modulator_noise.modulator_record

def stand_in_record(corner, fit, band, icp_code, gain_trim, word, cancel, seed=1, periods=1000, log=print):
    frequency = np.arange(0, 25.1e6, 25e3)
    level = 1e-13 if cancel else 4e-12
    return {"frequency": frequency, "phase_psd": np.full(frequency.size, level), "jitter_ps": 0.0,
            "spur_dbc": -52.0 if cancel else -31.0, "spur_hz": 763.0 * 64, "cpu_s": 0.0}


def test_modulator_shares():
    on = stand_in_record(None, None, 4, 1, 0, 0, 1)
    off = stand_in_record(None, None, 4, 1, 0, 0, 0)
    shares = noise_bench.modulator_shares(on, off, F_OUT)
    expected = math.sqrt(1e-13 * (25e6 - 10e3)) / (2 * np.pi * F_OUT) * 1e12
    assert shares["jitter_modulator_ps"] == approx(expected, rel=1e-6)
    assert shares["jitter_modulator_off_ps"] == approx(expected * math.sqrt(40), rel=1e-6)
    assert shares["frac_spur_dbc"] == -52.0
    assert shares["modulator_record_jitter_ps"] == 0.0

    swapped = noise_bench.modulator_shares(off, on, F_OUT)
    assert swapped["frac_spur_dbc"] == -31.0
    assert swapped["jitter_modulator_ps"] > swapped["jitter_modulator_off_ps"]


def test_modulator_record_without_a_key_fails():
    on = stand_in_record(None, None, 4, 1, 0, 0, 1)
    del on["phase_psd"]
    with pytest.raises(noise_bench.BenchError):
        noise_bench.modulator_shares(on, stand_in_record(None, None, 4, 1, 0, 0, 0), F_OUT)


def test_missing_modulator_module_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "modulator_noise", None)
    with pytest.raises(noise_bench.BenchError):
        noise_bench.load_modulator()
