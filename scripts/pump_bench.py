#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from benchlib import C1, C2, C3  # noqa: E402
import modellib  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

F_TARGET = 50e6 * (19 + 20480 / 65536)

# The bench's reference period is 19 VCO periods, so that every comparison at one DAC code sees
# the same e. Its reference frequency is 50.82 MHz, 1.6 % above 50 MHz.
N_INT = 19
VCTRL_BAND = 0.85
VCTRL_STEP = 0.05
VCTRL_WINDOW = (0.60, 1.10)
CP_WINDOW = (0.45, 1.25)
CODES = [16, 40, 63]
ICP_CODE = 8
C_LOOP = (C1, C2, C3)
SETTLE_CYCLES = 1
HARMONICS = 4
CLOCK_START = 7e-9
FLUSH = 6
BURST = 12
RAW_PHASE = 2.35
QUIET = 4.5
EDGE = 50e-12


class BenchError(RuntimeError):
    pass


# measurement

def tones(t, v, f, t0, cycles, harmonics):
    """Peak amplitudes of v at f, 2f, ... over whole cycles from t0, less the straight line between its ends.

    For a periodic wave on a ramp the ends differ by the ramp alone, so its own tones come out exactly.
    Start the window where v is smooth. Returns (amplitudes, drift in units of v per second).
    """
    t, v = measure._wave(t, v)
    f = measure._scalar(f, "f")
    if f <= 0:
        raise MeasureError(f"f {f} is not positive")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles {cycles}: whole cycles are needed")
    if int(harmonics) != harmonics or harmonics < 1:
        raise MeasureError(f"harmonics {harmonics}: at least one is needed")
    cycles, harmonics = int(cycles), int(harmonics)
    t0, t1 = measure._inside(t, t0, t0 + cycles / f)
    inside = np.count_nonzero((t >= t0) & (t <= t1))
    if inside < 8 * harmonics * cycles:
        raise MeasureError(f"{inside} samples in {cycles} cycles: too few for {harmonics} harmonics")

    per_cycle = 2048
    grid = t0 + (np.arange(cycles * per_cycle) + 0.5) / (per_cycle * f)
    ends = np.interp([t0, t1], t, v)
    drift = (ends[1] - ends[0]) / (t1 - t0)
    x = np.interp(grid, t, v) - drift * (grid - t0)
    k = np.arange(1, harmonics + 1)
    basis = np.exp(-2j * np.pi * f * np.outer(k, grid - t0))
    return 2 * np.abs(basis @ x) / x.size, float(drift)


def fm_spur_dbc(kvco, amplitude, f_mod):
    """Sideband of narrowband FM by a tone of peak amplitude (V) at f_mod: 20 log10(beta/2), beta = K*A/f."""
    kvco = measure._scalar(kvco, "kvco")
    amplitude = measure._scalar(amplitude, "amplitude")
    f_mod = measure._scalar(f_mod, "f_mod")
    if kvco <= 0 or amplitude <= 0 or f_mod <= 0:
        raise MeasureError(f"kvco {kvco}, amplitude {amplitude} and f_mod {f_mod} must be positive")
    beta = kvco * amplitude / f_mod
    if beta > 0.5:
        raise MeasureError(f"beta {beta:.3g}: not narrowband, the sideband formula does not hold")
    return 20 * math.log10(beta / 2)


def harmonic_spurs_dbc(kvco, amplitudes, f_ref):
    """Spur of each harmonic k of the ripple: the tone at k*f_ref modulates at k*f_ref."""
    amplitudes = measure._array(amplitudes, "amplitudes")
    return np.array([fm_spur_dbc(kvco, a, (k + 1) * f_ref) for k, a in enumerate(amplitudes)])


def net_charge(t, voltages, capacitances, t0, t1):
    """Charge delivered to the filter between t0 and t1, from the change of each capacitor's voltage."""
    if len(voltages) != len(capacitances) or not voltages:
        raise MeasureError(f"{len(voltages)} voltages against {len(capacitances)} capacitances")
    total = 0.0
    for v, c in zip(voltages, capacitances):
        t, v = measure._wave(t, v)
        t0, t1 = measure._inside(t, t0, t1)
        total += measure._scalar(c, "capacitance") * float(np.diff(np.interp([t0, t1], t, v))[0])
    return total


def cp_excursion(t, cp, vctrl, t0, t1):
    """Peak-to-peak of cp - vctrl over [t0, t1], and the highest and lowest v(cp)."""
    swing, _, _ = measure.swing(t, cp, vctrl, t0, t1)
    _, highest, lowest = measure.swing(t, cp, 0.0, t0, t1)
    return swing, highest, lowest


def oscillator_gain(points, freqs, target):
    """K_VCO (Hz/V) through two (vctrl, f) points and the vctrl that gives target on that line."""
    points = measure._array(points, "points", 2)
    freqs = measure._array(freqs, "freqs", 2)
    target = measure._scalar(target, "target")
    if points.size != 2 or freqs.size != 2:
        raise MeasureError(f"two points are needed, got {points.size} and {freqs.size}")
    if points[1] <= points[0]:
        raise MeasureError(f"points {points.tolist()} are not increasing")
    kvco = (freqs[1] - freqs[0]) / (points[1] - points[0])
    if kvco <= 0:
        raise MeasureError(f"frequency does not rise with vctrl: {freqs.tolist()} at {points.tolist()}")
    return float(kvco), float(points[0] + (target - freqs[0]) / kvco)


def dac_bits(code):
    """Thermometer units t6..t0 (8 LSB each, filled from t0) and binary b2..b0 of a DAC code."""
    if int(code) != code or not 0 <= code <= 63:
        raise MeasureError(f"DAC code {code} outside 0 to 63")
    units, rest = divmod(int(code), 8)
    return [int(k < units) for k in range(6, -1, -1)] + [(rest >> k) & 1 for k in (2, 1, 0)]


# simulation

def ring_bands():
    text = (ROOT / "spice/ring.spice").read_text()
    header = re.search(r"^\.subckt\s+ring\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not header:
        raise BenchError("spice/ring.spice: no .subckt ring")
    ports = header.group(1).replace("\n+", " ").split()
    bands = sorted((p for p in ports if re.fullmatch(r"band\d+", p)), key=lambda p: -int(p[4:]))
    if not bands:
        raise BenchError("spice/ring.spice: no band ports")
    return ports, bands


class Bench:
    def __init__(self, work):
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.ring_ports, self.bands = ring_bands()
        self.n_int = N_INT

    def prologue(self, title):
        return [
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {KIT_CELLS}",
            f".include {ROOT}/spice/pll_core.spice",
            f".include {ROOT}/benches/logic_ports.spice",
            "vdd vdd 0 {vdd}",
            "vss vss 0 0",
            "xtiehigh vdd vss tiehigh logic_high",
            "xtielow vdd vss tielow logic_low",
        ]

    @staticmethod
    def level(bit):
        return "tiehigh" if bit else "tielow"

    def run(self, name, lines, vectors, tstop, step="10p", maxstep="20p"):
        data = self.work / f"{name}.txt"
        if data.exists():
            data.unlink()
        deck = self.work / f"{name}.spice"
        control = [
            ".option method=trap klu",
            ".control",
            "set num_threads=1",
            "set numdgt=15",
            f"tran {step} {tstop:.6e} 0 {maxstep}",
            f"wrdata {data} " + " ".join(vectors),
            ".endc",
            ".end",
        ]
        deck.write_text("\n".join(lines + control) + "\n")
        log = self.work / f"{name}.log"
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.work, stdout=out,
                                    stderr=subprocess.STDOUT)
        if result.returncode != 0 or not data.exists():
            raise BenchError(f"ngspice failed on {deck}, see {log}")
        names = [v[2:-1].replace(".", "_") for v in vectors]
        waves = measure.read_wrdata(data, names)
        if waves[names[0]][0][-1] < 0.999 * tstop:
            raise BenchError(f"{name}: stopped at {waves[names[0]][0][-1]:.4g} s of {tstop:.4g} s")
        return waves

    # oscillator

    def ring_frequency(self, band, vctrl):
        nets = {p: self.level((band >> int(p[4:])) & 1) for p in self.bands}
        nets.update(out="ringout", iref="iref_ring")
        ring = " ".join(["xring"] + [nets.get(p, p) for p in self.ring_ports] + ["ring"])
        lines = self.prologue(f"ring at band {band}, vctrl {vctrl}") + [
            "xbias vdd vss tiehigh tielow tiehigh iref_cp iref_dac iref_ring iref_sd vpre bias",
            ring,
            "xbuffer vdd vss ringout ck buffer",
            "cw_ringout ringout vss 5f",
            "cload ck vss 200f",
            "cinputs ck vss 60f",
            f"vctrl vctrl 0 {vctrl:.4f}",
            ".ic v(xring.n1)=0",
        ]
        waves = self.run(f"ring_b{band}_v{round(vctrl * 1000)}", lines, ["v(ck)"], 32e-9)
        edges = measure.crossings(*waves["ck"], self.vdd / 2, "rise")
        edges = edges[edges > 12e-9]
        if edges.size < 6:
            raise BenchError(f"ring at band {band}, vctrl {vctrl}: {edges.size} edges after 12 ns")
        return (edges.size - 1) / (edges[-1] - edges[0])

    def oscillator(self):
        """The band that the logic keeps in the model's cold start at this corner (modellib.started_choice),
        with its gain and lock vctrl on the transistor ring."""
        band, _ = modellib.started_choice(modellib.Corner.from_environment(self.work / "model"), modellib.WORD)
        points = [VCTRL_BAND - VCTRL_STEP, VCTRL_BAND + VCTRL_STEP]
        freqs = [self.ring_frequency(band, v) for v in points]
        kvco, vlock = oscillator_gain(points, freqs, F_TARGET)
        if not VCTRL_WINDOW[0] <= vlock <= VCTRL_WINDOW[1]:
            raise BenchError(f"band {band} reaches {F_TARGET / 1e6:.3f} MHz at vctrl {vlock:.3f} V,"
                             f" outside {VCTRL_WINDOW[0]} to {VCTRL_WINDOW[1]} V")
        return band, float(np.interp(VCTRL_BAND, points, freqs)), kvco, vlock

    # charge path

    def windows(self, period, comparisons, leads, flush=FLUSH):
        """Clock bursts, divider pulses and reference edges for a run of comparisons.

        The clock runs at f_VCO from three periods before each divider pulse until the retimer has
        cleared (twelve edges), and is held low for the rest of the reference period. Only the
        retimer sees it, so the quiet part costs time and changes nothing on cp. The first burst
        starts six periods early to flush the flip-flops' power-up states.
        """
        ref_period = self.n_int * period
        clock, raw = [(0.0, 0.0)], [(0.0, 0.0)]
        for m in range(comparisons + 1):
            base = CLOCK_START + m * ref_period
            for k in range(-flush if m == 0 else 0, BURST):
                rise = base + k * period
                clock += [(rise, 0.0), (rise + EDGE, self.vdd), (rise + period / 2, self.vdd),
                          (rise + period / 2 + EDGE, 0.0)]
            rise = base + RAW_PHASE * period
            raw += [(rise, 0.0), (rise + EDGE, self.vdd), (rise + period, self.vdd), (rise + period + EDGE, 0.0)]
        ref = [(0.0, 0.0)]
        for m, lead in enumerate(leads):
            rise = self.t_div + m * ref_period - (2 + lead) * period - EDGE / 2
            ref += [(rise, 0.0), (rise + EDGE, self.vdd), (rise + ref_period / 2, self.vdd),
                    (rise + ref_period / 2 + EDGE, 0.0)]
        return [
            pwl("vck cksource 0", clock),
            "rck cksource ck 100",
            "cload ck vss 200f",
            "cinputs ck vss 40f",
            pwl("vraw rawsource 0", raw),
            "rraw rawsource divraw 300",
            pwl("vref refsource 0", ref),
            "rref refsource ref 200",
            "xretimer vdd vss ck divraw div dnoff dacen sa sb dck vss retimer",
            "cw_divraw divraw vss 5f",
            "cw_div div vss 3f",
            "cw_dnoff dnoff vss 3f",
            "cw_sa sa vss 5f",
            "cw_sb sb vss 5f",
            "cdck dck vss 10f",
        ]

    def window_timing(self, period, flush=FLUSH, presets=()):
        """Time of the first feedback edge, with the PFD as its load."""
        self.t_div = CLOCK_START + (RAW_PHASE + 6.3) * period
        lines = self.prologue("window timing") + self.windows(period, 1, [0.0], flush) + list(presets) + [
            "xpfd vdd vss ref div dnoff up upb dn dnb vss pfd",
            "cup up vss 10f",
            "cupb upb vss 10f",
            "cdn dn vss 10f",
            "cdnb dnb vss 10f",
            "cdacen dacen vss 38f",
            ".nodeset v(xretimer.latq)=0 v(xretimer.divq)=0 " + " ".join(f"v(xretimer.r{k})=0" for k in range(8)),
        ]
        waves = self.run("window_timing", lines, ["v(ck)", "v(div)"], self.t_div + 1.5e-9)
        div = measure.crossings(*waves["div"], self.vdd / 2, "rise")
        if div.size != 1:
            raise BenchError(f"window timing: {div.size} feedback edges, one expected")
        self.t_div = float(div[0])
        return self.t_div

    def comparisons(self, codes, vlock, period):
        """Pump and DAC on the filter, SETTLE_CYCLES + 1 comparisons at each DAC code in turn.

        dacen powers up high and stays so until the first r5, so the run opens with one comparison
        at code 0 with the reference at r4, whose UP and dnoff cancel.
        """
        ref_period = self.n_int * period
        per_code = SETTLE_CYCLES + 1
        sequence = [0] + [code for code in codes for _ in range(per_code)]
        leads = [-1.0] + [(code - 32) / 32 for code in sequence[1:]]
        bits = {name: [] for name in [f"t{k}" for k in range(6, -1, -1)] + [f"b{k}" for k in (2, 1, 0)]}
        for m, code in enumerate(sequence):
            change = self.t_div + m * ref_period - 10 * period
            for name, bit in zip(bits, dac_bits(code)):
                if m == 0:
                    bits[name] = [(0.0, bit * self.vdd)]
                elif bit * self.vdd != bits[name][-1][1]:
                    bits[name] += [(change, bits[name][-1][1]), (change + EDGE, bit * self.vdd)]
        icp = [self.level((ICP_CODE >> k) & 1) for k in (3, 2, 1, 0)]
        lines = self.prologue("comparisons on the filter") + self.windows(period, len(leads), leads)
        for name, points in bits.items():
            lines += [pwl(f"vcode_{name} code_{name} 0", points + [(points[-1][0] + 1e-9, points[-1][1])]),
                      f"xport_{name} vdd vss code_{name} {name} logic_out"]
        lines += [
            "xcharge vdd vss ref div dnoff dacen sa sb tiehigh tielow tiehigh tielow "
            + " ".join(icp) + " " + " ".join(["tielow"] * 6)
            + " t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 iref_ring sign cp vctrl " + " ".join(["tielow"] * 6) + " pll_charge",
            "xring_load vdd vss iref_ring ring_bias_load",
            "cw_dacen dacen vss 8f",
            "csign sign vss 5f",
            f".ic v(cp)={vlock:.5f} v(vctrl)={vlock:.5f} v(xcharge.xfilter.zero)={vlock:.5f}",
            ".nodeset v(xretimer.latq)=0 v(xretimer.divq)=0 " + " ".join(f"v(xretimer.r{k})=0" for k in range(8)),
        ]
        tstop = self.t_div + (len(leads) - 1) * ref_period + (self.n_int - 4) * period
        waves = self.run("comparisons", lines, ["v(ref)", "v(div)", "v(cp)", "v(vctrl)", "v(xcharge.xfilter.zero)"],
                         tstop, maxstep="40p")
        t = waves["cp"][0]

        # the reference where it was put against r3
        div = measure.crossings(*waves["div"], self.vdd / 2, "rise")
        ref = measure.crossings(*waves["ref"], self.vdd / 2, "rise")
        if div.size != len(leads) or ref.size != len(leads):
            raise BenchError(f"{div.size} feedback and {ref.size} reference edges, {len(leads)} expected")
        lead = (div - ref) / period - 2
        if np.max(np.abs(lead - leads)) > 0.03:
            raise BenchError(f"reference leads r3 by {np.round(lead, 3).tolist()} periods, asked {leads}")

        # last comparison at each code, one whole reference period ending before the next r0
        results = {}
        for j, code in enumerate(codes):
            last = (j + 1) * per_code
            t0 = ref[last] - QUIET * period
            amplitudes, _ = tones(t, waves["vctrl"][1], 1 / ref_period, t0, 1, HARMONICS)
            charge = net_charge(t, [waves[n][1] for n in ("cp", "xcharge_xfilter_zero", "vctrl")], C_LOOP,
                                t0, t0 + ref_period)
            earlier, _ = tones(t, waves["vctrl"][1], 1 / ref_period, t0 - ref_period, 1, 1)
            swing, highest, lowest = cp_excursion(t, waves["cp"][1], waves["vctrl"][1], t0, t0 + ref_period)
            results[code] = {
                "amplitudes": amplitudes,
                "settle_pct": 100 * abs(earlier[0] / amplitudes[0] - 1),
                "net_charge_fc": charge * 1e15,
                "swing": swing,
                "cp_high": highest,
                "cp_low": lowest,
                "lead": float(lead[last]),
            }
        return results


def pwl(head, points):
    return f"{head} pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/pump_bench"))
    parser.add_argument("--codes", type=int, nargs="+", default=CODES)
    args = parser.parse_args()
    bench = Bench(args.work)

    band, f_band, kvco, vlock = bench.oscillator()
    period = 1 / F_TARGET
    f_ref = F_TARGET / N_INT
    bench.window_timing(period)
    results = bench.comparisons(args.codes, vlock, period)

    spurs = {code: harmonic_spurs_dbc(kvco, r["amplitudes"], f_ref) for code, r in results.items()}
    worst, index = measure.worst([s.max() for s in spurs.values()], key=lambda x: x)
    worst_code = list(spurs)[index]
    figures = {
        "ref_spur_dbc": worst,
        "ref_spur_code": worst_code,
        "ref_spur_harmonic": int(np.argmax(spurs[worst_code])) + 1,
    }
    for code, r in results.items():
        figures[f"spur_code{code}_dbc"] = spurs[code][0]
        figures[f"spur_code{code}_h2_dbc"] = spurs[code][1]
        figures[f"ripple_code{code}_uv"] = r["amplitudes"][0] * 1e6
        figures[f"net_charge_code{code}_fc"] = r["net_charge_fc"]
        figures[f"settle_code{code}_pct"] = r["settle_pct"]
    figures["cp_swing_mv"] = max(r["swing"] for r in results.values()) * 1e3
    figures["cp_max_v"] = max(r["cp_high"] for r in results.values())
    figures["cp_min_v"] = min(r["cp_low"] for r in results.values())
    figures["kvco_mhz_per_v"] = kvco / 1e6
    figures["band"] = band
    figures["band_f_mhz"] = f_band / 1e6
    figures["vctrl_lock_v"] = vlock
    figures["f_ref_mhz"] = f_ref / 1e6
    figures["div_delay_ps"] = (bench.t_div - CLOCK_START - (RAW_PHASE + 5.65) * period) * 1e12
    report(figures)
    if not CP_WINDOW[0] <= figures["cp_min_v"] <= figures["cp_max_v"] <= CP_WINDOW[1]:
        print(f"note: cp leaves the pump window {CP_WINDOW[0]} to {CP_WINDOW[1]} V", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, modellib.ModelError, KeyError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
