#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from benchlib import Word, flop_low  # noqa: E402
from measure import MeasureError  # noqa: E402
from pump_bench import EDGE, ICP_CODE, Bench, BenchError  # noqa: E402

STARTS = (-20, 20)
PAIRS = 40
TRIM_LIMITS = (-31, 31)
VLOCK = 0.85
# the comparison's charges lie between r0 and the last switch edge after r5
CHARGE_WINDOW = (-6, 2)
DECISION_WAIT = 3e-9

DECISION = re.compile(r"^decision start=(\S+) pair=(\S+) side=(\S+) offset=(\S+) gain=(\S+) sign=(\S+)"
                      r" la=(\S+) lb=(\S+) dv=(\S+)\s*$", re.M)


# measurement

def pair_steps(plus, minus):
    """Offset and gain trim steps from one pair's decisions (1: v(sb) above v(sa)) at e = +0.5 and -0.5.

    Equal decisions move the offset trim against them; split ones move the gain trim the way
    the larger e decided, since a DAC that sinks too little leaves v(sb) higher at e = +0.5.
    """
    if plus not in (0, 1) or minus not in (0, 1):
        raise MeasureError(f"decisions {plus!r} and {minus!r} are not 0 or 1")
    if plus == minus:
        return (-1 if plus else 1), 0
    return 0, plus - minus


def replay(records, start, limits=TRIM_LIMITS):
    """Trims after each pair of one start's decision records, by the rule of pair_steps.

    records: (pair, side, offset, gain, decision), side +1 for e = +0.5 and -1 for e = -0.5, with
    the trims that the comparison ran at. Every pair needs both sides at the trims reached so
    far; returns the list of (offset, gain) that each pair ran at, and the trims after the last.
    """
    if not records:
        raise MeasureError(f"start {start}: no decisions")
    pairs = {}
    for pair, side, offset, gain, decision in records:
        if side not in (1, -1):
            raise MeasureError(f"start {start}, pair {pair}: side {side}")
        if (pair, side) in pairs:
            raise MeasureError(f"start {start}, pair {pair}: side {side} twice")
        pairs[pair, side] = (offset, gain, decision)
    count = max(pair for pair, _ in pairs) + 1
    offset, gain = 0, start
    history = []
    for pair in range(count):
        if (pair, 1) not in pairs or (pair, -1) not in pairs:
            raise MeasureError(f"start {start}, pair {pair}: a side is missing")
        for side in (1, -1):
            ran = pairs[pair, side][:2]
            if ran != (offset, gain):
                raise MeasureError(f"start {start}, pair {pair}, side {side}: ran at trims {ran},"
                                   f" the rule gives {(offset, gain)}")
        history.append((offset, gain))
        step_offset, step_gain = pair_steps(pairs[pair, 1][2], pairs[pair, -1][2])
        offset = int(np.clip(offset + step_offset, *limits))
        gain = int(np.clip(gain + step_gain, *limits))
    return history, (offset, gain)


def dac_error_pct(total, pump):
    """DAC charge step against the pump's between e = +0.5 and -0.5, in percent.

    total: net charge into cp with the DAC at its code, pump: with the DAC at code 0, each
    {+1: at e = +0.5, -1: at e = -0.5}. The DAC sinks pump - total.
    """
    for name, charges in (("total", total), ("pump", pump)):
        if set(charges) != {1, -1}:
            raise MeasureError(f"{name} charges at sides {sorted(charges)}, +1 and -1 needed")
    pump_step = measure._scalar(pump[1], "pump[+1]") - measure._scalar(pump[-1], "pump[-1]")
    if pump_step <= 0:
        raise MeasureError(f"the pump's charge does not rise with e: {pump[-1]:.4g} to {pump[1]:.4g} C")
    dac_step = (pump[1] - total[1]) - (pump[-1] - total[-1])
    return 100 * (dac_step / pump_step - 1)


def largest(values):
    """The signed value whose magnitude is largest; the first on a tie."""
    value, _ = measure.worst(values, key=abs)
    return value


# simulation

class MatchBench(Bench):
    def __init__(self, work, word):
        super().__init__(work)
        self.word = word
        self.period = word.period
        self.n_int = word.n_int
        self.timing_presets = [node for k in range(8) for node in flop_low(f"xretimer.xr{k}", self.vdd)]
        self.timing_presets += flop_low("xretimer.xen", self.vdd)
        self.timing_presets += [node for flop in ("xfup", "xfdn", "xfoff") for node in flop_low(f"xpfd.{flop}", self.vdd)]
        self.presets = self.timing_presets + [f"v(cp)={VLOCK}", f"v(vctrl)={VLOCK}", f"v(xfilter.zero)={VLOCK}"]

    def charge_path(self):
        """pll_charge with a sense source between pump_dac and cp; trims and DAC code from sources that alter sets."""
        lines = []
        for k in range(6):
            lines += [f"vo{k} o{k} 0 0", f"vg{k} gs{k} 0 0", f"xport_g{k} vdd vss gs{k} g{k} logic_out"]
        for name in [f"t{k}" for k in range(7)] + [f"b{k}" for k in range(3)]:
            lines += [f"v{name} s{name} 0 0", f"xport_{name} vdd vss s{name} {name} logic_out"]
        icp = " ".join(self.level((ICP_CODE >> k) & 1) for k in (3, 2, 1, 0))
        return lines + [
            "xbias vdd vss tiehigh tielow tiehigh iref_cp iref_dac iref_ring iref_sd vpre bias",
            "xpfd vdd vss ref div dnoff up upb dn dnb tielow pfd",
            "xpumpdac vdd vss up upb dn dnb dacen t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 g5 g4 g3 g2 g1 g0 "
            f"{icp} iref_cp iref_dac pumpout pump_dac",
            "vsense pumpout cp 0",
            "xfilter vdd vss tielow vpre cp vctrl filter",
            "xsigndet vdd vss cp sa sb sign o5 o4 o3 o2 o1 o0 signdet",
            "csd iref_sd vss 1f",
            "xring_load vdd vss iref_ring ring_bias_load",
            "cw_up up vss 4f",
            "cw_upb upb vss 4f",
            "cw_dn dn vss 4f",
            "cw_dnb dnb vss 4f",
            "cw_cp cp vss 10f",
            "cw_vpre vpre vss 10f",
            "cw_dacen dacen vss 8f",
            "csign sign vss 5f",
        ]

    def reference(self, side):
        """Reference edge at r5 - (2 + e) periods, e = side/2."""
        rise = self.t_div - (2 + side / 2) * self.period - EDGE / 2
        return f"{rise:.6e}"

    def side_lines(self, side, dac=1):
        """alter lines for the DAC code 32 + 32e and the reference edge of one side."""
        code = dac * (32 + 16 * side)
        units, rest = divmod(code, 8)
        lines = [f"alter @vt{k}[dc] = {self.vdd if k < units else 0}" for k in range(7)]
        lines += [f"alter @vb{k}[dc] = {self.vdd * ((rest >> k) & 1)}" for k in range(3)]
        return lines + [f"alter @vref[pulse] = [ 0 {self.vdd} {self.reference(side)} {EDGE} {EDGE} 5n 1 ]"]

    def trim_lines(self, source, vector):
        """alter lines that put a trim vector's two's complement bits on sources source0 to source5."""
        lines = [f"let word = {vector} + 64*({vector} lt 0)"]
        for k in range(6):
            lines += [f"let bit = floor(word/{2 ** k}) - 2*floor(word/{2 ** (k + 1)})",
                      f"alter @{source}{k}[dc] = {self.vdd}*bit"]
        return lines

    def deck(self, starts, pairs):
        """One session: sign-LMS from each start, then the charges at the trims reached and at gain 0."""
        period, t_div = self.period, self.t_div
        t_sb = t_div + 1.5 * period
        t_decide = t_div + 2 * period + DECISION_WAIT
        t_charge = t_div + (CHARGE_WINDOW[1] + 0.5) * period
        windows = [line for line in self.windows(period, 1, [0.0], flush=2) if not line.startswith(("vref", "rref"))]
        lines = self.prologue("pump and DAC charge match with the sign detector") + windows
        lines += [f"vref refsource 0 pulse(0 {self.vdd} {self.reference(1)} {EDGE} {EDGE} 5n 1)", "rref refsource ref 200"]
        lines += self.charge_path() + [".ic " + " ".join(self.presets)]
        lines += [".option method=trap klu", ".control", "set num_threads=1", "set numdgt=12"]

        # sign-LMS from each start
        decide = [
            f"tran 10p {t_decide:.6e} 0 40p",
            f"meas tran sign_end find v(sign) at={t_decide - 20e-12:.6e}",
            f"meas tran la_max max v(xsigndet.la) from={t_sb:.6e} to={t_decide - 20e-12:.6e}",
            f"meas tran lb_max max v(xsigndet.lb) from={t_sb:.6e} to={t_decide - 20e-12:.6e}",
            "meas tran va find v(cp) when v(xsigndet.tra)=0.9 fall=1",
            "meas tran vb find v(cp) when v(xsigndet.trb)=0.9 fall=1",
            "let dv = vb - va",
            "let decided = sign_end gt 0.9",
        ]
        for start in starts:
            lines += ["let offset = 0", f"let gain = {start}", "let pair = 0", f"while pair lt {pairs}"]
            lines += self.trim_lines("vo", "offset") + self.trim_lines("vg", "gain")
            for side, name in ((1, "up"), (-1, "down")):
                lines += self.side_lines(side) + decide + [
                    f'echo "decision start={start} pair=$&pair side={side} offset=$&offset gain=$&gain'
                    ' sign=$&decided la=$&la_max lb=$&lb_max dv=$&dv"',
                    f"let {name} = decided",
                ]
            lines += [
                "let same = up eq down",
                "if same",
                "  let offset = offset - 2*up + 1",
                "else",
                "  let gain = gain + up - down",
                "end",
            ]
            for vector in ("offset", "gain"):
                lines += [f"if {vector} lt {TRIM_LIMITS[0]}", f"  let {vector} = {TRIM_LIMITS[0]}", "end",
                          f"if {vector} gt {TRIM_LIMITS[1]}", f"  let {vector} = {TRIM_LIMITS[1]}", "end"]
            lines += [
                "let pair = pair + 1",
                "end",
                f'echo "reached start={start} offset=$&offset gain=$&gain"',
                f"let offset_{self.tag(start)} = offset",
                f"let gain_{self.tag(start)} = gain",
            ]

        # charges through the sense source, the pump's alone with the DAC at code 0
        settings = [(f"pump_{side}", f"offset_{self.tag(starts[0])}", "0", 0, side) for side in (1, -1)]
        settings += [(f"untrimmed_{side}", f"offset_{self.tag(starts[0])}", "0", 1, side) for side in (1, -1)]
        settings += [(f"{self.tag(start)}_{side}", f"offset_{self.tag(start)}", f"gain_{self.tag(start)}", 1, side)
                     for start in starts for side in (1, -1)]
        for name, offset, gain, dac, side in settings:
            lines += self.trim_lines("vo", offset) + self.trim_lines("vg", gain) + self.side_lines(side, dac)
            lines += [
                f"tran 10p {t_charge:.6e} 0 40p",
                f"wrdata {self.work / f'charge_{name}.txt'} i(vsense) v(ref) v(div)",
            ]
        lines += ["quit", ".endc", ".end"]
        return lines, [name for name, *_ in settings]

    @staticmethod
    def tag(start):
        return f"{'minus' if start < 0 else 'plus'}{abs(start)}"

    def session(self, starts, pairs):
        lines, names = self.deck(starts, pairs)
        for name in names:
            (self.work / f"charge_{name}.txt").unlink(missing_ok=True)
        deck = self.work / "match.spice"
        deck.write_text("\n".join(lines) + "\n")
        log = self.work / "match.log"
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.work, stdout=out, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise BenchError(f"ngspice failed on {deck}, see {log}")
        failed = [line for line in text.splitlines() if re.search(r"failed|error|aborted|too small|no such", line, re.I)]
        if failed:
            raise BenchError(f"{deck}: {failed[0].strip()}; see {log}")
        return text, names


def read_decisions(text, starts):
    """{start: [(pair, side, offset, gain, decision)]} from the session's log; each decision must have fired."""
    found = {start: [] for start in starts}
    for match in DECISION.finditer(text):
        start, pair, side, offset, gain, sign, la, lb, _ = (float(x) for x in match.groups())
        if int(start) not in found:
            raise MeasureError(f"decision from start {start}, not one of {starts}")
        if (la > 0.9) == (lb > 0.9):
            raise MeasureError(f"start {start:g}, pair {pair:g}, side {side:g}: latch outputs {la:.3g} and {lb:.3g} V,"
                               " not one decision")
        found[int(start)].append((int(pair), int(side), int(round(offset)), int(round(gain)), int(sign)))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/match_bench"))
    parser.add_argument("--word", type=float, default=19.3125)
    parser.add_argument("--pairs", type=int, default=PAIRS)
    args = parser.parse_args()
    word = Word(args.word)
    bench = MatchBench(Path(args.work).resolve(), word)
    bench.window_timing(word.period, flush=2, presets=[".ic " + " ".join(bench.timing_presets)])
    text, names = bench.session(STARTS, args.pairs)

    records = read_decisions(text, STARTS)
    reached = {}
    for start in STARTS:
        _, reached[start] = replay(records[start], start)
        logged = re.search(rf"^reached start={start} offset=(\S+) gain=(\S+)", text, re.M)
        if not logged or tuple(int(round(float(x))) for x in logged.groups()) != reached[start]:
            raise BenchError(f"start {start}: the session's trims differ from the rule's {reached[start]}")

    period = word.period
    charge = {}
    for name in names:
        waves = measure.read_wrdata(bench.work / f"charge_{name}.txt", ["i_vsense", "ref", "div"])
        div = measure.crossings(*waves["div"], bench.vdd / 2, "rise")
        if div.size != 1:
            raise BenchError(f"charge run {name}: {div.size} feedback edges, one expected")
        t, current = waves["i_vsense"]
        window = div[0] + np.array(CHARGE_WINDOW) * period
        charge[name] = float(measure.charge_between(t, current, window)[0])

    pump = {1: charge["pump_1"], -1: charge["pump_-1"]}
    untrimmed = dac_error_pct({1: charge["untrimmed_1"], -1: charge["untrimmed_-1"]}, pump)
    errors = {start: dac_error_pct({side: charge[f"{bench.tag(start)}_{side}"] for side in (1, -1)}, pump)
              for start in STARTS}
    figures = {"error_pct": largest(list(errors.values())), "error_untrimmed_pct": untrimmed}
    for start in STARTS:
        tag = bench.tag(start)
        figures[f"error_from_{tag}_pct"] = errors[start]
        figures[f"gain_trim_from_{tag}"] = reached[start][1]
        figures[f"offset_trim_from_{tag}"] = reached[start][0]
    figures["offset_trim"] = reached[STARTS[0]][0]
    figures["pump_step_fc"] = (pump[1] - pump[-1]) * 1e15
    figures["pairs"] = args.pairs
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
