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

COLD_US = modellib.COLD_US

# the K_VCO count's two 33-cycle counts can be off by 13 % together, and the pump code's rounding
# adds up to 5 %
GAIN_LOW = (1 - 0.13) * (1 - 0.05)
GAIN_HIGH = (1 + 0.13) * (1 + 0.05)


def loop_report(suffix, loop):
    return {f"bandwidth{suffix}_mhz": loop["unity_hz"] / 1e6, f"phase_margin{suffix}_deg": loop["margin_deg"],
            f"closed_loop_bw{suffix}_mhz": loop["closed_hz"] / 1e6, f"peaking{suffix}_db": loop["peaking_db"]}


def fit_figures(fit, info, n):
    """Figures of the fit: residuals, the logic's choice on the fitted oscillator, and the loop at
    that band's lock point."""
    icp = (fit.i_up + fit.i_dn) / 2
    scale = icp / modellib.pump_current(fit.icp_code)
    sweep = info["sweep"]
    choice = info["choice"]

    # fit at the lock point, with the band and pump code that the logic would choose on the fitted curves
    report({
        **loop_report("_fit", modellib.loop_figures(sweep["frequency"], sweep["z_loaded"], icp, info["kvco"], n)),
        "search_band_fit": choice["search_band"],
        "band_fit": info["band"],
        "vlock_fit_v": info["vlock"],
        "kvco_fit_mhz_per_v": info["kvco"] / 1e6,
        "kvco_counted_mhz_per_v": info["kvco_counted"] / 1e6,
        "icp_code_fit": fit.icp_code,
        "tuning_fit_error_pct": 100 * info["tuning_residual"],
        "tuning_three_point_error_pct": 100 * info["three_point_residual"],
        "sweep_vs_curve_pct": 100 * info["sweep_vs_curve"],
        "settled_vs_curve_pct": 100 * info["settled_vs_curve"],
        "icp_ua": icp * 1e6,
        "updn_mismatch_pct": 100 * (fit.i_up - fit.i_dn) / icp,
        "dac_lsb_vs_pump_pct": 100 * fit.q_lsb / fit.window / (icp / 128),
        "dac_trim_step_pct": 100 * fit.trim_step,
        "pfd_reset_ps": fit.pfd_pulse * 1e12,
        "cp_load_ff": fit.c_cp_load * 1e15,
        "vpre_low_v": fit.vpre["00"],
        "vpre_high_v": fit.vpre["10"],
    })

    # each band's gain over its frequency at vref, the span the ring covers
    gains = np.array(fit.gains)
    report({"kvco_relative_min_per_v": gains.min(), "kvco_relative_max_per_v": gains.max()})

    # the loop at the logic's aim and at the count's worst errors, pump current continuous
    nominal = scale * modellib.ICP_TARGET * (n / modellib.N_NOMINAL) / info["kvco"]
    for suffix, factor in (("_nominal", 1.0), ("_gain_low", GAIN_LOW), ("_gain_high", GAIN_HIGH)):
        report(loop_report(suffix, modellib.loop_figures(sweep["frequency"], sweep["z_loaded"], factor * nominal,
                                                         info["kvco"], n)))
    peak = modellib.margin_peak(sweep["frequency"], sweep["z_loaded"], nominal, info["kvco"], n)
    report({"margin_peak_gain": peak["gain"], "margin_peak_deg": peak["margin_deg"], "fit_cpu_s": cpu_seconds()})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--word", type=float, default=modellib.N_NOMINAL, help="division ratio, 11.0 to 22.0")
    parser.add_argument("--work", default=None)
    parser.add_argument("--save-fit", default=None, help="write the fit and the ring's start to this JSON file")
    parser.add_argument("--fit", default=None,
                        help="take the fit and the ring's start from a file of --save-fit at this corner")
    parser.add_argument("--fit-at", type=float, default=None,
                        help="fit at this division ratio, as make cold-starts does, and start at --word")
    args = parser.parse_args()

    corner = modellib.Corner.from_environment(args.work)
    word = modellib.frequency_word(args.word)
    n = modellib.word_ratio(word)
    target = modellib.F_REF * n
    fit_n = n if args.fit_at is None else modellib.word_ratio(modellib.frequency_word(args.fit_at))
    fit_target = modellib.F_REF * fit_n

    if args.fit is None:
        fit, info = modellib.fit_corner(corner, fit_target)
        bias = info["bias"]
        fit_figures(fit, info, fit_n)

        # the ring's own start from rest, on transistors, and the cold start from it
        ring, cold = modellib.shared_start(corner, fit, fit_target, word, COLD_US * 1e-6)
        report({"ring_start_us": ring["start"] * 1e6, "ring_start_mhz": ring["frequency"] / 1e6,
                "ring_start_cpu_s": cpu_seconds()})
        if args.save_fit:
            modellib.save_fit(args.save_fit, fit, corner=corner.name, word=args.word, bias=bias, ring=ring,
                              band=info["band"])
    else:
        fit, saved = modellib.load_fit(args.fit)
        if saved.get("corner") != corner.name:
            raise modellib.ModelError(f"{args.fit} was fitted at corner {saved.get('corner')}, not {corner.name}")
        bias, ring = saved["bias"], saved["ring"]
        choice = modellib.logic_choice(fit, word)
        print(f"fit taken from {args.fit}, fitted at N = {saved['word']}, curve band {saved['band']}")
        report({"fit_word": saved["word"], "search_band_fit": choice["search_band"], "band_fit": choice["band"],
                "icp_code_fit": choice["code"], "ring_start_us": ring["start"] * 1e6})
        cold = modellib.cold_start(corner, fit, word, tstop=COLD_US * 1e-6, start_at=ring["start"],
                                   require_lock=False)
    icp = (fit.i_up + fit.i_dn) / 2
    scale = icp / modellib.pump_current(fit.icp_code)

    report({
        "lock_band": cold["band"],
        "lock_icp_code": cold["icp_code"],
        "lock_gain_trim": cold["gain_trim"],
        "lock_flag_us": cold["lock_flag"] * 1e6,
        "close_us": cold["close"] * 1e6,
        "vctrl_min_after_close_v": cold["vctrl_min_after_close"],
    })
    if math.isnan(cold["frozen_at"]):
        print("calibration_frozen_us not measured: calibration did not freeze", file=sys.stderr)
    else:
        report({"calibration_frozen_us": cold["frozen_at"] * 1e6})
    if math.isnan(cold["ppm_after_lock"]):
        print("ppm_after_lock_worst not measured: the lock flag did not rise a window before the end",
              file=sys.stderr)
    else:
        report({"ppm_after_lock_worst": cold["ppm_after_lock"]})

    # the loop as the cold start left it: band and pump code chosen by the logic, K_VCO of that
    # band at its lock point, the filter loaded as at that band and code
    vlock, kvco = modellib.lock_point(fit, cold["band"], target)
    if args.fit is None and fit_n == n and (cold["band"], cold["icp_code"]) == (info["band"], fit.icp_code):
        sweep = info["sweep"]
    else:
        sweep = modellib.measure_filter(corner, bias, cold["band"], vlock, cold["icp_code"])
    icp_cold = scale * modellib.pump_current(cold["icp_code"])
    report({
        **loop_report("", modellib.loop_figures(sweep["frequency"], sweep["z_loaded"], icp_cold, kvco, n)),
        "lock_vctrl_v": vlock,
        "lock_kvco_mhz_per_v": kvco / 1e6,
        "loop_gain_vs_nominal": icp_cold / (scale * modellib.ICP_TARGET * (n / modellib.N_NOMINAL) / kvco),
    })

    # a cold start that does not settle is a measured result: its figure is left out, so its row fails
    if math.isnan(cold["lock_time"]):
        print(f"lock_time_us not measured in the cold start of {COLD_US} us: {cold['lock_note']}", file=sys.stderr)
    else:
        report({"lock_time_us": cold["lock_time"] * 1e6})
    report({"cpu_s": cpu_seconds()})


if __name__ == "__main__":
    try:
        main()
    except (modellib.ModelError, measure.MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
