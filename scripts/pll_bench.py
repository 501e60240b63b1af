#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
VVP = ROOT / "build/model/logic_cosim.vvp"
LOOP_VVP = ROOT / "build/model/loop_cosim.vvp"

F_REF = 50e6
N_INT = 19
FRAC = 20480
F_TARGET = F_REF * (N_INT + FRAC / 65536)
ICP_CODE = 8
C1, C2, C3 = 1.4e-12, 67e-12, 0.47e-12
CLOCK_LOAD = "200f"


class BenchError(RuntimeError):
    pass


def seconds(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


class Bench:
    def __init__(self, work):
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.static = {}

    def prologue(self, title):
        self.static = {}
        return [
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {KIT_CELLS}",
            f".include {ROOT}/spice/divider.spice",
            f".include {ROOT}/spice/pll_core.spice",
            f".include {ROOT}/benches/logic_ports.spice",
            "vdd vdd 0 {vdd}",
            "vss vss 0 0",
            "xtiehigh vdd vss tiehigh logic_high",
            "xtielow vdd vss tielow logic_low",
        ]

    def ties(self, names, value):
        for name, level in zip(names, bits(value, len(names))):
            self.static[name] = "tiehigh" if level else "tielow"
        return []

    def ring_ties(self, band):
        return self.ties(["band4", "band3", "band2", "band1", "band0"], band)

    def tied(self, line):
        if not line.startswith("x") or line.startswith(("xtiehigh", "xtielow")):
            return line
        words = line.split()
        return " ".join(words[:1] + [self.static.get(word, word) for word in words[1:-1]] + words[-1:])

    def run(self, name, lines, vectors, tstop, step="10p", maxstep="20p"):
        data = self.work / f"{name}.txt"
        if data.exists():
            data.unlink()
        deck = self.work / f"{name}.spice"
        control = [
            ".option method=trap",
            ".control",
            "set num_threads=1",
            "set numdgt=15",
            f"tran {step} {tstop} 0 {maxstep}",
            f"wrdata {data} " + " ".join(vectors),
            ".endc",
            ".end",
        ]
        lines = [self.tied(line) for line in lines]
        deck.write_text("\n".join(lines + control) + "\n")
        log = self.work / f"{name}.log"
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.work, stdout=out,
                                    stderr=subprocess.STDOUT)
        if result.returncode != 0 or not data.exists():
            raise BenchError(f"ngspice failed on {deck}, see {log}")
        names = [v.replace("v(", "").replace("i(", "i_").rstrip(")") for v in vectors]
        waves = measure.read_wrdata(data, names)
        t_end = waves[names[0]][0][-1]
        if t_end < 0.999 * seconds(tstop):
            raise BenchError(f"{name}: stopped at {t_end:.4g} s of {tstop}")
        return waves

    def oscillator(self, band):
        self.ties(["pd", "sel1", "sel0"], 0b101)
        self.ring_ties(band)
        return [
            "xbias vdd vss pd sel1 sel0 iref_cp iref_dac iref_ring iref_sd vpre bias",
            "xring vdd vss vctrl band4 band3 band2 band1 band0 iref_ring ringout ring",
            "xbuffer vdd vss ringout ck buffer",
            f"cload ck vss {CLOCK_LOAD}",
        ]

    def ring_frequency(self, band, vctrl):
        lines = self.prologue(f"ring at band {band}, vctrl {vctrl}") + self.oscillator(band)
        lines += [
            "cdivider ck vss 60f",
            f"vctrl vctrl 0 {vctrl}",
            ".ic v(xring.n1)=0",
        ]
        waves = self.run(f"ring_b{band}_v{int(round(vctrl * 1000))}", lines, ["v(ck)"], "40n")
        edges = measure.crossings(*waves["ck"], self.vdd / 2, "rise")
        edges = edges[edges > 15e-9]
        if edges.size < 5:
            raise BenchError(f"ring at band {band}, vctrl {vctrl}: {edges.size} edges after 15 ns")
        return (edges.size - 1) / (edges[-1] - edges[0])

    def choose_band(self):
        low, high = 0, 31
        tried = {}
        while low < high:
            band = (low + high) // 2
            tried[band] = self.ring_frequency(band, 0.85)
            if tried[band] > F_TARGET:
                low = band + 1
            else:
                high = band
        for band in (low - 1, low):
            if 0 <= band <= 31 and band not in tried:
                tried[band] = self.ring_frequency(band, 0.85)
        near = min((b for b in tried if b in (low - 1, low)), key=lambda b: abs(tried[b] - F_TARGET))
        return near

    def fit_ring(self, band):
        points = [0.60, 0.75, 0.90, 1.05, 1.20]
        freqs = [self.ring_frequency(band, v) for v in points]
        if np.any(np.diff(freqs) <= 0):
            raise BenchError(f"band {band}: frequency not rising with vctrl: {freqs}")
        if not freqs[0] < F_TARGET < freqs[-1]:
            raise BenchError(f"band {band}: {F_TARGET / 1e6:.3f} MHz outside {freqs[0] / 1e6:.1f} to "
                             f"{freqs[-1] / 1e6:.1f} MHz")
        vlock = float(np.interp(F_TARGET, freqs, points))
        return points, freqs, vlock

    def logic(self, cancel, reset_ns):
        args = ", ".join(f'"{a}"' for a in [str(VVP), f"+word={N_INT * 65536 + FRAC}", f"+cancel={cancel}",
                                              f"+reset_ns={reset_ns:.3f}"])
        outs = [f"t{k}" for k in range(6, -1, -1)] + [f"b{k}" for k in range(2, -1, -1)] \
            + [f"p{k}" for k in range(4, -1, -1)]
        lines = [
            f".model to_digital adc_bridge(in_low={self.vdd / 2} in_high={self.vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
            f".model to_analog dac_bridge(out_low=0 out_high={self.vdd} t_rise=50e-12 t_fall=50e-12)",
            f".model logic_model d_cosim simulation=\"ivlng\" sim_args=[{args}] delay=1e-12",
            "adigital [dck] [dck_d] to_digital",
            "alogic [dck_d dck_d] [" + " ".join(f"{o}_d" for o in outs) + " divraw_d] logic_model",
            "aanalog [" + " ".join(f"{o}_d" for o in outs) + " divraw_d] ["
            + " ".join(f"{o}_l" for o in outs) + " divraw_l] to_analog",
        ]
        lines += [f"xport_{o} vdd vss {o}_l {o} logic_out" for o in outs]
        return lines

    def controls(self):
        lines = self.ties(["icp3", "icp2", "icp1", "icp0"], ICP_CODE)
        lines += self.ties(["g5", "g4", "g3", "g2", "g1", "g0"], 0)
        lines += self.ties(["pd", "sel1", "sel0", "hold", "en"], 0b10101)
        return lines


def logic_log(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and float(fields[0]) < 1.0 and "x" in fields[1:]:
            continue
        if len(fields) != 4:
            raise BenchError(f"{path}: garbled line {line!r}")
        rows.append([float(fields[0]) * 1e-9, int(fields[1]), int(fields[2]), int(fields[3])])
    if len(rows) < 3:
        raise BenchError(f"{path}: {len(rows)} modulator steps")
    return np.array(rows)


def edge_log(path):
    try:
        times = np.loadtxt(path, ndmin=1) * 1e-9
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if times.size < 100 or np.any(np.diff(times) <= 0):
        raise BenchError(f"{path}: {times.size} edges, or not increasing")
    return times


def last_before(log, times):
    index = np.searchsorted(log[:, 0], times) - 1
    if np.any(index < 0):
        raise BenchError("a comparison precedes the first modulator step")
    return log[index]


def period_near(edges, times):
    periods = np.diff(edges)
    index = np.clip(np.searchsorted(edges, times), 1, periods.size) - 1
    return periods[index]


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


RETIMER_EDGES = [("sa", "rise", "sa_delay"), ("sb", "rise", "sb_delay"), ("div", "rise", "div_delay"),
                 ("dnoff", "rise", "dnoff_rise"), ("dnoff", "fall", "dnoff_fall"),
                 ("dacen", "rise", "dacen_rise"), ("dacen", "fall", "dacen_fall")]


def fit_retimer(bench, band, vlock):
    lines = bench.prologue("retimer delays") + bench.oscillator(band)
    lines += [
        "xretimer vdd vss ck divraw div dnoff dacen sa sb dck retimer",
        "xdiv vdd vss div dummy_div logic_out",
        "cdacen dacen vss 30f",
        "csa sa vss 10f",
        "csb sb vss 10f",
        f"vctrl vctrl 0 {vlock:.5f}",
        f"vdivraw divrawsource 0 pulse(0 {bench.vdd} 15.3n 60p 60p {0.9 / F_TARGET:.4e} {20 / F_TARGET:.4e})",
        "rdivraw divrawsource divraw 300",
        ".ic v(xring.n1)=0",
    ]
    waves = bench.run("retimer_fit", lines, ["v(ck)", "v(sa)", "v(sb)", "v(div)", "v(dnoff)", "v(dacen)"], "45n")
    ck_edges = measure.crossings(*waves["ck"], bench.vdd / 2, "rise")
    delays = {}
    for name, edge, key in RETIMER_EDGES:
        times = measure.crossings(*waves[name], bench.vdd / 2, edge)
        times = times[times > 16e-9]
        index = np.searchsorted(ck_edges, times) - 1
        delays[key] = float(np.mean(times - ck_edges[index]))
    return delays


def loop_bench(bench, tstop, step_ps, cancel):
    band = bench.choose_band()
    points, freqs, vlock = bench.fit_ring(band)
    delays = fit_retimer(bench, band, vlock)
    slope = (freqs[-1] - freqs[0]) / (points[-1] - points[0])
    cntl = [0.0] + points + [bench.vdd]
    freq = [max(1e6, freqs[0] - slope * points[0])] + freqs + [freqs[-1] + slope * (bench.vdd - points[-1])]
    plusargs = [f"+word={N_INT * 65536 + FRAC}", f"+cancel={cancel}", "+divider_delay=0.15"]
    plusargs += [f"+{key}={value * 1e9:.5f}" for key, value in delays.items()]
    outs = ["div", "dnoff", "dacen", "sa", "sb"] + [f"t{k}" for k in range(6, -1, -1)] \
        + [f"b{k}" for k in range(2, -1, -1)]
    ports = [f"t{k}" for k in range(6, -1, -1)] + [f"b{k}" for k in range(2, -1, -1)]
    args = ", ".join(f'"{a}"' for a in [str(LOOP_VVP)] + plusargs)
    behavioural = [
        ".model ring_model d_osc(cntl_array=[" + " ".join(f"{c:.4f}" for c in cntl) + "] freq_array=["
        + " ".join(f"{f:.6e}" for f in freq) + "] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
        "aring vctrl ck_d ring_model",
        "cw_ring vctrl vss 30f",
        f".model to_analog dac_bridge(out_low=0 out_high={bench.vdd} t_rise=50e-12 t_fall=50e-12)",
        f".model logic_model d_cosim simulation=\"ivlng\" sim_args=[{args}] delay=1e-12",
        "alogic [ck_d] [" + " ".join(f"{o}_d" for o in outs) + "] logic_model",
        "aanalog [" + " ".join(f"{o}_d" for o in outs) + "] ["
        + " ".join(f"{o}_l" if o in ports else o for o in outs) + "] to_analog",
    ]
    behavioural += [f"xport_{o} vdd vss {o}_l {o} logic_out" for o in ports]
    period = 1 / F_TARGET

    lines = bench.prologue("timing of the first comparison") + behavioural + [f"vctrl vctrl 0 {vlock:.5f}"]
    first = bench.run("loop_start", lines, ["v(div)"], "40n")
    div_edges = measure.crossings(*first["div"], bench.vdd / 2, "rise")
    t_ref0 = div_edges[0] - 2 * period + step_ps * 1e-12

    lines = bench.prologue("closed loop, behavioural oscillator and dividers")
    lines += bench.controls() + behavioural
    lines += [
        "xcharge vdd vss ref div dnoff dacen sa sb pd sel1 sel0 hold icp3 icp2 icp1 icp0"
        " g5 g4 g3 g2 g1 g0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 iref_ring sign cp vctrl pll_charge",
        "xring_load vdd vss iref_ring ring_bias_load",
        f"vref refsource 0 pulse(0 {bench.vdd} {t_ref0:.6e} 50p 50p 9.95n 20n)",
        "rref refsource ref 200",
        f".ic v(cp)={vlock:.5f} v(vctrl)={vlock:.5f} v(xcharge.xfilter.zero)={vlock:.5f}",
    ]
    waves = bench.run("loop", lines, ["v(ref)", "v(div)", "v(cp)", "v(vctrl)"], tstop, maxstep="100p")
    t_stop = waves["ref"][0][-1]
    ck_edges = edge_log(bench.work / "ck_edges.txt")
    lock_ppm, _ = measure.frequency_error_ppm(ck_edges, F_TARGET, t_stop - 1e-6, t_stop, 16 / F_REF)
    t, cp = waves["cp"]
    peak, low, high = measure.swing(t, cp, waves["vctrl"][1], t_stop - 1e-6, t_stop)
    ref_edges = measure.crossings(*waves["ref"], bench.vdd / 2, "rise")
    div_edges = measure.crossings(*waves["div"], bench.vdd / 2, "rise")
    offset = measure.mean_offset_periods(ref_edges[ref_edges > t_stop - 1e-6],
                                         div_edges[div_edges > t_stop - 1e-6] - 2 * period, period)
    figures = {
        "lock_ppm": lock_ppm,
        "cp_swing_mv": peak * 1e3,
        "cp_above_vctrl_mv": high * 1e3,
        "cp_below_vctrl_mv": low * 1e3,
        "ref_from_r3_periods": offset,
        "band": band,
        "vctrl_preset_v": vlock,
        "ring_kvco_mhz_per_v": slope / 1e6,
        "vctrl_end_v": waves["vctrl"][1][-1],
        "phase_step_ps": step_ps,
    }
    figures.update({f"retimer_{key}_ps": value * 1e12 for key, value in delays.items()})
    report(figures)


def divider_start(prefix, vdd):
    nodes = [f"v({prefix}xdivider.xc{k}.qz)={vdd}" for k in range(1, 5)]
    nodes += [f"v({prefix}xdivider.xc{k}.mz)=0" for k in range(1, 5)]
    nodes += [f"v({prefix}xdivider.pr3)=0", f"v({prefix}xdivider.pr4)={vdd}", f"v({prefix}xretimer.latq)=0"]
    nodes += [f"v({prefix}xretimer.r{k})=0" for k in range(8)]
    return " ".join(nodes)


def cycles_bench(bench, cycles, step_ps, cancel):
    band = bench.choose_band()
    _, _, vlock = bench.fit_ring(band)
    period = 1 / F_TARGET
    core = ("xcore vdd vss ref pd sel1 sel0 hold en icp3 icp2 icp1 icp0 band4 band3 band2 band1 band0"
            " g5 g4 g3 g2 g1 g0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 p4 p3 p2 p1 p0 ck dck sign fg4 fg3 fg2 fg1 fg0"
            " vctrl cp pll_core")

    # The divider starts at a preset division boundary. Its first retimed window reaches the pfd
    # with no reference edge, and the DN pulse that it leaves until the first reference edge is
    # part of the phase step. The modulator is held in reset past that window.
    reset_ns = 12.0
    lines = bench.prologue("timing of the first comparisons")
    lines += bench.controls() + bench.oscillator(band) + bench.logic(cancel, reset_ns)
    lines += [
        "xdivider vdd vss ck p4 p3 p2 p1 p0 divraw divider",
        "xretimer vdd vss ck divraw div dnoff dacen sa sb dck retimer",
        f"vctrl vctrl 0 {vlock:.5f}",
        f".ic v(xring.n1)=0 {divider_start('', bench.vdd)}",
    ]
    first = bench.run("cycles_start", lines, ["v(ck)", "v(div)", "v(divraw)"], "45n")
    raw_start = measure.crossings(*first["divraw"], bench.vdd / 2, "rise")[0]
    div_start = measure.crossings(*first["div"], bench.vdd / 2, "rise")
    div_start = div_start[div_start > raw_start][0]
    t_ref1 = div_start - 2 * period + step_ps * 1e-12
    t_ref0 = t_ref1 - np.floor(t_ref1 * F_REF) / F_REF
    tstop = t_ref1 + (cycles + 0.6) / F_REF

    lines = bench.prologue("ten reference cycles on transistors")
    lines += bench.controls() + bench.ring_ties(band) + bench.logic(cancel, reset_ns)
    lines += [
        core,
        f"cload ck vss {CLOCK_LOAD}",
        f"vref refsource 0 pulse(0 {bench.vdd} {t_ref0:.6e} 50p 50p 9.95n 20n)",
        "rref refsource ref 200",
        f".ic v(cp)={vlock:.5f} v(vctrl)={vlock:.5f} v(xcore.xcharge.xfilter.zero)={vlock:.5f}"
        f" v(xcore.xring.n1)=0 {divider_start('xcore.', bench.vdd)}",
    ]
    vectors = ["v(ck)", "v(ref)", "v(xcore.divraw)", "v(xcore.div)", "v(xcore.sa)", "v(cp)",
               "v(vctrl)", "v(xcore.xcharge.xfilter.zero)", "i(vdd)"]
    waves = bench.run("cycles", lines, vectors, f"{tstop * 1e9:.3f}n")
    log = logic_log(bench.work / "logic.txt")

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
    wrong = measure.wrong_signed(-late, charge, 20e-12)

    t_supply, current = waves["i_vdd"]
    power = measure.mean_power_mw(t_supply, current, bench.vdd, sa_edges[0], sa_edges[-1])
    if ck_edges[-1] - ck_edges[0] > 1.5e-6:
        lock_ppm, _ = measure.frequency_error_ppm(ck_edges, F_TARGET, ck_edges[-1] - 1e-6, ck_edges[-1],
                                                  16 / F_REF)
        report({"lock_ppm": lock_ppm})
    report({
        "errors": count_errors + wrong,
        "count_errors": count_errors,
        "wrong_signed": wrong,
        "power_mw": power,
        "phase_step_ps": step_ps,
        "phase_first_ps": late[0] * 1e12,
        "phase_last_ps": late[-1] * 1e12,
        "charge_first_fc": charge[0] * 1e15,
        "charge_last_fc": charge[-1] * 1e15,
        "band": band,
        "vctrl_preset_v": vlock,
    })


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["loop", "cycles"])
    parser.add_argument("--tstop", default="3u")
    parser.add_argument("--cycles", type=int, default=10)
    parser.add_argument("--step-ps", type=float, default=None)
    parser.add_argument("--cancel", type=int, default=1)
    parser.add_argument("--any-corner", action="store_true")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/bench"))
    args = parser.parse_args()
    for vvp in (VVP, LOOP_VVP):
        if not vvp.exists():
            raise BenchError(f"{vvp} is missing: run make build")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if corner != "tt" and not args.any_corner:
        raise BenchError(f"corner {corner}: the loop is designed and preset at tt only so far; "
                         "this corner's run comes with the corner work")
    bench = Bench(args.work)
    if args.mode == "loop":
        loop_bench(bench, args.tstop, 100.0 if args.step_ps is None else args.step_ps, args.cancel)
    else:
        cycles_bench(bench, args.cycles, 800.0 if args.step_ps is None else args.step_ps, args.cancel)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, KeyError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
