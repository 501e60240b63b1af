#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import modellib  # noqa: E402
from benchlib import cpu_seconds, report  # noqa: E402


# the drift ramp follows the cold start: 165 C in 100 us is run as 10 us with the slow path's
# gm ten times larger during the ramp, so that ramp and slow loop keep their ratio within the
# run's CPU time while the main loop stays 8 to 30 times faster than the slow one
# the ramp starts 12 us after the reset release, as calibration still runs
RAMP_START_US = 12.0
DRIFT_RAMP_US = 10.0
DRIFT_AFTER_US = 2.0
DRIFT_BOOST = 10.0
SLOW_CAP = 20e-12


def slow_figures(fit, band):
    """Slow path as fitted at a band; its unity gain is taken with the integrating capacitor at its drawn value."""
    ratio = fit.kslow / fit.gains[band]
    return {
        "slow_gm_us": fit.slow_gm * 1e6,
        "slow_set_v": fit.slow_vset,
        "slow_gain_ratio": ratio,
        "slow_range_low_pct": 100 * fit.slow_low,
        "slow_range_high_pct": 100 * fit.slow_high,
        "slow_bandwidth_khz": fit.slow_gm * ratio / (2 * np.pi * SLOW_CAP) / 1e3,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--word", type=float, default=modellib.N_NOMINAL, help="division ratio, 11.0 to 22.0")
    parser.add_argument("--drift-pct", type=float, default=None,
                        help="ramp the oscillator by this much in place of the drift measured at the corner")
    parser.add_argument("--drift-ramp-us", type=float, default=DRIFT_RAMP_US)
    parser.add_argument("--work", default=None)
    args = parser.parse_args()

    corner = modellib.Corner.from_environment(args.work)
    word = modellib.frequency_word(args.word)
    fit, info = modellib.fit_corner(corner, modellib.F_REF * modellib.word_ratio(word))
    report(slow_figures(fit, info["band"]))

    # the larger of the supply and temperature drifts at this corner, ramped after the cold start
    if args.drift_pct is None:
        spans = modellib.measure_drift(corner, info["band"], fit.vref)
        report({"drift_supply_pct": 100 * spans["supply"], "drift_temp_pct": 100 * spans["temperature"]})
        total = modellib.worst_drift(spans)
    else:
        total = args.drift_pct / 100

    ring = modellib.ring_start(corner)
    report({"ring_start_us": ring["start"] * 1e6})
    ramp = args.drift_ramp_us * 1e-6
    start = RAMP_START_US * 1e-6
    cold = modellib.cold_start(corner, fit, word, tstop=start + ramp + DRIFT_AFTER_US * 1e-6,
                               start_at=ring["start"], drift=(total / ramp, start, start + ramp),
                               boost=(DRIFT_BOOST, start, start + ramp), lock_until=start, require_lock=False)
    drift = modellib.drift_figures(cold, start)
    if not math.isnan(cold["lock_time"]):
        report({"lock_time_us": cold["lock_time"] * 1e6})
    report({
        "lock_band": cold["band"],
        "lock_icp_code": cold["icp_code"],
        "drift_pct": 100 * total,
        "drift_ramp_us": ramp * 1e6,
        "drift_boost": DRIFT_BOOST,
        "drift_lock_held": int(drift["held"]),
        "drift_ppm_worst": drift["ppm_worst"],
        "drift_ppm_end": drift["ppm_end"],
        "drift_vctrl_start_v": drift["vctrl_start"],
        "drift_vctrl_min_v": drift["vctrl_min"],
        "drift_vctrl_max_v": drift["vctrl_max"],
        "drift_vint_start_v": drift["vint_start"],
        "drift_vint_end_v": drift["vint_end"],
        "cpu_s": cpu_seconds(),
    })


if __name__ == "__main__":
    try:
        main()
    except (modellib.ModelError, measure.MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
