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
from benchlib import (COSIM_VVP, F_REF, VCTRL_POINTS, Bench, BenchError, Word, cosim_lines,  # noqa: E402
                      flop_low, main_guard, preset_plusargs, report, ring_edges, seconds)

RETIMER_EDGES = [("sa", "rise", "sa_delay"), ("sb", "rise", "sb_delay"), ("div", "rise", "div_delay"),
                 ("dnoff", "rise", "dnoff_rise"), ("dnoff", "fall", "dnoff_fall"),
                 ("dacen", "rise", "dacen_rise"), ("dacen", "fall", "dacen_fall")]
DIVRAW_PERIODS = 20
WINDOW = 1e-6
AGREEMENT_SPAN = 0.5e-6
FIRST_DIVISIONS = 8
FIRST_ERROR = 0.25
# reference cycles in lock before the step, so that the DAC's windows have run and each loop sits at its
# own static offset when the step comes
STEP_AFTER = 25
MODEL_TSTOP = 2.5e-6 + STEP_AFTER / F_REF


def fit_retimer(bench, band, vlock):
    """Each retimer window's delay from its clock edge, with a divraw pulse every 20 VCO periods."""
    period = bench.word.period
    start = 15 * period
    lines = bench.prologue("retimer delays") + bench.oscillator(band)
    lines += [
        "xretimer vdd vss ck divraw div dnoff dacen sa sb dck vss retimer",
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


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def lut(name, inputs, output, function):
    """A d_lut of function(index), with inputs[0] the least significant bit of the index."""
    table = "".join(str(int(function(index))) for index in range(2 ** len(inputs)))
    return [f".model {name}_table d_lut(table_values=\"{table}\" rise_delay=1e-12 fall_delay=1e-12)",
            f"a{name} [{' '.join(inputs)}] {output} {name}_table"]


def digital_timing(delays):
    """Divider and retimer as XSPICE gates on ck_d, with the modulus from p4_q..p0_q.

    Event-driven gates follow ngspice back over a rejected step, which the co-simulated logic
    cannot, so the ring-rate timing stays out of it.
    """
    flop = 1e-12
    lines = [
        f".model flop0 d_dff(clk_delay={flop} set_delay={flop} reset_delay={flop} ic=0 rise_delay={flop} fall_delay={flop})",
        f".model flop1 d_dff(clk_delay={flop} set_delay={flop} reset_delay={flop} ic=1 rise_delay={flop} fall_delay={flop})",
    ]
    count = [f"count{k}" for k in range(5)]
    modulus = [f"modulus{k}" for k in range(5)]

    # count up to the modulus, then restart at 0 and load the next modulus from p
    state = count + modulus
    lines += lut("wrap", state, "wrap", lambda i: (i & 31) + 1 >= (i >> 5))
    for k in range(5):
        lines += lut(f"next_count{k}", state, f"next_count{k}",
                     lambda i, k=k: 0 if (i & 31) + 1 >= (i >> 5) else bits((i & 31) + 1, 6)[k])
        lines += lut(f"next_modulus{k}", [f"modulus{k}", f"p{k}_q", "wrap"], f"next_modulus{k}",
                     lambda i: (i >> 1) & 1 if i >> 2 else i & 1)
        lines.append(f"acount{k} next_count{k} ck_d NULL NULL count{k} NULL flop0")
        lines.append(f"amodulus{k} next_modulus{k} ck_d NULL NULL modulus{k} NULL flop{bits(19, 5)[k]}")
    lines.append("adivraw wrap ck_d NULL NULL divraw_x NULL flop0")

    # retimer taps, and its windows with the delays fitted to the transistor retimer
    previous = "divraw_x"
    for k in range(8):
        lines.append(f"atap{k} {previous} ck_d NULL NULL tap{k} NULL flop0")
        previous = f"tap{k}"

    def delayed(name, rise, fall):
        return f".model {name}_delay d_buffer(rise_delay={max(rise - flop, flop):.4e} fall_delay={max(fall - flop, flop):.4e})"

    lines += [
        delayed("sa", delays["sa_delay"], delays["sa_delay"]), "asa tap0 sa_x sa_delay",
        delayed("dnoff", delays["dnoff_rise"], delays["dnoff_fall"]), "adnoff tap4 dnoff_x dnoff_delay",
        f".model div_delay d_or(rise_delay={max(delays['div_delay'] - flop, flop):.4e}"
        f" fall_delay={max(delays['div_delay'] - flop, flop):.4e})",
        "adiv [tap5 tap6] div_x div_delay",
        delayed("sb", delays["sb_delay"], delays["sb_delay"]), "asb tap7 sb_x sb_delay", "adck tap7 dck_d sb_delay",
        f".model dacen_delay d_or(rise_delay={max(delays['dacen_rise'] - flop, flop):.4e}"
        f" fall_delay={max(delays['dacen_fall'] - flop, flop):.4e})",
        "adacen [tap1 tap2 tap3 tap4] dacen_x dacen_delay",
    ]
    return lines


def model_response(bench, band, icp, step_ps, cancel, trim, error_word):
    """The model fitted at this corner, run from the same band, pump code and phase step, at its own lock
    vctrl, from the division of the modulator's sequence that has the transistor run's first error word."""
    corner = modellib.Corner.from_environment(bench.work / "model")
    fit, _ = modellib.fit_corner(corner, bench.word.f_target)
    model_vlock, _ = modellib.lock_point(fit, band, bench.word.f_target)
    return modellib.phase_step(corner, fit, band, model_vlock, icp, bench.word.value, step_ps * 1e-12, MODEL_TSTOP,
                               trim=trim, cancel=cancel, require_settled=bool(cancel), error_word=error_word,
                               step_after=STEP_AFTER)


def loop_bench(bench, tstop_limit, step_ps, cancel, trim):
    band, freqs, vlock, kvco, icp = bench.presets()
    delays = fit_retimer(bench, band, vlock)
    period = bench.word.period
    plusargs = preset_plusargs(bench.word, band, icp, trim, cancel, reset_ns=1.0, external=True)
    ports = [f"t{k}" for k in range(6, -1, -1)] + [f"b{k}" for k in range(2, -1, -1)] + [f"o{k}" for k in range(5, -1, -1)]
    gated = ["div", "dnoff", "dacen"]

    def behavioural(enable_at):
        lines = [
            behavioural_ring(freqs, bench.vdd),
            "aring vctrl ck_d ring_model",
            "cw_ring vctrl vss 30f",
        ]
        lines += cosim_lines(bench, plusargs, {"dck": "dck_d", "dacen": "dacen_x"}, [], ports)
        lines += digital_timing(delays)
        lines += [
            f".model to_enable adc_bridge(in_low={bench.vdd / 2} in_high={bench.vdd / 2})",
            f"venable enable 0 pwl(0 0 {enable_at:.12e} 0 {enable_at + 1e-12:.12e} {bench.vdd})" if enable_at > 0
            else f"venable enable 0 {bench.vdd}",
            "aenable [enable] [enable_d] to_enable",
            ".model gate d_and(rise_delay=1e-12 fall_delay=1e-12)",
        ]
        lines += [f"agate_{o} [{o}_x enable_d] {o}_g gate" for o in gated]
        return lines + ["agated [" + " ".join(f"{o}_g" for o in gated) + " sa_x sb_x] ["
                        + " ".join(gated) + " sa sb] to_analog"]

    # the reference starts at the lock point r5 - (2 + e) periods of the first comparison once the
    # modulator runs the word, plus the step; feedback, dnoff and DAC windows reach the charge path only
    # from half a period before that lock point, as in the model. That comparison is one whose division
    # has |e| <= 1/4: the DAC's first window after the gate carries e, and a window that has not run
    # before does not deliver a settled pulse
    start = modellib.START_CYCLES * period
    lines = bench.prologue("timing of the first comparison") + behavioural(0.0) + [f"vctrl vctrl 0 {vlock:.5f}"]
    first = bench.run("loop_start", lines, ["v(div)"], start + 40 * period + FIRST_DIVISIONS / F_REF)
    div_edges = measure.crossings(*first["div"], bench.vdd / 2, "rise")
    div_edges = div_edges[div_edges > start]
    errors = modellib.edge_errors(bench.work / "logic.txt", div_edges, bench.word.value)
    small = [(edge, error) for edge, error in zip(div_edges, errors) if abs(error) <= FIRST_ERROR]
    if not small:
        raise BenchError(f"no feedback edge with |e| <= {FIRST_ERROR} in {div_edges.size} after {start * 1e9:.0f} ns")
    first_edge, error = small[0]
    t_lock = first_edge - (2 + error) * period
    t_step = t_lock + STEP_AFTER / F_REF
    t_ref0 = t_step + step_ps * 1e-12
    model = model_response(bench, band, icp, step_ps, cancel, trim, round(error * 65536))
    # with cancellation off the model need not settle, and the transistor loop then runs its whole limit
    settling = model["settling"]
    settled = not math.isnan(settling)
    tstop = min(tstop_limit, settling + WINDOW + 0.2e-6) if settled else tstop_limit

    # the pfd flip-flops start reset, as hold leaves them: at ss the operating point can
    # otherwise hold dnoff set and run dn until the first feedback edge
    lines = bench.prologue("closed loop, behavioural oscillator and dividers")
    lines += bench.controls(icp, trim) + behavioural(t_lock - period / 2)
    lines += [
        "xcharge vdd vss ref div dnoff dacen sa sb pd sel1 sel0 hold icp3 icp2 icp1 icp0"
        " g5 g4 g3 g2 g1 g0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 iref_ring sign cp vctrl o5 o4 o3 o2 o1 o0 pll_charge",
        "xring_load vdd vss iref_ring ring_bias_load",
        modellib.reference_source("refsource", t_lock, step_ps * 1e-12, STEP_AFTER, t_ref0 + tstop, bench.vdd, 50e-12,
                                  9.95e-9),
        "rref refsource ref 200",
        f".ic v(cp)={vlock:.5f} v(vctrl)={vlock:.5f} v(xcharge.xfilter.zero)={vlock:.5f} "
        + " ".join(node for flop in ("xfup", "xfdn", "xfoff") for node in flop_low(f"xcharge.xpfd.{flop}", bench.vdd)),
    ]
    waves = bench.run("loop", lines, ["v(ref)", "v(div)", "v(cp)", "v(vctrl)"], t_ref0 + tstop, maxstep=100e-12)
    t_stop = waves["ref"][0][-1]
    shift = t_ref0 - model["ref_start"]
    agreement = modellib.agreement_pct(model["t"] + shift, model["vctrl"], *waves["vctrl"], t_ref0,
                                       t_ref0 + (max(settling, AGREEMENT_SPAN) if settled else tstop - WINDOW),
                                       baseline=t_step - period)
    div_edges = measure.crossings(*waves["div"], bench.vdd / 2, "rise")
    counted = div_edges[div_edges > t_stop - WINDOW - 2 / F_REF]
    lock_ppm, _ = measure.frequency_error_ppm(ring_edges(counted, bench.work / "logic.txt"), bench.word.f_target,
                                              t_stop - WINDOW, counted[-1], 16 / F_REF)
    t, cp = waves["cp"]
    peak, low, high = measure.swing(t, cp, waves["vctrl"][1], t_stop - 1e-6, t_stop)
    # a reference edge in the run's last half cycle may have its tap beyond the run
    taps = div_edges[div_edges > t_stop - 1e-6] - 2 * period
    ref_edges = measure.crossings(*waves["ref"], bench.vdd / 2, "rise")
    ref_edges = ref_edges[(ref_edges > t_stop - 1e-6) & (ref_edges < taps[-1] + 0.5 / F_REF)]
    offset = measure.mean_offset_periods(ref_edges, taps, period)
    figures = {
        "lock_ppm": lock_ppm,
        "agreement_pct": agreement,
        "run_us": tstop * 1e6,
        "cp_swing_mv": peak * 1e3,
        "cp_above_vctrl_mv": high * 1e3,
        "cp_below_vctrl_mv": low * 1e3,
        "ref_from_r3_periods": offset,
        "band": band,
        "pump_code": icp,
        "band_rule": bench.rule[0],
        "pump_code_rule": bench.rule[1],
        "vctrl_preset_v": vlock,
        "ring_kvco_mhz_per_v": kvco / 1e6,
        "vctrl_end_v": waves["vctrl"][1][-1],
        "phase_step_ps": step_ps,
        "first_error_periods": error,
        "word_n": bench.word.n,
        "gain_trim": trim,
    }
    if settled:
        figures["model_settling_us"] = settling * 1e6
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
