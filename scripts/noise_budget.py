import math
from pathlib import Path

import numpy as np

F_REF = 50e6
BAND = (10e3, 25e6)
COMPONENT_SUFFIXES = (".", "_")


class BudgetError(ValueError):
    pass


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BudgetError(f"{name} {value!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise BudgetError(f"{name} {value} is not positive")
    return value


def _spectrum(frequency, density, name, zero=False, least=2):
    frequency = np.asarray(frequency, dtype=float)
    density = np.broadcast_to(np.asarray(density, dtype=float), frequency.shape)
    if frequency.ndim != 1 or frequency.size < least:
        raise BudgetError(f"{name}: fewer than {least} frequencies")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0) or frequency[0] < 0 \
            or (frequency[0] == 0 and not zero):
        raise BudgetError(f"{name}: frequencies not positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BudgetError(f"{name}: density not finite and non-negative")
    return frequency, np.array(density)


def offsets(points_per_decade=40, band=BAND):
    """Log grid of offsets covering the integration band."""
    low, high = band
    count = int(math.ceil(points_per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


# loop

def impedance_at(sweep_frequency, z, frequency):
    """Complex impedance interpolated in log magnitude and unwrapped phase, as loop_figures does."""
    sweep_frequency = np.asarray(sweep_frequency, dtype=float)
    z = np.asarray(z, dtype=complex)
    frequency = np.asarray(frequency, dtype=float)
    if z.shape != sweep_frequency.shape or sweep_frequency.size < 2 or not np.all(np.isfinite(z)):
        raise BudgetError("impedance does not match its frequencies, or is not finite")
    if np.any(np.diff(sweep_frequency) <= 0):
        raise BudgetError("impedance frequencies not rising")
    if frequency.min() < sweep_frequency[0] * 0.999 or frequency.max() > sweep_frequency[-1] * 1.001:
        raise BudgetError(f"offsets {frequency.min():.4g} to {frequency.max():.4g} Hz outside the sweep's "
                          f"{sweep_frequency[0]:.4g} to {sweep_frequency[-1]:.4g} Hz")
    log_f = np.log(sweep_frequency)
    magnitude = np.interp(np.log(frequency), log_f, np.log(np.abs(z)))
    phase = np.interp(np.log(frequency), log_f, np.unwrap(np.angle(z)))
    return np.exp(magnitude + 1j * phase)


def open_loop(frequency, z, icp, kvco, n, t_ref=1 / F_REF):
    """Open-loop gain icp kvco Z / (n s) with the pfd's sampling as a delay of t_ref/2; kvco in Hz/V."""
    icp, kvco, n = _positive(icp, "icp"), _positive(kvco, "kvco"), _positive(n, "n")
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return icp * kvco * np.asarray(z, dtype=complex) / (n * s) * np.exp(-s * t_ref / 2)


def oscillator_shaping(loop):
    """|1/(1+G)|^2, the high pass seen by the oscillator's own noise."""
    return np.abs(1 / (1 + np.asarray(loop))) ** 2


def forward_shaping(loop):
    """|G/(1+G)|^2, the low pass seen by noise at the loop's input."""
    loop = np.asarray(loop)
    return np.abs(loop / (1 + loop)) ** 2


# sources, each as one-sided output phase noise in rad^2/Hz

def oscillator_phase(l_free, loop):
    """Output phase noise of the oscillator's free-running L(f) (1/Hz, single sideband)."""
    return 2 * np.asarray(l_free, dtype=float) * oscillator_shaping(loop)


def current_phase(s_current, loop, icp, n):
    """Output phase noise of a current noise (A^2/Hz) into cp: referred to the pfd by icp/(2 pi) per radian."""
    icp, n = _positive(icp, "icp"), _positive(n, "n")
    return np.asarray(s_current, dtype=float) * (2 * np.pi * n / icp) ** 2 * forward_shaping(loop)


def vctrl_phase(frequency, s_voltage, loop, kvco):
    """Output phase noise of a voltage noise (V^2/Hz) on vctrl, which the loop high-passes."""
    kvco = _positive(kvco, "kvco")
    frequency = np.asarray(frequency, dtype=float)
    return np.asarray(s_voltage, dtype=float) * (kvco / frequency) ** 2 * oscillator_shaping(loop)


def edge_phase(frequency, s_time, loop, f_out):
    """Output phase noise of edge-time noise (s^2/Hz) at the pfd's div input."""
    f_out = _positive(f_out, "f_out")
    return np.asarray(s_time, dtype=float) * (2 * np.pi * f_out) ** 2 * forward_shaping(loop)


def phase_from_frequency_noise(frequency, s_voltage, kvco=1.0):
    """Free-running L(f) of a voltage noise (V^2/Hz) on a tuning input of kvco Hz/V, or of a
    frequency noise (Hz^2/Hz) with kvco left at 1."""
    kvco = _positive(kvco, "kvco")
    frequency = np.asarray(frequency, dtype=float)
    return kvco ** 2 * np.asarray(s_voltage, dtype=float) / (2 * frequency ** 2)


def flicker_phase(frequency, slow_gain, flicker, stages=3):
    """Free-running L(f) of one device kind's flicker in every stage, uncorrelated stage to stage.

    slow_gain is the frequency change per ampere of one device's current (Hz/A); flicker its excess
    current noise over white (A^2/Hz) at each frequency.
    """
    frequency, flicker = _spectrum(frequency, flicker, "flicker", least=1)
    slow_gain = float(slow_gain)
    if not math.isfinite(slow_gain):
        raise BudgetError(f"slow gain {slow_gain} is not finite")
    return stages * slow_gain ** 2 * flicker / (2 * frequency ** 2)


def stage_phase(frequency, sensitivity, white, flicker, stages=3):
    """Free-running L(f) of one device kind in every stage, uncorrelated stage to stage.

    sensitivity is the impulse sensitivity in rad/C at the node that the device drives, at phases
    spread evenly over a cycle; white is the device's white current noise
    (A^2/Hz) and flicker its excess over white at each frequency. From phi' = g(t) i(t):
    L = (mean(g)^2 S_flicker + mean(g^2) S_white) / (2 w^2).
    """
    gamma = np.asarray(sensitivity, dtype=float)
    if gamma.ndim != 1 or gamma.size < 2 or not np.all(np.isfinite(gamma)):
        raise BudgetError("impulse sensitivity needs two finite values or more")
    frequency, flicker = _spectrum(frequency, flicker, "flicker", least=1)
    white = float(white)
    if not (math.isfinite(white) and white >= 0):
        raise BudgetError(f"white density {white} is not finite and non-negative")
    omega = 2 * np.pi * frequency
    return stages * (np.mean(gamma) ** 2 * flicker + np.mean(gamma ** 2) * white) / (2 * omega ** 2)


def split_white(frequency, density, white_from):
    """White floor (the density at white_from) and the excess over it at each frequency."""
    frequency, density = _spectrum(frequency, density, "density")
    if not frequency[0] * 0.999 <= white_from <= frequency[-1] * 1.001:
        raise BudgetError(f"white point {white_from:.4g} Hz outside {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    white_from = min(max(white_from, frequency[0]), frequency[-1])
    white = float(np.exp(np.interp(math.log(white_from), np.log(frequency), np.log(np.maximum(density, 1e-300)))))
    return white, np.maximum(density - white, 0.0)


def switched_current(white, flicker, duty):
    """Time-averaged density of a current that reaches cp for a fraction duty of each period.

    White noise is chopped, so its power scales with duty; flicker is slow against the period,
    so it passes as its mean, duty squared.
    """
    duty = float(duty)
    if not 0 <= duty <= 1:
        raise BudgetError(f"duty {duty} outside 0 to 1")
    return duty * float(white) + duty ** 2 * np.asarray(flicker, dtype=float)


def edge_time_noise(frequency, sigma_white, flicker_relative, delay, f_sample=F_REF):
    """Edge-time noise (s^2/Hz, one-sided) of edges sampled at f_sample.

    sigma_white is each edge's uncorrelated rms jitter, spread over the first Nyquist band;
    flicker_relative is the relative current noise (1/Hz) that slowly modulates a path of the
    given delay.
    """
    f_sample = _positive(f_sample, "f_sample")
    frequency, flicker_relative = _spectrum(frequency, flicker_relative, "flicker")
    return 2 * float(sigma_white) ** 2 / f_sample + float(delay) ** 2 * flicker_relative


# integration

def integrate(frequency, s_phase, band=BAND):
    """Integral of a one-sided phase noise over the band, each interval taken as a power law."""
    frequency, s_phase = _spectrum(frequency, s_phase, "phase noise")
    low, high = band
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise BudgetError(f"spectrum {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover "
                          f"{low:.4g} to {high:.4g} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = np.interp(np.log(grid), np.log(frequency), s_phase)
    f1, f2, s1, s2 = grid[:-1], grid[1:], values[:-1], values[1:]
    trapezoids = (s1 + s2) / 2 * (f2 - f1)
    positive = (s1 > 0) & (s2 > 0)
    slope = np.where(positive, np.log(np.where(positive, s2 / np.where(s1 > 0, s1, 1), 1)) / np.log(f2 / f1), 0)
    ratio = f2 / f1
    near = np.abs(slope + 1) < 1e-9
    exponent = np.where(near, 1.0, slope + 1)
    power_law = np.where(near, s1 * f1 * np.log(ratio), s1 * f1 * (ratio ** exponent - 1) / exponent)
    return float(np.sum(np.where(positive, power_law, trapezoids)))


def integrate_linear(frequency, s_phase, band=BAND):
    """Integral over the band of a phase noise on a linear grid (an FFT's bins), trapezoids."""
    frequency, s_phase = _spectrum(frequency, s_phase, "phase noise", zero=True)
    low, high = band
    if frequency[0] > low or frequency[-1] < high * 0.999:
        raise BudgetError(f"spectrum {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover "
                          f"{low:.4g} to {high:.4g} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    return float(np.trapezoid(np.interp(grid, frequency, s_phase), grid))


def jitter_ps(variance, f_out):
    """rms jitter in ps of a phase variance (rad^2) at f_out."""
    if not (math.isfinite(variance) and variance >= 0):
        raise BudgetError(f"phase variance {variance} is not finite and non-negative")
    return math.sqrt(variance) / (2 * math.pi * _positive(f_out, "f_out")) * 1e12


def total_ps(shares):
    """Root-sum-square of jitter shares in ps."""
    values = [float(value) for value in shares]
    if not values or not all(math.isfinite(v) and v >= 0 for v in values):
        raise BudgetError(f"jitter shares {values} are not all finite and non-negative")
    return math.sqrt(sum(v * v for v in values))


def cancel_gain_db(jitter_off, jitter_on):
    return 20 * math.log10(_positive(jitter_off, "jitter with cancellation off") / _positive(jitter_on, "jitter"))


def dbc(s_phase):
    """Single-sideband L in dBc/Hz of a one-sided phase noise in rad^2/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(s_phase, dtype=float) / 2, 1e-300))


# ngspice .noise files

def read_noise(path):
    """An ngspice wrdata file of a .noise run with per-device contributions (wr_vecnames, single scale).

    Returns the frequencies, onoise_spectrum, inoise_spectrum and each device's total density, all
    in V/sqrt(Hz) or A/sqrt(Hz); component lines (a device's name extended by '.' or '_') are
    dropped. The devices' power must add up to the total.
    """
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text(encoding="latin-1").splitlines() if line.strip()]
    except OSError as error:
        raise BudgetError(f"{path}: {error}") from None
    if len(lines) < 3:
        raise BudgetError(f"{path}: no noise data")
    names = lines[0]
    if names[0] != "frequency" or "onoise_spectrum" not in names or "inoise_spectrum" not in names:
        raise BudgetError(f"{path}: header {' '.join(names[:4])}... is not a .noise wrdata header")
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError:
        raise BudgetError(f"{path}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BudgetError(f"{path}: rows do not have {len(names)} finite values")
    columns = {name: data[:, k] for k, name in enumerate(names)}
    known = set(names)
    devices = {}
    for name in names:
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        if any(name[:k] in known and name[k] in COMPONENT_SUFFIXES for k in range(len("onoise") + 1, len(name))):
            continue
        devices[name] = columns[name]
    frequency = columns["frequency"]
    if np.any(np.diff(frequency) <= 0):
        raise BudgetError(f"{path}: frequencies not rising")
    total = columns["onoise_spectrum"]
    if devices:
        summed = np.sqrt(sum(d ** 2 for d in devices.values()))
        if np.any(np.abs(summed / np.maximum(total, 1e-300) - 1) > 0.02):
            raise BudgetError(f"{path}: device contributions do not add up to onoise_spectrum")
    return {"frequency": frequency, "onoise": total, "inoise": columns["inoise_spectrum"], "devices": devices}


def device_power(noise, pattern):
    """Output noise power (per Hz) of the devices whose name contains pattern."""
    chosen = [density for name, density in noise["devices"].items() if pattern in name]
    if not chosen:
        raise BudgetError(f"no noise contribution from a device matching {pattern!r}")
    return sum(d ** 2 for d in chosen)
