#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import modellib  # noqa: E402
from benchlib import (COSIM_VVP, F_REF, VCTRL_POINTS, Bench, BenchError, Word, cosim_lines, edge_log,  # noqa: E402
                      main_guard, preset_plusargs, report, seconds)

RETIMER_EDGES = [("sa", "rise", "sa_delay"), ("sb", "rise", "sb_delay"), ("div", "rise", "div_delay"),
                 ("dnoff", "rise", "dnoff_rise"), ("dnoff", "fall", "dnoff_fall"),
                 ("dacen", "rise", "dacen_rise"), ("dacen", "fall", "dacen_fall")]
DIVRAW_PERIODS = 20
WINDOW = 1e-6
MODEL_TSTOP = 2.5e-6
AGREEMENT_SPAN = 0.5e-6


def fit_retimer(bench, band, vlock):
    """Each retimer window's delay from its clock edge, with a divraw pulse every 20 VCO periods."""
    period = bench.word.period
    start = 15 * period
    lines = bench.prologue("retimer delays") + bench.oscillator(band)
    lines += [
        "xretimer vdd vss ck divraw div dnoff dacen sa sb dck retimer",
        "xdiv vdd vss div dummy_div logic_out",
        "cdacen dacen vss 30f",
        "csa sa vss 10f",
        "csb sb vss 10f",
        f"vctrl vctrl 0 {vlock:.5f}",
        f"vdivraw divrawsource 0 pulse(0 {bench.vdd} {start + 0.3 * period:.4e} 60p 60p {0.9 * period:.4e}"
        f" {DIVRAW_PERIODS * period:.4e})",
        "rdivraw divrawsource divraw 300",
        ".ic v(xring.n1)=0",
    ]
    tstop = start + (2 * DIVRAW_PERIODS + 10) * period
    waves = bench.run("retimer_fit", lines, ["v(ck)", "v(sa)", "v(sb)", "v(div)", "v(dnoff)", "v(dacen)"], tstop)
    ck_edges = measure.crossings(*waves["ck"], bench.vdd / 2, "rise")
    delays = {}
    for name, edge, key in RETIMER_EDGES:
        times = measure.crossings(*waves[name], bench.vdd / 2, edge)
        times = times[times > start + period]
        if times.size < 2:
            raise BenchError(f"retimer fit: {times.size} {edge} edges of {name} after the first divider pulse")
        index = np.searchsorted(ck_edges, times) - 1
        delays[key] = float(np.mean(times - ck_edges[index]))
    return delays


def behavioural_ring(freqs, vdd):
    slope = (freqs[-1] - freqs[0]) / (VCTRL_POINTS[-1] - VCTRL_POINTS[0])
    cntl = [0.0] + VCTRL_POINTS + [vdd]
    freq = [max(1e6, freqs[0] - slope * VCTRL_POINTS[0])] + list(freqs) \
        + [freqs[-1] + slope * (vdd - VCTRL_POINTS[-1])]
    return (".model ring_model d_osc(cntl_array=[" + " ".join(f"{c:.4f}" for c in cntl) + "] freq_array=["
            + " ".join(f"{f:.6e}" for f in freq) + "] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)")


def model_response(bench, band, vlock, icp, step_ps, cancel, trim):
    """The model fitted at this corner, run from the same band, pump code and phase step, at its own lock vctrl."""
    corner = modellib.Corner.from_environment(bench.work / "model")
    fit, _ = modellib.fit_corner(corner, bench.word.f_target)
    model_vlock, _ = modellib.lock_point(fit, band, bench.word.f_target)
    return modellib.phase_step(corner, fit, band, model_vlock, icp, bench.word.value, step_ps * 1e-12, MODEL_TSTOP,
                               trim=trim, cancel=cancel)


def loop_bench(bench, tstop_limit, step_ps, cancel, trim):
    band, freqs, vlock, kvco, icp = bench.presets()
    model = model_response(bench, band, vlock, icp, step_ps, cancel, trim)
    settling = model["settling"]
    tstop = min(tstop_limit, settling + WINDOW + 0.2e-6)
    delays = fit_retimer(bench, band, vlock)
    period = bench.word.period
    # divraw is a wrapper output, so it switches with ck; the retimer samples it a period later either way
    plusargs = preset_plusargs(bench.word, band, icp, trim, cancel, reset_ns=1.0) + ["+divider_delay=0"]
    plusargs += [f"+{key}={value * 1e9:.5f}" for key, value in delays.items()]
    ports = [f"t{k}" for k in range(6, -1, -1)] + [f"b{k}" for k in range(2, -1, -1)]
    gated = ["div", "dnoff", "dacen"]

    def behavioural(enable_at):
        lines = [
            behavioural_ring(freqs, bench.vdd),
            "aring vctrl ck_d ring_model",
            "cw_ring vctrl vss 30f",
        ]
        lines += cosim_lines(bench, plusargs, {"ck": "ck_d"}, ["sa", "sb"], ports)
        lines += [
            f".model to_enable adc_bridge(in_low={bench.vdd / 2} in_high={bench.vdd / 2})",
            f"venable enable 0 pwl(0 0 {enable_at:.12e} 0 {enable_at + 1e-12:.12e} {bench.vdd})" if enable_at > 0
            else f"venable enable 0 {bench.vdd}",
            "aenable [enable] [enable_d] to_enable",
            ".model gate d_and(rise_delay=1e-12 fall_delay=1e-12)",
        ]
        lines += [f"agate_{o} [{o}_q enable_d] {o}_g gate" for o in gated]
        return lines + ["agated [" + " ".join(f"{o}_g" for o in gated) + "] [" + " ".join(gated) + "] to_analog"]

    # the reference starts at the lock point r5 - (2 + e) periods of the first comparison once the
    # modulator runs the word, plus the step; feedback, dnoff and DAC windows reach the charge path only
    # from half a period before that lock point, as in the model
    start = modellib.START_CYCLES * period
    lines = bench.prologue("timing of the first comparison") + behavioural(0.0) + [f"vctrl vctrl 0 {vlock:.5f}"]
    first = bench.run("loop_start", lines, ["v(div)"], start + 40 * period)
    div_edges = measure.crossings(*first["div"], bench.vdd / 2, "rise")
    div_edges = div_edges[div_edges > start]
    if div_edges.size == 0:
        raise BenchError(f"no feedback edge after {start * 1e9:.0f} ns")
    error = modellib.edge_error(bench.work / "logic.txt", div_edges[0], bench.word.value)
    t_lock = div_edges[0] - (2 + error) * period
    t_ref0 = t_lock + step_ps * 1e-12

    lines = bench.prologue("closed loop, behavioural oscillator and dividers")
    lines += bench.controls(icp, trim) + behavioural(t_lock - period / 2)
    lines += [
        "xcharge vdd vss ref div dnoff dacen sa sb pd sel1 sel0 hold icp3 icp2 icp1 icp0"
        " g5 g4 g3 g2 g1 g0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 iref_ring sign cp vctrl pll_charge",
        "xring_load vdd vss iref_ring ring_bias_load",
        f"vref refsource 0 pulse(0 {bench.vdd} {t_ref0:.6e} 50p 50p 9.95n 20n)",
        "rref refsource ref 200",
        f".ic v(cp)={vlock:.5f} v(vctrl)={vlock:.5f} v(xcharge.xfilter.zero)={vlock:.5f}",
    ]
    waves = bench.run("loop", lines, ["v(ref)", "v(div)", "v(cp)", "v(vctrl)"], t_ref0 + tstop, maxstep=100e-12)
    t_stop = waves["ref"][0][-1]
    shift = t_ref0 - model["ref_start"]
    agreement = modellib.agreement_pct(model["t"] + shift, model["vctrl"], *waves["vctrl"], t_ref0,
                                       t_ref0 + max(settling, AGREEMENT_SPAN), baseline=t_lock - period)
    ck_edges = edge_log(bench.work / "ck_edges.txt")
    lock_ppm, _ = measure.frequency_error_ppm(ck_edges, bench.word.f_target, t_stop - WINDOW, t_stop, 16 / F_REF)
    t, cp = waves["cp"]
    peak, low, high = measure.swing(t, cp, waves["vctrl"][1], t_stop - 1e-6, t_stop)
    ref_edges = measure.crossings(*waves["ref"], bench.vdd / 2, "rise")
    div_edges = measure.crossings(*waves["div"], bench.vdd / 2, "rise")
    offset = measure.mean_offset_periods(ref_edges[ref_edges > t_stop - 1e-6],
                                         div_edges[div_edges > t_stop - 1e-6] - 2 * period, period)
    figures = {
        "lock_ppm": lock_ppm,
        "agreement_pct": agreement,
        "model_settling_us": settling * 1e6,
        "run_us": tstop * 1e6,
        "cp_swing_mv": peak * 1e3,
        "cp_above_vctrl_mv": high * 1e3,
        "cp_below_vctrl_mv": low * 1e3,
        "ref_from_r3_periods": offset,
        "band": band,
        "pump_code": icp,
        "vctrl_preset_v": vlock,
        "ring_kvco_mhz_per_v": kvco / 1e6,
        "vctrl_end_v": waves["vctrl"][1][-1],
        "phase_step_ps": step_ps,
        "word_n": bench.word.n,
        "gain_trim": trim,
    }
    figures.update({f"retimer_{key}_ps": value * 1e12 for key, value in delays.items()})
    report(figures)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--word", default="19.3125")
    parser.add_argument("--tstop", default="3u")
    parser.add_argument("--step-ps", type=float, default=300.0)
    parser.add_argument("--cancel", type=int, default=1)
    parser.add_argument("--trim", type=int, default=0)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/bench"))
    args = parser.parse_args()
    if not COSIM_VVP.exists():
        raise BenchError(f"{COSIM_VVP} is missing: run make build")
    if not -20 <= args.trim <= 20:
        raise BenchError(f"gain trim {args.trim} outside -20 to 20")
    loop_bench(Bench(args.work, Word(args.word)), seconds(args.tstop), args.step_ps, args.cancel, args.trim)


if __name__ == "__main__":
    main_guard(main)
