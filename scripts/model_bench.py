#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import modellib  # noqa: E402


# the drift ramp follows the cold start: 165 C in 100 us is run as 10 us with the slow path's
# gm ten times larger during the ramp, so that ramp and slow loop keep their ratio within the
# run's CPU time while the main loop stays 8 to 30 times faster than the slow one
COLD_US = 12.0
DRIFT_RAMP_US = 10.0
DRIFT_AFTER_US = 2.0
DRIFT_BOOST = 10.0
SLOW_CAP = 20e-12


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def slow_figures(fit, info):
    """Slow path as fitted; its unity gain is taken with the integrating capacitor at its drawn value."""
    ratio = fit.kslow / fit.k1
    return {
        "slow_gm_us": fit.slow_gm * 1e6,
        "slow_set_v": fit.slow_vset,
        "slow_gain_ratio": ratio,
        "slow_range_low_pct": 100 * fit.slow_low,
        "slow_range_high_pct": 100 * fit.slow_high,
        "slow_bandwidth_khz": fit.slow_gm * ratio / (2 * np.pi * SLOW_CAP) / 1e3,
    }


def drift_report(cold, total, ramp):
    drift = modellib.drift_figures(cold, COLD_US * 1e-6)
    return {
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
    }


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--word", type=int, default=modellib.WORD)
    parser.add_argument("--step-ps", type=float, default=100.0)
    parser.add_argument("--no-transient", action="store_true", help="block fits and loop figures only")
    parser.add_argument("--drift-pct", type=float, default=None,
                        help="only the drift case: ramp the oscillator by this much after lock")
    parser.add_argument("--drift-ramp-us", type=float, default=DRIFT_RAMP_US,
                        help="time of the drift ramp after the cold start")
    parser.add_argument("--work", default=None)
    args = parser.parse_args()

    corner = modellib.Corner.from_environment(args.work)
    n = modellib.word_ratio(args.word)
    target = modellib.F_REF * n
    fit, info = modellib.fit_corner(corner, target)

    # loop gain from the fitted values and the filter's impedance
    icp = (fit.i_up + fit.i_dn) / 2
    sweep = info["sweep"]
    loop = modellib.loop_figures(sweep["frequency"], sweep["z_loaded"], icp, info["kvco"], n)
    report({
        "bandwidth_mhz": loop["unity_hz"] / 1e6,
        "phase_margin_deg": loop["margin_deg"],
        "closed_loop_bw_mhz": loop["closed_hz"] / 1e6,
        "peaking_db": loop["peaking_db"],
        "band": info["band"],
        "vlock_v": info["vlock"],
        "kvco_mhz_per_v": info["kvco"] / 1e6,
        "kvco_counted_mhz_per_v": info["kvco_counted"] / 1e6,
        "tuning_fit_error_pct": 100 * info["tuning_residual"],
        "icp_code": fit.icp_code,
        "icp_ua": icp * 1e6,
        "updn_mismatch_pct": 100 * (fit.i_up - fit.i_dn) / icp,
        "dac_lsb_vs_pump_pct": 100 * fit.q_lsb / fit.window / (icp / 128),
        "dac_trim_step_pct": 100 * fit.trim_step,
        "pfd_reset_ps": fit.pfd_pulse * 1e12,
        "cp_load_ff": fit.c_cp_load * 1e15,
        "fit_cpu_s": cpu_seconds(),
    })
    if args.no_transient:
        return
    report(slow_figures(fit, info))

    # the oscillator's drift at this corner, the larger of supply and temperature, ramped after the cold start
    if args.drift_pct is None:
        spans = modellib.measure_drift(corner, info["band"], fit.vref)
        report({"drift_supply_pct": 100 * spans["supply"], "drift_temp_pct": 100 * spans["temperature"]})
        total = modellib.worst_drift(spans)
    else:
        total = args.drift_pct / 100
    ramp = args.drift_ramp_us * 1e-6
    start = COLD_US * 1e-6
    cold_run = dict(tstop=start + ramp + DRIFT_AFTER_US * 1e-6, drift=(total / ramp, start, start + ramp),
                    boost=(DRIFT_BOOST, start, start + ramp), lock_until=start)
    if args.drift_pct is not None:
        cold = modellib.cold_start(corner, fit, args.word, require_lock=False, **cold_run)
        report(drift_report(cold, total, ramp))
        report({"cpu_s": cpu_seconds()})
        return

    # a loop that does not settle is a measured result: its figure is left out, so its row
    # fails as not measured, and the loop figures above still stand
    try:
        step = modellib.phase_step(corner, fit, info["band"], info["vlock"], fit.icp_code, args.word,
                                   args.step_ps * 1e-12, 2.5e-6)
        report({"settling_us": step["settling"] * 1e6, "phase_step_ps": args.step_ps})
        cold = modellib.cold_start(corner, fit, args.word, require_lock=False, **cold_run)
        if math.isnan(cold["lock_time"]):
            raise modellib.NotSettled(f"the cold start did not settle within 100 ppm by {COLD_US} us")
    except modellib.NotSettled as error:
        print(f"lock_time_us not measured: {error}", file=sys.stderr)
        report({"cpu_s": cpu_seconds()})
        return
    report({
        "lock_time_us": cold["lock_time"] * 1e6,
        "lock_flag_us": cold["lock_flag"] * 1e6,
        "lock_band": cold["band"],
        "lock_icp_code": cold["icp_code"],
        "lock_gain_trim": cold["gain_trim"],
    })

    # the loop as the cold start left it, band and pump code chosen by the logic
    try:
        vlock, kvco = modellib.lock_point(fit, cold["band"], target)
    except modellib.ModelError as error:
        print(f"cold-start loop not evaluated: {error}", file=sys.stderr)
    else:
        icp_cold = icp * modellib.pump_current(cold["icp_code"]) / modellib.pump_current(fit.icp_code)
        loop = modellib.loop_figures(sweep["frequency"], sweep["z_loaded"], icp_cold, kvco, n)
        report({
            "lock_vctrl_v": vlock,
            "lock_kvco_mhz_per_v": kvco / 1e6,
            "lock_bandwidth_mhz": loop["unity_hz"] / 1e6,
            "lock_phase_margin_deg": loop["margin_deg"],
        })
    report(drift_report(cold, total, ramp))
    report({"cpu_s": cpu_seconds()})


if __name__ == "__main__":
    try:
        main()
    except (modellib.ModelError, measure.MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
