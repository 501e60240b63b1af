import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import modellib  # noqa: E402
from benchlib import cpu_seconds, report  # noqa: E402
from modellib import ModelError, NotSettled  # noqa: E402

F_REF = modellib.F_REF
BAND = (10e3, 25e6)
SAMPLES_PER_PERIOD = 40
SETTLE_PERIODS = 100
# a Hann line spreads over its own bin and two on each side
LINE_HALF_WIDTH = 2
FLOOR_HALF_WIDTH = 16
# white noise fills the largest of 150 lobes to 4.6 times the floor's share in a typical record and
# 13 times once in 300 records, so a line must hold 16 times that share to count
LINE_THRESHOLD = 16.0
LFSR_BITS = 23
LFSR_SKIP = 4096
DRIFT_PPM = 5.0
SLIP_CYCLES = 0.5
LN2 = math.log(2)


def _record(values, name, min_size):
    try:
        return measure._array(values, name, min_size)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def _positive(value, name):
    try:
        number = measure._scalar(value, name)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    if number <= 0:
        raise ModelError(f"{name} {number} is not positive")
    return number


def _spectrum(frequency, psd):
    frequency = _record(frequency, "frequency", 8)
    psd = _record(psd, "psd", frequency.size)
    if psd.size != frequency.size:
        raise ModelError(f"{psd.size} PSD values against {frequency.size} frequencies")
    step = frequency[1] - frequency[0]
    if frequency[0] != 0 or step <= 0 or np.any(np.abs(np.diff(frequency) / step - 1) > 1e-6):
        raise ModelError("frequencies are not a uniform grid from DC")
    if np.any(psd < 0):
        raise ModelError("negative PSD")
    return frequency, psd, step


def excess_phase(t, cycles, carrier):
    """Phase of the oscillator against a carrier at exactly carrier Hz, in radians."""
    t, cycles = measure._wave(t, cycles, "cycles")
    carrier = _positive(carrier, "carrier")
    return 2 * np.pi * (cycles - carrier * t)


def record_window(t, phase, start, periods, samples=SAMPLES_PER_PERIOD, reference=F_REF):
    """Exactly periods reference periods of a phase on a uniform grid of samples points a period,
    from the first grid point at or after start."""
    t, phase = measure._wave(t, phase, "phase")
    periods, samples = int(periods), int(samples)
    if periods < 16 or samples < 4:
        raise ModelError(f"{periods} periods of {samples} samples is too short a record")
    step = 1 / (_positive(reference, "reference") * samples)
    first = int(np.searchsorted(t, start - 1e-3 * step))
    count = periods * samples
    if first + count > t.size:
        raise ModelError(f"the record holds {max(t.size - first, 0)} samples after {start:.4g} s, "
                         f"{count} needed")
    window = slice(first, first + count)
    if np.any(np.abs(np.diff(t[window]) / step - 1) > 1e-3):
        raise ModelError(f"the record is not a uniform grid of {step:.4g} s")
    return t[window], phase[window]


def drift_ppm(t, phase, carrier):
    """Mean frequency error over a phase record (radians) from its least-squares slope, in ppm."""
    t, phase = measure._wave(t, phase, "phase")
    slope = np.polyfit(t - t[0], phase, 1)[0]
    return float(slope / (2 * np.pi * _positive(carrier, "carrier")) * 1e6)


def phase_psd(phase, rate, segment=None):
    """One-sided PSD of a uniformly sampled phase record in rad^2/Hz, Hann window, linear trend removed.

    The sum of psd * df over every bin is the variance of the record, so psd / 2 is L(f) for
    small phase deviations. With segment (samples), the PSD is the mean over Hann segments of
    that length overlapping by half, which weights the record evenly at a coarser resolution.
    """
    phase = _record(phase, "phase", 64)
    rate = _positive(rate, "rate")
    if segment is None:
        return signal.periodogram(phase, rate, window="hann", detrend="linear", scaling="density")
    segment = int(segment)
    if not 64 <= segment <= phase.size:
        raise ModelError(f"segment of {segment} samples for a record of {phase.size}")
    return signal.welch(phase, rate, window="hann", nperseg=segment, noverlap=segment // 2,
                        detrend="linear", scaling="density")


def band_variance(frequency, psd, low=BAND[0], high=BAND[1]):
    """Phase variance (rad^2) of the bins whose centre lies from low to high."""
    frequency, psd, step = _spectrum(frequency, psd)
    low, high = _positive(low, "low"), _positive(high, "high")
    if not low < high <= frequency[-1]:
        raise ModelError(f"band {low:.4g} to {high:.4g} Hz does not fit a spectrum to {frequency[-1]:.4g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise ModelError(f"fewer than two bins of {step:.4g} Hz between {low:.4g} and {high:.4g} Hz")
    return float(np.sum(psd[inside]) * step)


def jitter_seconds(frequency, psd, carrier, low=BAND[0], high=BAND[1]):
    """RMS jitter over the band, from the phase PSD at the carrier."""
    return math.sqrt(band_variance(frequency, psd, low, high)) / (2 * np.pi * _positive(carrier, "carrier"))


def fractional_offsets(word, high, reference=F_REF, harmonics=16):
    """Offsets of the fractional spurs of a word up to high: each of the first harmonics multiples
    of the fractional offset, folded about every reference harmonic."""
    fraction = (int(word) & 0xFFFF) / 65536
    if fraction == 0:
        raise ModelError(f"word {int(word)} is an integer ratio and has no fractional spurs")
    high = _positive(high, "high")
    offsets = set()
    for m in range(1, harmonics + 1):
        base = (m * fraction) % 1
        if base == 0:
            continue
        for k in range(int(high / reference) + 2):
            for offset in ((k + base) * reference, (k + 1 - base) * reference):
                if offset <= high:
                    offsets.add(round(offset, 3))
    return np.array(sorted(offsets))


def largest_spur(frequency, psd, offsets, reference=F_REF):
    """Largest fractional line of a phase PSD at the given offsets, reference harmonics and DC left out.

    The power at an offset is the PSD summed over the Hann main lobe times the bin width, so a
    line reads the same at any resolution bandwidth. A line is detected when its lobe holds
    LINE_THRESHOLD times the local floor's share (the median of the bins on both sides, taken
    as a mean), and its power is then the lobe less that share. Where no line is detected, the
    whole lobe (line and noise together) is taken, which bounds a hidden line at this
    resolution. Returns the largest of these in dBc (single sideband, 10 log10 of half the
    power in rad^2), its offset, and whether it is a detected line.
    """
    frequency, psd, step = _spectrum(frequency, psd)
    offsets = _record(offsets, "offsets", 1)
    reference = _positive(reference, "reference")
    guard = LINE_HALF_WIDTH + 2
    harmonic = np.abs(frequency - reference * np.round(frequency / reference)) <= guard * step
    harmonic &= frequency >= reference / 2

    best = None
    for offset in offsets:
        k = int(round(offset / step))
        if k < guard or k + FLOOR_HALF_WIDTH >= frequency.size or harmonic[k]:
            continue
        side = np.r_[max(k - FLOOR_HALF_WIDTH, 0):k - guard + 1, k + guard:k + FLOOR_HALF_WIDTH + 1]
        side = side[~harmonic[side]]
        if side.size < FLOOR_HALF_WIDTH:
            continue
        floor = np.median(psd[side]) / LN2 * (2 * LINE_HALF_WIDTH + 1) * step
        line = np.sum(psd[k - LINE_HALF_WIDTH:k + LINE_HALF_WIDTH + 1]) * step
        detected = line > LINE_THRESHOLD * floor
        power = line - floor if detected else line
        if best is None or power > best[1]:
            best = (detected, power, frequency[k])
    if best is None:
        raise ModelError(f"none of {offsets.size} offsets lies inside the spectrum with a floor beside it")
    detected, power, offset = best
    return 10 * math.log10(power / 2), float(offset), bool(detected)


def lfsr_state(steps, seed=1):
    """State of the modulator's dither LFSR (rtl/dsm.sv) steps clocks after it held seed."""
    seed, steps = int(seed), int(steps)
    mask = (1 << LFSR_BITS) - 1
    if not 0 < seed <= mask or steps < 0:
        raise ModelError(f"LFSR seed {seed} or step count {steps} out of range")
    state = seed
    for _ in range(steps):
        state = ((state << 1) & mask) | (((state >> 22) ^ (state >> 17)) & 1)
    return state


def record_figures(t, cycles, word, periods, start):
    """Spectrum, jitter and fractional spur of periods reference periods of the oscillator's phase
    (cycles against t) from start; a record that slips a cycle or runs off frequency fails."""
    carrier = F_REF * modellib.word_ratio(word)
    t, cycles = record_window(t, cycles, start, periods)
    phase = excess_phase(t, cycles, carrier)
    drift = drift_ppm(t, phase, carrier)
    wander = np.ptp(signal.detrend(phase)) / (2 * np.pi)
    if abs(drift) > DRIFT_PPM or wander > SLIP_CYCLES:
        raise NotSettled(f"the record runs {drift:.3g} ppm off {carrier / 1e6:.4f} MHz and its phase spans "
                         f"{wander:.3g} cycles: not in lock")
    frequency, psd = phase_psd(phase, F_REF * SAMPLES_PER_PERIOD)
    spur_dbc, spur_hz, detected = largest_spur(frequency, psd, fractional_offsets(word, carrier / 2))
    return {"frequency": frequency, "phase_psd": psd, "jitter_ps": jitter_seconds(frequency, psd, carrier) * 1e12,
            "spur_dbc": spur_dbc, "spur_hz": spur_hz, "spur_detected": detected,
            "resolution_hz": float(frequency[1]), "drift_ppm": drift, "wander_cycles": float(wander)}


def modulator_run(corner, fit, band, icp_code, gain_trim, word, cancel, periods, lfsr, name=None):
    """Model run from the presets at the lock point, long enough for SETTLE_PERIODS and then periods
    reference periods, with the dither LFSR set to lfsr once the modulator is out of reset;
    returns the run and the time at which the record starts."""
    carrier = F_REF * modellib.word_ratio(word)
    period = 1 / carrier

    # first comparison at the lock point, as in the phase step
    vlock, _ = modellib.lock_point(fit, band, carrier)
    plusargs = modellib.manual_plusargs(band, icp_code, word, gain_trim, cancel)
    plusargs.append(f"+lfsr={int(lfsr)}")
    first, error = modellib.first_feedback_edge(corner, fit, plusargs, vlock, after=modellib.START_CYCLES * period,
                                                word=word)
    ref_start = first - (2 + error) * period

    start = ref_start + SETTLE_PERIODS / F_REF
    tstop = start + (periods + 1) / F_REF
    name = name or f"modulator_{'on' if cancel else 'off'}"
    run = modellib.run_model(corner, fit, name, tstop, plusargs, ref_start, preset=vlock,
                             resolution=1 / (F_REF * SAMPLES_PER_PERIOD), enable_at=ref_start - period / 2,
                             slow=False)

    # a model built before the +lfsr hook ignores it
    if f"dither lfsr = {int(lfsr)} " not in Path(corner.runs[name]).read_text():
        raise ModelError(f"{name}: the model did not set the dither LFSR, rebuild {modellib.VVP}")
    return run, start


def modulator_record(corner, fit, band, icp_code, gain_trim, word, cancel, seed=1, periods=1000, log=print):
    """Phase noise and fractional spur of the model in lock, from a record of periods reference periods.

    The model starts from the presets at the lock point with the band, pump code and gain trim
    given (calibration off, slow path held), settles for SETTLE_PERIODS and then records the
    oscillator's phase. Every device in the model is noiseless, so the record holds only the
    modulator's quantization noise, or its residue after cancellation. That noise is
    deterministic for a word and a seed. The logic resets its dither LFSR to 1 (seed 1), and
    the run moves it LFSR_SKIP steps along its sequence, past the start in which its ones are
    sparse; another seed gives another stretch of the same sequence.

    phase_psd is one-sided in rad^2/Hz at the output, so its integral over frequency is the
    phase variance. jitter_ps integrates it from 10 kHz to 25 MHz (from the first bin where the
    resolution is coarser), and spur_dbc, spur_hz and spur_detected are largest_spur's figures
    over the word's fractional offsets up to half the output frequency.
    """
    lfsr = lfsr_state(LFSR_SKIP, seed)
    if cancel not in (0, 1):
        raise ModelError(f"cancel {cancel} is neither 0 nor 1")
    periods = int(periods)
    if periods < 16:
        raise ModelError(f"{periods} reference periods is too short a record")
    before = cpu_seconds()
    run, start = modulator_run(corner, fit, band, icp_code, gain_trim, word, cancel, periods, lfsr)
    figures = record_figures(run["t"], run["phase"], word, periods, start)
    figures["cpu_s"] = cpu_seconds() - before
    log(f"cancel {cancel}: {periods} periods at N = {modellib.word_ratio(word):.6g}, band {band}, pump code "
        f"{icp_code}, gain trim {gain_trim}: {figures['jitter_ps']:.3f} ps, spur {figures['spur_dbc']:.1f} dBc at "
        f"{figures['spur_hz'] / 1e6:.4f} MHz{'' if figures['spur_detected'] else ' (lobe power, no line stands out)'}, "
        f"{figures['cpu_s']:.0f} CPU s")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--word", type=float, default=modellib.N_NOMINAL, help="division ratio, 11.0 to 22.0")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--icp-code", type=int, required=True)
    parser.add_argument("--gain-trim", type=int, nargs="+", required=True)
    parser.add_argument("--cancel", type=int, nargs="+", default=[1, 0])
    parser.add_argument("--periods", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--windows", type=int, nargs="*", default=[],
                        help="also cut the run into consecutive records of these lengths")
    parser.add_argument("--welch", type=int, default=None,
                        help="also the whole run's mean PSD over segments of this many periods")
    parser.add_argument("--work", default=None)
    args = parser.parse_args()

    corner = modellib.Corner.from_environment(args.work)
    word = modellib.frequency_word(args.word)
    fit, _ = modellib.fit_corner(corner, F_REF * modellib.word_ratio(word))
    report({"fit_cpu_s": cpu_seconds()})
    for cancel in args.cancel:
        for trim in args.gain_trim:
            before = cpu_seconds()
            run, start = modulator_run(corner, fit, args.band, args.icp_code, trim, word, cancel, args.periods,
                                       lfsr_state(LFSR_SKIP, args.seed))
            prefix = f"cancel{cancel}_trim{trim}"
            report({f"{prefix}_cpu_s": cpu_seconds() - before})
            for length in sorted(set(args.windows + [args.periods])):
                for index in range(args.periods // length):
                    figures = record_figures(run["t"], run["phase"], word, length, start + index * length / F_REF)
                    report({f"{prefix}_{length}_{index}_{name}": figures[name] for name in
                            ("jitter_ps", "spur_dbc", "spur_hz", "spur_detected", "drift_ppm", "wander_cycles")})
            if args.welch:
                t, cycles = record_window(run["t"], run["phase"], start, args.periods)
                frequency, psd = phase_psd(excess_phase(t, cycles, F_REF * modellib.word_ratio(word)),
                                           F_REF * SAMPLES_PER_PERIOD, args.welch * SAMPLES_PER_PERIOD)
                report({f"{prefix}_{args.periods}_welch{args.welch}_jitter_ps":
                        jitter_seconds(frequency, psd, F_REF * modellib.word_ratio(word)) * 1e12})


if __name__ == "__main__":
    try:
        main()
    except (ModelError, measure.MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
