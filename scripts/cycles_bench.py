#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import modellib  # noqa: E402
from benchlib import (C1, C2, C3, CLOCK_LOAD, COSIM_VVP, F_REF, Bench, BenchError, Word, cosim_lines,  # noqa: E402
                      flop_low, last_before, main_guard, period_near, preset_plusargs, report, slowtune_ratio)

CORE = ("xcore vdd vss ref pd sel1 sel0 hold en icp3 icp2 icp1 icp0 band4 band3 band2 band1 band0"
        " g5 g4 g3 g2 g1 g0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 p4 p3 p2 p1 p0 ck dck sign fg4 fg3 fg2 fg1 fg0"
        " vctrl cp tiehigh o5 o4 o3 o2 o1 o0 dacen pll_core")


def logic(bench, band, icp, cancel, reset_ns):
    """pll_ctrl with external timing, clocked by the transistor retimer's dck, its lock detector
    sampling the transistor retimer's dacen."""
    plusargs = preset_plusargs(bench.word, band, icp, 0, cancel, reset_ns, external=True)
    ports = [f"t{k}" for k in range(6, -1, -1)] + [f"b{k}" for k in range(2, -1, -1)] \
        + [f"p{k}" for k in range(4, -1, -1)] + [f"o{k}" for k in range(5, -1, -1)]
    lines = [
        f".model to_digital adc_bridge(in_low={bench.vdd / 2} in_high={bench.vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
        "adigital [dck dacen] [dck_d dacen_d] to_digital",
    ]
    return lines + cosim_lines(bench, plusargs, {"dck": "dck_d", "dacen": "dacen_d"}, [], ports)


def divider_start(prefix, vdd, pfd=True):
    """Divider, retimer and PFD node voltages of a division boundary."""
    nodes = [f"v({prefix}xdivider.xc{k}.qz)={vdd}" for k in range(1, 5)]
    nodes += [f"v({prefix}xdivider.xc{k}.mz)=0" for k in range(1, 5)]
    nodes += [f"v({prefix}xdivider.pr3)=0", f"v({prefix}xdivider.pr4)={vdd}", f"v({prefix}xretimer.latq)=0",
              f"v({prefix}xretimer.divq)=0"]
    nodes += [f"v({prefix}xdivider.hs)=0", f"v({prefix}xdivider.hsb)={vdd}"]
    nodes += [f"v({prefix}xretimer.r{k})=0" for k in range(8)]
    for flop in [f"xr{k}" for k in range(8)] + ["xen", "xdv"]:
        nodes += flop_low(f"{prefix}xretimer.{flop}", vdd)
    if pfd:
        for flop in ("xfup", "xfdn", "xfoff"):
            nodes += flop_low(f"{prefix}xcharge.xpfd.{flop}", vdd)
    return " ".join(nodes)


def reference(rises, vdd, edge=50e-12, high=9.95e-9):
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {vdd}", f"{rise + edge + high:.6e} {vdd}",
                   f"{rise + 2 * edge + high:.6e} 0"]
    return "vref refsource 0 pwl(" + " ".join(points) + ")"


def cycles_bench(bench, cycles, step_ps, cancel):
    band, _, vlock, kvco, icp = bench.presets()
    period = bench.word.period

    # The divider starts at a preset division boundary, and the modulator's clock is held off
    # past the first retimed window (reset_ns), so the modulator stays at its reset state. That
    # window's feedback edge gets a reference edge of its own at its lock point, so the PFD never
    # sees a lone edge, and the regular reference train starts at the lock point of the first
    # counted division plus the step.
    reset_ns = 12.0
    lines = bench.prologue("timing of the first comparisons")
    lines += bench.controls(icp) + bench.oscillator(band) + logic(bench, band, icp, cancel, reset_ns)
    lines += [
        "xdivider vdd vss ck p4 p3 p2 p1 p0 divraw vss divider",
        "xretimer vdd vss ck divraw div dnoff dacen sa sb dck vss retimer",
        f"vctrl vctrl 0 {vlock:.5f}",
        f".ic v(xring.n1)=0 {divider_start('', bench.vdd, pfd=False)}",
    ]
    first = bench.run("cycles_start", lines, ["v(ck)", "v(div)", "v(divraw)"], max(2.2 / F_REF, 40 * period))
    div_start = measure.crossings(*first["div"], bench.vdd / 2, "rise")
    raw_start = measure.crossings(*first["divraw"], bench.vdd / 2, "rise")
    counted = div_start[div_start > raw_start[0]]
    if counted.size == 0:
        raise BenchError("no feedback edge after the first counted division")
    start_log = modellib.modulator_log(bench.work / "logic.txt")
    code1 = last_before(start_log, counted[:1])[0, 2]
    t_ref1 = counted[0] - period - code1 * period / 32 + step_ps * 1e-12
    preset_edges = div_start[div_start < raw_start[0]]
    preset_codes = last_before(start_log, preset_edges)[:, 2] if preset_edges.size else []
    ref_edges = [edge - period - code * period / 32 for edge, code in zip(preset_edges, preset_codes)]
    ref_edges += [t_ref1 + k / F_REF for k in range(cycles + 1)]
    if ref_edges[0] < 0.2e-9:
        raise BenchError(f"the preset window's reference edge would fall at {ref_edges[0] * 1e9:.2f} ns")
    tstop = t_ref1 + (cycles + 0.6) / F_REF

    lines = bench.prologue("reference cycles on transistors")
    lines += bench.controls(icp) + bench.ring_ties(band) + logic(bench, band, icp, cancel, reset_ns)
    lines += [
        CORE,
        f"cload ck vss {CLOCK_LOAD}",
        reference(ref_edges, bench.vdd),
        "rref refsource ref 200",
        f".ic v(cp)={vlock:.5f} v(vctrl)={vlock:.5f} v(xcore.xcharge.xfilter.zero)={vlock:.5f}"
        f" v(xcore.xring.n1)=0 v(xcore.xslow.vint)={slowtune_ratio() * bench.vdd:.5f} {divider_start('xcore.', bench.vdd)}",
    ]
    vectors = ["v(ck)", "v(ref)", "v(xcore.divraw)", "v(xcore.div)", "v(xcore.sa)", "v(cp)",
               "v(vctrl)", "v(xcore.xcharge.xfilter.zero)", "i(vdd)"]
    waves = bench.run("cycles", lines, vectors, tstop)
    log = modellib.modulator_log(bench.work / "logic.txt")

    ck_edges = measure.crossings(*waves["ck"], bench.vdd / 2, "rise")
    raw_edges = measure.crossings(*waves["xcore.divraw"], bench.vdd / 2, "rise")[: cycles + 1]
    if raw_edges.size < cycles + 1:
        raise BenchError(f"{raw_edges.size} divider edges, {cycles + 1} needed")
    counts = measure.division_counts(ck_edges, raw_edges)
    asked = last_before(log, raw_edges[:-1])[:, 1]
    count_errors = int(np.sum(counts != asked))

    div_edges = measure.crossings(*waves["xcore.div"], bench.vdd / 2, "rise")
    div_edges = div_edges[div_edges > raw_edges[0]][:cycles]
    ref_all = measure.crossings(*waves["ref"], bench.vdd / 2, "rise")
    if div_edges.size < cycles:
        raise BenchError(f"{div_edges.size} feedback edges, {cycles} needed")
    ref_edges = ref_all[np.argmin(np.abs(ref_all[None, :] - div_edges[:, None]), axis=1)]
    if np.any(np.abs(ref_edges - div_edges) > 0.5 / F_REF):
        raise BenchError("a feedback edge has no reference edge within half a reference period")
    code = last_before(log, div_edges)[:, 2]
    local = period_near(ck_edges, div_edges)
    late = div_edges - local - code * local / 32 - ref_edges
    if abs(late[0]) > 0.6 * period:
        raise BenchError(f"first judged comparison {late[0] * 1e12:.0f} ps from the lock point: not started in lock")

    sa_edges = measure.crossings(*waves["xcore.sa"], bench.vdd / 2, "rise")
    sa_edges = sa_edges[sa_edges < div_edges[0]][-1:].tolist() + sa_edges[sa_edges > div_edges[0]].tolist()
    if len(sa_edges) < cycles + 1:
        raise BenchError(f"{len(sa_edges)} sampling edges, {cycles + 1} needed")
    sa_edges = np.array(sa_edges[: cycles + 1])
    t = waves["cp"][0]
    charge = sum(c * np.diff(np.interp(sa_edges, t, waves[n][1]))
                 for c, n in ((C1, "cp"), (C2, "xcore.xcharge.xfilter.zero"), (C3, "vctrl")))
    # corrections are judged against the loop's own lock point, which static offsets move off r3 - e*T
    offset, gain = measure.lock_point(late, charge)
    wrong = measure.wrong_signed(offset - late, charge, 20e-12)

    t_supply, current = waves["i_vdd"]
    power = measure.mean_power_mw(t_supply, current, bench.vdd, sa_edges[0], sa_edges[-1])
    report({
        "errors": count_errors + wrong,
        "count_errors": count_errors,
        "wrong_signed": wrong,
        "power_mw": power,
        "phase_step_ps": step_ps,
        "phase_first_ps": late[0] * 1e12,
        "phase_last_ps": late[-1] * 1e12,
        "phase_worst_ps": measure.worst(late)[0] * 1e12,
        "lock_point_ps": offset * 1e12,
        "charge_gain_fc_per_ps": gain * 1e3,
        "charge_first_fc": charge[0] * 1e15,
        "charge_last_fc": charge[-1] * 1e15,
        "band": band,
        "pump_code": icp,
        "band_rule": bench.rule[0],
        "pump_code_rule": bench.rule[1],
        "ring_kvco_mhz_per_v": kvco / 1e6,
        "vctrl_preset_v": vlock,
        "word_n": bench.word.n,
    })


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--word", default="19.3125")
    parser.add_argument("--cycles", type=int, default=10)
    parser.add_argument("--step-ps", type=float, default=0.0)
    parser.add_argument("--cancel", type=int, default=1)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/bench"))
    args = parser.parse_args()
    if not COSIM_VVP.exists():
        raise BenchError(f"{COSIM_VVP} is missing: run make build")
    cycles_bench(Bench(args.work, Word(args.word)), args.cycles, args.step_ps, args.cancel)


if __name__ == "__main__":
    main_guard(main)
