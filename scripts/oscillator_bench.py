#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import modellib  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

F_TARGET = 965.625e6
F_REF = 50e6
WORD_RANGE = (550e6, 1100e6)
WORD_STEP = 1e6
BANDS = 32
LOW, MIDDLE, HIGH = 0.60, 0.85, 1.10
SEARCH_SETTLE_NS = 120.0
KVCO_POINTS = (0.80, 0.90)
SUPPLY_STEP = 0.05
TEMPERATURES = (-40.0, 125.0)
STEPS_PER_CYCLE = 50
START_NS = 4.0
START_CYCLES = 2
STEP_NS = 4.0
STEP_CYCLES = 1
MEASURED_CYCLES = 4
MARGIN_SLOW = 1.1
MARGIN_FAST = 1.15
# three ngspice at a time, fewer where the machine gives fewer than six cores, so that on two
# cores no bench of the run waits on these
PARALLEL = int(os.environ.get("OSCILLATOR_PARALLEL", max(1, min(3, len(os.sched_getaffinity(0)) // 2))))
HELD_RATIO = 0.4738
SLOW_SWING = 0.45


class BenchError(RuntimeError):
    pass


# measurement

def frequency(t, v, level, t0, t1, min_cycles=MEASURED_CYCLES):
    """Mean frequency of the rising crossings of level inside [t0, t1]; the periods must have settled."""
    t0 = measure._scalar(t0, "t0")
    t1 = measure._scalar(t1, "t1")
    if t1 <= t0:
        raise MeasureError(f"window end {t1:.4g} s is not after its start {t0:.4g} s")
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size < min_cycles + 1:
        raise MeasureError(f"{edges.size} rising edges in [{t0:.4g}, {t1:.4g}] s, at least {min_cycles + 1}"
                           f" needed")
    periods = np.diff(edges)
    if periods.max() > 1.02 * periods.min():
        raise MeasureError(f"period not settled after {t0:.4g} s: {periods.min():.4g} to {periods.max():.4g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def least_overlap_pct(low, high):
    """Least overlap of adjacent bands in percent and the faster band of that pair, band 0 fastest."""
    low = measure._array(low, "low", 2)
    high = measure._array(high, "high", 2)
    if low.size != high.size:
        raise MeasureError(f"{low.size} band lows against {high.size} band highs")
    bad = np.flatnonzero(high <= low)
    if bad.size:
        raise MeasureError(f"band {bad[0]}: high {high[bad[0]]:.6g} not above low {low[bad[0]]:.6g}")
    overlap = 100 * (high[1:] - low[:-1]) / low[:-1]
    return float(overlap.min()), int(np.argmin(overlap))


def kept_band(middle, target):
    """Band that the search keeps for the target's word (modellib.choose_band), band 0 fastest."""
    middle = measure._array(middle, "middle", BANDS)
    target = measure._scalar(target, "target")
    try:
        return modellib.choose_band(middle, modellib.frequency_word(target / F_REF))
    except modellib.ModelError as error:
        raise MeasureError(f"band search: {error}") from None


def curve_points(freqs):
    """A band's three frequencies at LOW, MIDDLE and HIGH; they must rise with vctrl."""
    freqs = measure._array(freqs, "curve", 3)
    if freqs.size != 3:
        raise MeasureError(f"curve of {freqs.size} points, not 3")
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError(f"frequency does not rise with vctrl: {freqs.tolist()}")
    return freqs


def lock_point(freqs, target):
    """vctrl where the quadratic through a band's three points reaches the target, and its slope there.

    The root taken is the one on the rising side of the quadratic; it may lie outside the window.
    """
    freqs = curve_points(freqs)
    target = measure._scalar(target, "target")
    below, above = MIDDLE - LOW, HIGH - MIDDLE
    lower, upper = (freqs[1] - freqs[0]) / below, (freqs[2] - freqs[1]) / above
    slope = (lower * above + upper * below) / (below + above)
    curvature = (upper - lower) / (below + above)
    offset = target - freqs[1]
    discriminant = slope * slope + 4 * curvature * offset
    if discriminant <= 0:
        raise MeasureError(f"curve {freqs.tolist()} never rises through {target:.6g}")
    root = np.sqrt(discriminant)
    return float(MIDDLE + 2 * offset / (slope + root)), float(root)


def quadratic_at(freqs, vctrl):
    """Frequency of the quadratic through a band's three points at vctrl."""
    freqs = curve_points(freqs)
    vctrl = measure._scalar(vctrl, "vctrl")
    points = (LOW, MIDDLE, HIGH)
    total = 0.0
    for k, (v, f) in enumerate(zip(points, freqs)):
        others = [u for j, u in enumerate(points) if j != k]
        total += f * (vctrl - others[0]) * (vctrl - others[1]) / ((v - others[0]) * (v - others[1]))
    return float(total)


def slope_ratio(freqs):
    """Slope over LOW to MIDDLE against MIDDLE to HIGH, larger over smaller."""
    freqs = curve_points(freqs)
    lower = (freqs[1] - freqs[0]) / (MIDDLE - LOW)
    upper = (freqs[2] - freqs[1]) / (HIGH - MIDDLE)
    return float(max(lower, upper) / min(lower, upper))


def words(f_low, f_high, step):
    """Register words for the frequencies from f_low to f_high in steps."""
    targets = np.arange(f_low, f_high + step / 2, step)
    if targets.size < 2:
        raise MeasureError(f"no range of words from {f_low:.6g} to {f_high:.6g} Hz")
    try:
        grid = np.array(sorted({modellib.frequency_word(f / F_REF) for f in targets}))
    except modellib.ModelError as error:
        raise MeasureError(str(error)) from None
    return grid


def gain_survey(curves, grid, search=None):
    """K_VCO/f at the lock point of the band that the search keeps for each word, over the words.

    curves holds each band's frequencies at LOW, MIDDLE and HIGH, band 0 fastest; search the
    frequencies at the search preset, MIDDLE's column where not given.
    """
    try:
        curves = np.asarray(curves, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"curves: not numeric ({error})") from None
    if curves.shape != (BANDS, 3):
        raise MeasureError(f"curves of shape {curves.shape}, not ({BANDS}, 3)")
    if not np.isfinite(curves).all():
        raise MeasureError("curves: a value is not finite")
    grid = measure._array(grid, "words")
    search = curves[:, 1] if search is None else measure._array(search, "search", BANDS)
    gains, locks, kept = [], [], []
    for word in grid:
        target = word / 65536 * F_REF
        band = kept_band(search, target)
        vlock, slope = lock_point(curves[band], target)
        kept.append(band)
        locks.append(vlock)
        gains.append(slope / target)
    gains = np.array(gains)
    least, largest = int(np.argmin(gains)), int(np.argmax(gains))
    used = sorted(set(kept))
    ratios = [slope_ratio(curves[b]) for b in used]
    return {
        "kvco_over_f_least": float(gains[least]),
        "kvco_over_f_least_mhz": grid[least] / 65536 * F_REF / 1e6,
        "kvco_over_f_largest": float(gains[largest]),
        "kvco_over_f_largest_mhz": grid[largest] / 65536 * F_REF / 1e6,
        "kept_bands_lowest": used[0],
        "kept_bands_highest": used[-1],
        "lock_vctrl_lowest_v": min(locks),
        "lock_vctrl_highest_v": max(locks),
        "slope_ratio_largest": max(ratios),
        "slope_ratio_band": used[int(np.argmax(ratios))],
    }


def drift_pct(f_from, f_to, f_reference):
    """Signed change from f_from to f_to in percent of f_reference."""
    f_reference = measure._scalar(f_reference, "f_reference")
    if f_reference <= 0:
        raise MeasureError(f"reference frequency {f_reference} is not positive")
    return 100 * (measure._scalar(f_to, "f_to") - measure._scalar(f_from, "f_from")) / f_reference


def pull_pct(f_low, f_high, target):
    """Pull below and above the target left by a band that spans f_low to f_high."""
    f_low = measure._scalar(f_low, "f_low")
    f_high = measure._scalar(f_high, "f_high")
    target = measure._scalar(target, "target")
    if f_high <= f_low:
        raise MeasureError(f"band high {f_high} is not above its low {f_low}")
    return 100 * (target - f_low) / target, 100 * (f_high - target) / target


def follow_margin_pct(drifts, reach_low, reach_high):
    """Least margin by which the reach of the controls on each side exceeds the largest drift.

    The band search may end at either end of a drift, so every drift is taken in both directions.
    """
    drifts = measure._array(drifts, "drifts")
    reach_low = measure._scalar(reach_low, "reach_low")
    reach_high = measure._scalar(reach_high, "reach_high")
    return min(reach_low, reach_high) - float(np.abs(drifts).max())


def kvco(f_below, f_above, v_below, v_above):
    """Gain from two points of a tuning curve, in Hz/V; must be positive."""
    dv = measure._scalar(v_above, "v_above") - measure._scalar(v_below, "v_below")
    if dv <= 0:
        raise MeasureError(f"control points {v_below} and {v_above} are not increasing")
    gain = (measure._scalar(f_above, "f_above") - measure._scalar(f_below, "f_below")) / dv
    if gain <= 0:
        raise MeasureError(f"frequency does not rise with vctrl ({f_below:.6g} to {f_above:.6g} Hz)")
    return gain


# decks

def kit_cells(names):
    text = KIT_CELLS.read_text()
    cells = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"{name} not found in {KIT_CELLS}")
        cells.append(match.group(0))
    return "\n".join(cells) + "\n"


class Bench:
    def __init__(self, work, ring=None):
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.ring = ring
        self.cells = self.work / "logic_cells.spice"
        self.cells.write_text(kit_cells(["sky130_fd_sc_hd__buf_2"]))

    def circuit(self, title, forced=False):
        lines = [title, f".include {self.header}", f".include {self.netlist}", f".include {self.cells}",
                 f".include {ROOT}/spice/slowtune.spice"]
        if self.ring:
            lines.append(f".include {self.ring}")
        lines += [
            "vdd vdd 0 {vdd}",
            "vss vss 0 0",
            "vsense_ring vdd vdd_ring 0",
            "",
            "* bias block with its other sinks loaded",
            "vpd pd 0 0",
            "vsel1 sel1 0 0",
            "vsel0 sel0 0 {vdd}",
            "xbias vdd vss pd sel1 sel0 iref_cp iref_dac iref_ring iref_sd vpre bias",
            "xload_cp iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "xload_dac iref_dac iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "xload_sd iref_sd iref_sd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "",
            "* band code through logic buffers",
        ]
        for k in range(5):
            lines += [f"vcode{k} code{k} 0 0", f"xdrive{k} code{k} vss vss vdd vdd band{k} sky130_fd_sc_hd__buf_2"]
        lines += [
            "",
            "* control voltage through the filter's output resistance",
            f"vset setpoint 0 pwl(0 {MIDDLE} 1 {MIDDLE})",
            "xrset setpoint vctrl vss sky130_fd_pr__res_high_po_0p35 l=5.2",
            "",
            "xring vdd_ring vss vctrl band4 band3 band2 band1 band0 iref_ring ringout itune ring",
            "",
            "* slow tuning path, held; its integrator node is forced where a run sets it",
            f"vrelease relsource 0 {{vdd*{int(forced)}}}",
            "xdrive_release relsource vss vss vdd vdd release sky130_fd_sc_hd__buf_2",
            "xslow vdd vss vctrl release itune slowtune",
            "xbuffer vdd vss ringout ck buffer",
            "cw_ringout ringout vss 5f",
            "",
            "* clock root, then divider, retimer and fcount inputs",
            "cw_clk ck vss 200f",
            "cinputs ck vss 60f",
            "",
            ".ic v(xring.n1)=0 v(xring.n2)={vdd} v(xbuffer.slice)=0",
            ".option method=trap",
        ]
        if forced:
            lines.append(f"vforce xslow.vint 0 pwl(0 {HELD_RATIO * self.vdd:.4f} 1 {HELD_RATIO * self.vdd:.4f})")
        else:
            lines.append(f".ic v(xslow.vint)={{{HELD_RATIO}*vdd}}")
        return lines

    def deck(self, name, runs):
        """One ngspice process; each run holds vctrl at a few levels in turn, each measured at its end."""
        control = [".control", "set num_threads=1", "set wr_vecnames", "option numdgt=15"]
        files = {}
        forced = {run.get("slow") is not None for run in runs}
        if len(forced) != 1:
            raise BenchError(f"{name}: runs with and without a forced slow path share one deck")
        forced = forced.pop()
        for run in runs:
            data = self.work / f"{run['label']}.txt"
            if data.exists():
                data.unlink()
            files[run["label"]] = data
            vdd = run["vdd"]
            corners = []
            for k, (level, start, end) in enumerate(run["segments"]):
                corners += [start + (100e-12 if k else 0), level, end, level]
            control += [f"alter vcode{k} dc = {vdd * ((run['band'] >> k) & 1)}" for k in range(5)]
            control += [f"alter vdd dc = {vdd}", f"alter vsel0 dc = {vdd}",
                        "alter @vset[pwl] = [ " + " ".join(f"{x:.6g}" for x in corners) + " ]",
                        f"option temp = {run['temp']}",
                        *self.slow_controls(run, vdd),
                        f"tran 10p {run['tstop']:.6g} 0 {run['maxstep']:.6g}",
                        f"wrdata {data} v(ck) i(vsense_ring)",
                        "destroy all"]
        control += ["quit", ".endc", ".end"]
        deck = self.work / f"{name}.spice"
        deck.write_text("\n".join(self.circuit(f"oscillator bench, {name}", forced) + control) + "\n")
        log = self.work / f"{name}.log"
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.work, stdout=out,
                                    stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise BenchError(f"ngspice failed on {deck}, see {log}")
        results = {}
        for run in runs:
            label = run["label"]
            if not files[label].exists():
                raise BenchError(f"{label}: no data written, see {log}")
            wave = measure.read_wrdata(files[label], ["v(ck)", "i(vsense_ring)"])
            t, v = wave["v(ck)"]
            if t[-1] < 0.999 * run["tstop"]:
                raise BenchError(f"{label}: stopped at {t[-1]:.4g} s of {run['tstop']:.4g} s, see {log}")
            ti, i = wave["i(vsense_ring)"]
            for level, start, end in run["segments"]:
                t0, t1 = end - run["measured"], min(end, t[-1])
                try:
                    f = frequency(t, v, run["vdd"] / 2, t0, t1)
                except MeasureError as error:
                    raise MeasureError(f"{label} at vctrl {level} V: {error}") from None
                if run["maxstep"] * STEPS_PER_CYCLE > 1.0001 / f:
                    raise BenchError(f"{label} at vctrl {level} V: {1 / f / run['maxstep']:.1f} steps a"
                                     f" cycle at {f / 1e6:.1f} MHz, {STEPS_PER_CYCLE} needed")
                results[(label, level)] = (f, measure.mean_power_mw(ti, -i, run["vdd"], t0, t1))
        return results

    @staticmethod
    def slow_controls(run, vdd):
        """Release and integrator node for a run that forces the slow path, one value a segment."""
        if run.get("slow") is None:
            return []
        corners = []
        for k, ((level, start, end), offset) in enumerate(zip(run["segments"], run["slow"])):
            value = HELD_RATIO * vdd + offset
            corners += [start + (100e-12 if k else 0), value, end, value]
        return [f"alter vrelease dc = {vdd}",
                "alter @vforce[pwl] = [ " + " ".join(f"{x:.6g}" for x in corners) + " ]"]

    def ngspice(self, name, lines):
        """Run a deck and read the 'name = number' lines it echoes."""
        deck = self.work / f"{name}.spice"
        deck.write_text("\n".join(lines) + "\n")
        log = self.work / f"{name}.log"
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.work, stdout=out,
                                    stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise BenchError(f"ngspice failed on {deck}, see {log}")
        found = {}
        for line in log.read_text().splitlines():
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise BenchError(f"{name}: {line.strip()!r} is not a number, see {log}") from None
        return found

    def kick_run(self, band, times):
        """Clock edges and ring output at vctrl 0.85 V, with charge kicks on the ring output at times."""
        label = "kicked" if times else "reference"
        deck = self.circuit(f"ring impulse sensitivity, {label}")
        deck[deck.index(f"vset setpoint 0 pwl(0 {MIDDLE} 1 {MIDDLE})")] = f"vset setpoint 0 {MIDDLE}"
        corners = ["0 0"]
        for time in times or []:
            corners += [f"{time:.6g} 0", f"{time + 1e-12:.6g} {KICK_CHARGE / KICK_WIDTH:.6g}",
                        f"{time + 1e-12 + KICK_WIDTH:.6g} {KICK_CHARGE / KICK_WIDTH:.6g}",
                        f"{time + 2e-12 + KICK_WIDTH:.6g} 0"]
        deck.append("ikick 0 ringout pwl(" + " ".join(corners) + ")")
        tstop = 12e-9 + (KICKS + 2) * KICK_SPACING / 0.8e9
        data = self.work / f"{label}.txt"
        control = [".control", "set num_threads=1", "set wr_vecnames", "option numdgt=15"]
        control += [f"alter vcode{k} dc = {self.vdd * ((band >> k) & 1)}" for k in range(5)]
        control += [f"tran 1p {tstop:.6g} 0 4p", f"wrdata {data} v(ck) v(ringout)", "quit", ".endc", ".end"]
        self.ngspice(label, deck + control)
        wave = measure.read_wrdata(data, ["v(ck)", "v(ringout)"])
        return {"edges": measure.crossings(*wave["v(ck)"], self.vdd / 2, "rise"), "out": wave["v(ringout)"]}

    def kvco_at(self, band):
        found = self.deck("noise_kvco", [self.point("kvco", band, KVCO_POINTS, 400e6, 2.5e9)])
        return kvco(found[("kvco", KVCO_POINTS[0])][0], found[("kvco", KVCO_POINTS[1])][0], *KVCO_POINTS)

    def run_many(self, name, runs):
        """Split runs over PARALLEL ngspice processes and merge their results."""
        groups = [runs[k::PARALLEL] for k in range(PARALLEL) if runs[k::PARALLEL]]
        merged = {}
        with ThreadPoolExecutor(len(groups)) as pool:
            for part in pool.map(lambda g: self.deck(f"{name}_{g[0]}", g[1]), enumerate(groups)):
                merged.update(part)
        return merged

    def point(self, label, band, levels, f_slow, f_fast, vdd=None, temp=None, offsets=None, start_ns=START_NS):
        """A run through the vctrl levels, sized from the slowest and fastest frequency it may show.

        offsets gives, for each level, the integrator node's offset from its held value; None leaves it held.
        """
        measured = (MEASURED_CYCLES + 1.2) / f_slow
        segments, end = [], 0.0
        for k, level in enumerate(levels):
            settle = start_ns * 1e-9 + START_CYCLES / f_slow if k == 0 else STEP_NS * 1e-9 + STEP_CYCLES / f_slow
            segments.append((level, end, end + settle + measured))
            end += settle + measured
        return {"label": label, "band": band, "segments": segments, "vdd": vdd or self.vdd,
                "temp": self.temp if temp is None else temp, "tstop": end,
                "maxstep": 1 / (STEPS_PER_CYCLE * f_fast), "measured": measured, "slow": offsets}


# figures

def estimates(f_ends):
    """Slowest and fastest frequency to expect at each band, from bands 0 and 31 at the window's ends.

    Capacitance rises linearly with the code, so the period is interpolated linearly between the ends.
    """
    periods = {}
    for vctrl in (LOW, HIGH):
        first, last = 1 / f_ends[(0, vctrl)], 1 / f_ends[(BANDS - 1, vctrl)]
        periods[vctrl] = first + (last - first) * np.arange(BANDS) / (BANDS - 1)
    return 1 / (MARGIN_SLOW * periods[LOW]), MARGIN_FAST / periods[HIGH]


def tuning_plot(path, bands, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=80)
    points = [LOW, MIDDLE, HIGH]
    for band, row in enumerate(bands):
        axes.plot(points, [f / 1e6 for f in row], color=plt.cm.viridis(band / (BANDS - 1)), lw=1)
    axes.axhspan(550, 1100, color="0.9", zorder=0)
    axes.axhline(F_TARGET / 1e6, color="k", ls=":", lw=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(title, fontsize=9)
    axes.text(0.02, 0.97, "band 0 on top, 31 at the bottom", transform=axes.transAxes, va="top", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# phase noise estimate

KICKS = 24
KICK_SPACING = 6
KICK_CHARGE = 1e-15
KICK_WIDTH = 5e-12
OFFSET = 1e6


def kick_sensitivity(ref_edges, kick_edges, kick_index, period, charge):
    """Phase step per unit charge (rad/C) of each kick, read KICK_SPACING edges after it."""
    return measure.kick_steps(ref_edges, kick_edges, kick_index, KICK_SPACING, period, charge)


def ring_noise_deck(bench, pbias, nbias):
    """Replica of one stage source and one stage sink at their bias, each current read as a voltage."""
    return ["stage source and sink noise", f".include {bench.header}", f".include {bench.netlist}", "",
        "vdd vdd 0 {vdd}",
        f"vgp gp 0 dc {pbias} ac 1",
        f"vgn gn 0 dc {nbias} ac 1",
        "vdp dp 0 {vdd/2}",
        "vdn dn 0 {vdd/2}",
        "vsp sp dp 0",
        "vsn sn dn 0",
        "xps sp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5",
        "xns sn gn 0 0 sky130_fd_pr__nfet_01v8 w=32 l=0.5",
        "fp 0 op vsp 1",
        "rp op 0 1meg",
        "fn 0 on vsn 1",
        "rn on 0 1meg",
    ]


def phase_noise(bench, band):
    """Estimate of phase noise at 1 MHz offset at one band and vctrl 0.85 V."""
    lines = []

    # bias and tuning network, referred to vctrl
    deck = bench.circuit(f"ring noise at band {band}")
    deck[deck.index(f"vset setpoint 0 pwl(0 {MIDDLE} 1 {MIDDLE})")] = f"vset setpoint 0 dc {MIDDLE} ac 1"
    control = [".control", "set num_threads=1"]
    control += [f"alter vcode{k} dc = {bench.vdd * ((band >> k) & 1)}" for k in range(5)]
    control += ["op", "let pb = v(itune)", "let nb = v(xring.nbias)",
                "echo \"pbias = $&pb\"", "echo \"nbias = $&nb\""]
    # the ring's pbias is its second tuning port, the itune net here
    for node, net in (("pbias", "itune"), ("nbias", "xring.nbias")):
        control += [f"noise v({net}) vset dec 1 {OFFSET:g} {OFFSET:g}",
                    "let vn = mean(inoise_spectrum)", f"echo \"vn_{node} = $&vn\"", "destroy all"]
    control += ["quit", ".endc", ".end"]
    found = bench.ngspice("noise_bias", deck + control)
    pbias, nbias = found["pbias"], found["nbias"]
    s_vctrl = (found["vn_pbias"] ** 2 + found["vn_nbias"] ** 2) / 2

    # stage source and sink, white and flicker
    control = [".control", "set num_threads=1"]
    for name, out in (("p", "op"), ("n", "on")):
        for f in (OFFSET, 1e9):
            control += [f"noise v({out}) vg{name} dec 1 {f:g} {f:g}",
                        "let sn = mean(onoise_spectrum)/1e6", f"echo \"s{name}_{int(f)} = $&sn\"", "destroy all"]
    control += ["op", "let ip = -i(vsp)", "let inn = i(vsn)", "echo \"ip = $&ip\"", "echo \"in = $&inn\"",
                "quit", ".endc", ".end"]
    found.update(bench.ngspice("noise_devices", ring_noise_deck(bench, pbias, nbias) + control))

    # impulse sensitivity from charge kicks on the ring output
    reference = bench.kick_run(band, None)
    t_edges = reference["edges"]
    period = np.median(np.diff(t_edges[-KICKS * KICK_SPACING:]))
    first = t_edges.size - KICKS * KICK_SPACING - KICK_SPACING
    if first < 5:
        raise MeasureError(f"{t_edges.size} reference edges are too few for {KICKS} kicks")
    index = [first + k * KICK_SPACING for k in range(KICKS)]
    phases = np.arange(KICKS) / KICKS
    times = [t_edges[i] + phase * period for i, phase in zip(index, phases)]
    kicked = bench.kick_run(band, times)
    sensitivity = kick_sensitivity(t_edges, kicked["edges"], index, period, KICK_CHARGE)

    # source conducts while the output rises, sink while it falls
    t, v = reference["out"]
    rising = []
    for time in times:
        k = np.searchsorted(t, time)
        rising.append(v[min(k + 2, v.size - 1)] > v[max(k - 2, 0)])
    rising = np.array(rising)
    omega = 2 * np.pi * OFFSET
    total = 0.0
    terms = {}
    for name, conducts in (("p", rising), ("n", ~rising)):
        white = found[f"s{name}_{int(1e9)}"] ** 2
        flicker = max(found[f"s{name}_{int(OFFSET)}"] ** 2 - white, 0.0)
        gamma = sensitivity * conducts
        term = np.mean(gamma) ** 2 * flicker / (8 * omega ** 2) + np.mean(gamma ** 2) * white / (4 * omega ** 2)
        terms[name] = 3 * term
        total += 3 * term

    # common bias noise moves every stage current at once
    f0 = 1 / period
    kvco_hz = bench.kvco_at(band)
    terms["bias"] = kvco_hz ** 2 * s_vctrl / (2 * OFFSET ** 2)
    total += terms["bias"]
    figures = {
        "band": band,
        "f_mhz": f0 / 1e6,
        "kvco_mhz_per_v": kvco_hz / 1e6,
        "vctrl_noise_nv_per_rthz": np.sqrt(s_vctrl) * 1e9,
        "source_white_pa_per_rthz": found[f"sp_{int(1e9)}"] * 1e12,
        "source_1mhz_pa_per_rthz": found[f"sp_{int(OFFSET)}"] * 1e12,
        "sink_white_pa_per_rthz": found[f"sn_{int(1e9)}"] * 1e12,
        "sink_1mhz_pa_per_rthz": found[f"sn_{int(OFFSET)}"] * 1e12,
        "source_current_ua": abs(found["ip"]) * 1e6,
        "sink_current_ua": abs(found["in"]) * 1e6,
        "isf_rms_rad_per_fc": np.sqrt(np.mean(sensitivity ** 2)) * 1e-15,
        "isf_dc_rad_per_fc": np.mean(sensitivity) * 1e-15,
        "l_sources_dbc": 10 * np.log10(terms["p"]),
        "l_sinks_dbc": 10 * np.log10(terms["n"]),
        "l_bias_dbc": 10 * np.log10(terms["bias"]),
        "phase_noise_dbc": 10 * np.log10(total),
    }
    return figures, sensitivity, phases


def band_figures(bench, band, f_slow, f_fast, low, high, found):
    """Gain, drift, pull, slow-path reach and power of one band, at the middle tap and its drift ends."""
    slow, fast = f_slow[band] / 1.3, f_fast[band] * 1.3
    drift = [bench.point(f"kvco_b{band}", band, KVCO_POINTS, slow, fast),
             bench.point(f"supply_low_b{band}", band, (MIDDLE,), slow, fast, vdd=bench.vdd * (1 - SUPPLY_STEP)),
             bench.point(f"supply_high_b{band}", band, (MIDDLE,), slow, fast, vdd=bench.vdd * (1 + SUPPLY_STEP)),
             bench.point(f"cold_b{band}", band, (MIDDLE,), slow, fast, temp=TEMPERATURES[0]),
             bench.point(f"hot_b{band}", band, (MIDDLE,), slow, fast, temp=TEMPERATURES[1])]
    found.update(bench.run_many(f"drift_b{band}", drift))
    f_band, power = found[(f"band{band:02d}", MIDDLE)]
    pull_low, pull_high = pull_pct(low[band], high[band], F_TARGET)

    # the slow path at either end of its swing, alone and with the loop's window, at each drift end
    conditions = {"nominal": {}, "supply_low": {"vdd": bench.vdd * (1 - SUPPLY_STEP)},
                  "supply_high": {"vdd": bench.vdd * (1 + SUPPLY_STEP)},
                  "cold": {"temp": TEMPERATURES[0]}, "hot": {"temp": TEMPERATURES[1]}}
    reach = []
    for condition, setting in conditions.items():
        reach += [bench.point(f"reach_{condition}_down_b{band}", band, (MIDDLE, LOW), slow / 1.2, fast,
                              offsets=(-SLOW_SWING, -SLOW_SWING), **setting),
                  bench.point(f"reach_{condition}_up_b{band}", band, (MIDDLE, HIGH), slow, fast * 1.2,
                              offsets=(SLOW_SWING, SLOW_SWING), **setting)]
    found.update(bench.run_many(f"reach_b{band}", reach))
    drifts = [drift_pct(found[(f"supply_low_b{band}", MIDDLE)][0], found[(f"supply_high_b{band}", MIDDLE)][0], f_band),
              drift_pct(found[(f"cold_b{band}", MIDDLE)][0], found[(f"hot_b{band}", MIDDLE)][0], f_band)]
    slow_down = 100 * (f_band - found[(f"reach_nominal_down_b{band}", MIDDLE)][0]) / F_TARGET
    slow_up = 100 * (found[(f"reach_nominal_up_b{band}", MIDDLE)][0] - f_band) / F_TARGET
    reach_down = [100 * (F_TARGET - found[(f"reach_{c}_down_b{band}", LOW)][0]) / F_TARGET for c in conditions]
    reach_up = [100 * (found[(f"reach_{c}_up_b{band}", HIGH)][0] - F_TARGET) / F_TARGET for c in conditions]
    return {
        "f_band_mhz": f_band / 1e6,
        "kvco_mhz_per_v": kvco(found[(f"kvco_b{band}", KVCO_POINTS[0])][0], found[(f"kvco_b{band}", KVCO_POINTS[1])][0],
                               *KVCO_POINTS) / 1e6,
        "drift_supply_pct": drifts[0],
        "drift_temp_pct": drifts[1],
        "pull_low_pct": pull_low,
        "pull_high_pct": pull_high,
        "pull_margin_pct": follow_margin_pct(drifts, pull_low, pull_high),
        "slow_range_down_pct": slow_down,
        "slow_range_up_pct": slow_up,
        "follow_low_pct": pull_low + slow_down,
        "follow_high_pct": pull_high + slow_up,
        "follow_margin_pct": follow_margin_pct(drifts, pull_low + slow_down, pull_high + slow_up),
        "follow_combined_margin_pct": follow_margin_pct([sum(np.abs(drifts))], pull_low + slow_down, pull_high + slow_up),
        "reach_margin_pct": min(min(reach_down), min(reach_up)),
        "power_mw": power,
    }


def main():
    parser = argparse.ArgumentParser(description="ring and buffer over every band at one corner")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/oscillator"))
    parser.add_argument("--ring", help="ring netlist to include in place of the one in the netlist")
    parser.add_argument("--title", default=None, help="plot title")
    parser.add_argument("--phase-noise", type=int, metavar="BAND",
                        help="estimate phase noise at 1 MHz at this band instead of the band sweep")
    args = parser.parse_args()

    bench = Bench(args.work, args.ring)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if args.phase_noise is not None:
        try:
            figures, sensitivity, phases = phase_noise(bench, args.phase_noise)
        except (MeasureError, BenchError) as error:
            print(f"phase noise estimate failed at {corner}: {error}", file=sys.stderr)
            return 1
        report(figures)
        for phase, value in zip(phases, sensitivity):
            print(f"isf phase {phase:.4f}: {value * 1e-15:.6g} rad/fC")
        return 0

    try:
        # band 0 and 31 size every other run
        ends = [bench.point(f"band{b:02d}", b, (LOW, MIDDLE, HIGH), 300e6, 2e9) for b in (0, BANDS - 1)]
        found = bench.run_many("ends", ends)
        f_ends = {(r["band"], v): found[(r["label"], v)][0] for r in ends for v in (LOW, HIGH)}
        f_slow, f_fast = estimates(f_ends)

        runs = [bench.point(f"band{b:02d}", b, (LOW, MIDDLE, HIGH), f_slow[b], f_fast[b])
                for b in range(1, BANDS - 1)]
        found.update(bench.run_many("bands", runs))
        curves = np.array([[found[(f"band{b:02d}", v)][0] for v in (LOW, MIDDLE, HIGH)] for b in range(BANDS)])
        low, middle, high = curves[:, 0], curves[:, 1], curves[:, 2]
        overlap, worst_pair = least_overlap_pct(low, high)

        # the band the search keeps for the target at the middle tap of this supply, then its
        # gain, drift and power
        tap = bench.vdd * modellib.SEARCH_TAP
        search = np.array([quadratic_at(curve, tap) for curve in curves])
        kept_band(search, F_TARGET)

        # the sweep reads up to 0.7 % low, because the ring's bias takes about 100 ns to settle
        # after a start; the bands beside the decision are measured again, settled, at the tap
        def settled(near):
            found.update(bench.run_many("search", [bench.point(f"tap{b:02d}", b, (tap,), f_slow[b], f_fast[b],
                                                               start_ns=SEARCH_SETTLE_NS) for b in near]))
            for b in near:
                search[b] = found[(f"tap{b:02d}", tap)][0]
            kept_band(search, F_TARGET)
            return search[near]

        band, _ = modellib.settled_search(lambda b: search[b], settled, modellib.frequency_word(F_TARGET / F_REF))
        survey = gain_survey(curves, words(*WORD_RANGE, WORD_STEP), search)

        # a decision whose count may come out either side keeps either band: each is judged, and
        # the drift row takes the worse
        possible = sorted(modellib.search_outcomes(lambda b: search[b], modellib.frequency_word(F_TARGET / F_REF)))
        judged = {b: band_figures(bench, b, f_slow, f_fast, low, high, found) for b in sorted(set(possible) | {band})}
        worst = min(judged, key=lambda b: judged[b]["follow_combined_margin_pct"])
        figures = {
            "f_low_mhz": low.min() / 1e6,
            "f_high_mhz": high.max() / 1e6,
            "overlap_pct": overlap,
            "overlap_band": worst_pair,
            "band": band,
            "bands_possible": len(possible),
            "band_other": next((b for b in possible if b != band), band),
            "search_tap_v": bench.vdd * modellib.SEARCH_TAP,
            "f_band_tap_mhz": search[band] / 1e6,
            **{name: value for name, value in judged[band].items() if name != "follow_combined_margin_pct"},
            "follow_combined_margin_kept_pct": judged[band]["follow_combined_margin_pct"],
            "follow_combined_margin_pct": judged[worst]["follow_combined_margin_pct"],
            "follow_combined_band": worst,
            **survey,
        }
    except (MeasureError, BenchError) as error:
        print(f"oscillator bench failed at {corner}: {error}", file=sys.stderr)
        return 1

    with open(Path(args.work) / "bands.csv", "w") as out:
        out.write("band,f_0p60_mhz,f_0p85_mhz,f_1p10_mhz\n")
        for b, row in enumerate(curves):
            out.write(f"{b}," + ",".join(f"{f / 1e6:.3f}" for f in row) + "\n")
    title = args.title or f"oscillator bench, signoff sim run at corner {corner}, schematic netlist"
    tuning_plot(Path(args.work) / "tuning_curves.png", curves, title)
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
