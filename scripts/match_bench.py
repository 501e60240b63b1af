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
from benchlib import Word, cpu_seconds, defined_subcircuits, flop_low, signoff_environment  # noqa: E402
from measure import MeasureError  # noqa: E402
from pump_bench import EDGE, ICP_CODE, KIT_CELLS, ROOT, BenchError  # noqa: E402

STARTS = (-20, 20)
OFFSET_LIMITS = (-32, 31)
VLOCK = 0.85
LEAD = 0.1e-9
# the charges of a comparison have flowed by r7, two periods after the feedback edge
CHARGE_END = 2
DECISION_WAIT = 5e-9
# the retimer's delay after its clock edge and the pfd's reset after div, each about 1 ns at ss, with room
WINDOW_TAIL = 3e-9
LATCH_MARGIN = 1.2e-9
# the held sign output follows the latch through a nor2 pair and a buffer, up to about 0.6 ns at ss
SIGN_DELAY = 0.3e-9
SIGN_SETTLE = 1.5e-9
WINDOWS = ("sa", "sb", "dacen")
PFD_OUTPUTS = ("up", "upb", "dn", "dnb")
REFERENCE_OUTPUTS = ("up", "upb")
SIDES = (1, -1)
# the replayed windows carry no breakpoints, and at 40 ps the solver stepped over their edges,
# which moved a comparison's charge by up to 4 fC with the offset trim alone
MAX_STEP = "20p"
# the sign detector block bench's offset trim step, to order the search only
TRIM_STEP_GUESS = 1.2e-3


class ReachError(MeasureError):
    pass


# search

def split_offset(pair, gain, guess, limits=OFFSET_LIMITS, bracket=None, seen=None, gallop=False):
    """Offset trim at which the pair's decisions split, by bisection on their mean.

    pair(offset, gain) gives the decisions (1: v(sb) above v(sa)) at e = +0.5 and -0.5. Equal
    decisions move the offset trim against them; split ones return (offset, direction), with
    direction +1 when the larger e decided high, that is when the DAC sinks too little and the
    gain trim must rise. bracket narrows the codes that can split, from other gains; it is only
    a hint, so an end of it that closes the search is tried before the search gives up. Two
    adjacent codes tried at this gain, the lower deciding both low and the upper both high,
    return (lower, 0); both high at the trim's lowest code, or both low at its highest, raise
    ReachError. seen(offset, plus, minus) is told every pair. With gallop, the search steps out
    from a close guess until both sides have answered.
    """
    low, high = bracket or limits
    offset = int(np.clip(round(guess), low, high))
    reach, closed = 1, {"low": False, "high": False}
    tried = {}
    while True:
        plus, minus = pair(offset, gain)
        if plus not in (0, 1) or minus not in (0, 1):
            raise MeasureError(f"decisions {plus!r} and {minus!r} are not 0 or 1")
        if seen:
            seen(offset, plus, minus)
        if plus != minus:
            return offset, plus - minus
        tried[offset] = plus
        if plus:
            high = offset - 1
        else:
            low = offset + 1
        if high < limits[0]:
            raise ReachError(f"gain trim {gain}: both decisions high at offset trim {limits[0]}, the comparator's"
                             " offset and the pair's mean lie beyond the trim's reach")
        if low > limits[1]:
            raise ReachError(f"gain trim {gain}: both decisions low at offset trim {limits[1]}, the comparator's"
                             " offset and the pair's mean lie beyond the trim's reach")
        if low > high:
            low = max([o for o, d in tried.items() if not d], default=limits[0] - 1) + 1
            high = min([o for o, d in tried.items() if d], default=limits[1] + 1) - 1
            if low > high:
                return high, 0
            closed = {"low": low - 1 in tried, "high": high + 1 in tried}
            reach = 1

        # gallop away from the guess until the other side has answered, then bisect
        closed["high" if plus else "low"] = True
        if not gallop or (closed["low"] and closed["high"]):
            offset = (low + high) // 2
        else:
            offset = int(np.clip(offset - reach if plus else offset + reach, low, high))
            reach *= 2


class Predictor:
    """Where to look first, from the sampled differences that the decisions ran on.

    The decisions alone set the trims reached; this only orders the search. dv(e) is linear in
    the gain trim, so two gains give the trim at which both sides sample alike, and each decision
    bounds the comparator's own offset, given the trim step.
    """

    def __init__(self, step=TRIM_STEP_GUESS):
        self.step = step
        self.samples = {side: {} for side in SIDES}
        self.offset_bounds = [-np.inf, np.inf]

    def add(self, side, offset, gain, difference, decision):
        self.samples[side].setdefault(gain, []).append(difference)
        edge = -difference - self.step * offset
        if decision:
            self.offset_bounds[0] = max(self.offset_bounds[0], edge)
        else:
            self.offset_bounds[1] = min(self.offset_bounds[1], edge)

    def line(self, side):
        gains = sorted(self.samples[side])
        if len(gains) < 2:
            return None
        return np.polyfit(gains, [np.mean(self.samples[side][g]) for g in gains], 1)

    def gain(self):
        lines = [self.line(side) for side in SIDES]
        if any(line is None for line in lines):
            return None
        slope, intercept = lines[0] - lines[1]
        return None if slope == 0 else -intercept / slope

    def offset(self, gain):
        lines = [self.line(side) for side in SIDES]
        if any(line is None for line in lines) or not np.all(np.isfinite(self.offset_bounds)):
            return None
        mean = np.mean([np.polyval(line, gain) for line in lines])
        return -(mean + np.mean(self.offset_bounds)) / self.step


class Search:
    """Where a gear-shifted sign-LMS of the gain trim ends from each start, sharing decisions.

    The offset that splits a pair moves with the gain trim through the shape of the charge pair,
    so every gain trim tried gets its own offset bisection. Each side's
    threshold rises with the gain trim, so the decisions at other gains bound it.
    """

    def __init__(self, pair, starts=STARTS, offset_limits=OFFSET_LIMITS, predictor=None):
        self.pair = pair
        self.predictor = predictor
        self.starts = tuple(starts)
        self.limits = (min(starts), max(starts))
        self.offset_limits = offset_limits
        self.found = {}
        self.bounds = {}
        self.unreachable = {}

    def note(self, gain, offset, decisions):
        """A decision of 0 puts that side's threshold above offset, a decision of 1 at or below it."""
        bound = self.bounds.setdefault(gain, {side: [-np.inf, np.inf] for side in SIDES})
        for side, decision in zip(SIDES, decisions):
            if decision:
                bound[side][1] = min(bound[side][1], offset)
            else:
                bound[side][0] = max(bound[side][0], offset)

    def bracket(self, gain):
        """Codes that can split the pair at gain, from the thresholds' bounds at other gains."""
        lows, highs = [], []
        for side in SIDES:
            lows.append(max([b[side][0] for g, b in self.bounds.items() if g <= gain], default=-np.inf))
            highs.append(min([b[side][1] for g, b in self.bounds.items() if g >= gain], default=np.inf))
        if min(lows) + 1 > self.offset_limits[1] or max(highs) - 1 < self.offset_limits[0]:
            raise ReachError(f"gain trim {gain}: the decisions at other gains put both thresholds beyond the"
                             " trim's reach")
        low = max(self.offset_limits[0], min(lows) + 1)
        high = min(self.offset_limits[1], max(highs) - 1)
        return int(low), int(high)

    def guess(self, gain, bracket):
        """Offset between the nearest gains on either side that split, where the windows are narrowest."""
        predicted = self.predictor.offset(gain) if self.predictor else None
        if predicted is not None:
            return predicted
        below = [g for g in self.found if g < gain]
        above = [g for g in self.found if g > gain]
        if not below or not above:
            return (bracket[0] + bracket[1]) / 2
        low, high = max(below), min(above)
        offsets = self.found[low][0], self.found[high][0]
        return offsets[0] + (offsets[1] - offsets[0]) * (gain - low) / (high - low)

    def direction(self, gain):
        if gain in self.unreachable:
            raise self.unreachable[gain]
        if gain not in self.found:
            # the other gains' bounds hold only while each side's threshold is monotonic in the gain
            # trim, which the trim's own mismatch can break, so an empty bracket searches every code
            try:
                bracket = self.bracket(gain)
            except ReachError:
                bracket = self.offset_limits
            if bracket[0] > bracket[1]:
                bracket = self.offset_limits
            guided = bool(self.predictor) and self.predictor.offset(gain) is not None
            try:
                self.found[gain] = split_offset(self.pair, gain, self.guess(gain, bracket), self.offset_limits,
                                                bracket, lambda o, p, m: self.note(gain, o, (p, m)), guided)
            except ReachError as error:
                self.unreachable[gain] = error
                raise
        return self.found[gain][1]

    def ends(self, start):
        """Gain trims that the loop from start settles on: one where no pair splits, else the two it toggles."""
        direction = self.direction(start)
        rail = self.limits[1] if direction > 0 else self.limits[0]
        if direction == 0 or start == rail:
            return [start]

        # nearest trim towards the rail that no longer moves this way
        moving, stopped = start, rail
        try:
            if self.direction(rail) == direction:
                return [rail]
        except ReachError:
            pass
        step = 1 if stopped > moving else -1
        while True:
            inside = [g for g in self.found if (g - moving) * step > 0 and (stopped - g) * step > 0]
            for g in sorted(inside, key=lambda g: (g - moving) * step):
                if self.found[g][1] == direction:
                    moving = g
                else:
                    stopped = g
                    break
            if abs(stopped - moving) <= 1:
                break
            middle = (moving + stopped) // 2
            predicted = self.predictor.gain() if self.predictor else None
            if predicted is not None and np.isfinite(predicted):
                nearest = int(np.floor(predicted)) if step > 0 else int(np.ceil(predicted))
                if (nearest - moving) * step > 0 and (stopped - nearest) * step > 0 and nearest not in self.found:
                    middle = nearest
                elif (nearest + step - moving) * step > 0 and (stopped - nearest - step) * step > 0 \
                        and nearest + step not in self.found:
                    middle = nearest + step
                elif abs(predicted - stopped) < 2:
                    middle = stopped - step
            if self.direction(middle) == direction:
                moving = middle
            else:
                stopped = middle
        if self.direction(stopped) == 0:
            return [stopped]
        return sorted([moving, stopped])

    def all_ends(self):
        """{start: codes} for every start, and {start: ReachError} for those whose offset lies beyond reach."""
        ends, failed = {}, {}
        for start in self.starts:
            try:
                ends[start] = self.ends(start)
            except ReachError as error:
                failed[start] = error
        return ends, failed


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


def latch_decision(t, la, lb, sign, after, vdd):
    """Decision of the sign detector's latch after the sb edge: 1 when la rose, 0 when lb rose.

    Returns (decision, time la or lb crossed vdd/2); None when neither has risen yet, or too
    late for the held sign output to follow. Both high, or a sign output that still disagrees
    SIGN_SETTLE after the latch, fail.
    """
    t, la = measure._wave(t, la, "la")
    _, lb = measure._wave(t, lb, "lb")
    _, sign = measure._wave(t, sign, "sign")
    late = t > after
    if not np.any(late):
        raise MeasureError(f"record ends at {t[-1]:.4g} s, before the sb edge at {after:.4g} s")
    high_a, high_b = la[late].max() > vdd / 2, lb[late].max() > vdd / 2
    if high_a and high_b:
        raise MeasureError(f"latch outputs both rose after {after:.4g} s, not one decision")
    if not high_a and not high_b:
        return None
    decision = int(high_a)
    rose = measure.crossings(t[late], (la if high_a else lb)[late], vdd / 2, "rise")[0]
    if t[-1] < rose + SIGN_DELAY:
        return None
    if (sign[-1] > vdd / 2) != bool(decision):
        if t[-1] < rose + SIGN_SETTLE:
            return None
        raise MeasureError(f"latch decided {decision} at {rose:.4g} s but the sign output ends at {sign[-1]:.3g} V")
    return decision, float(rose)


def held_decision(t, la, lb, sign, after, vdd):
    """Decision that the logic reads where the latch was cleared without deciding: the sign
    output's held level. None while la or lb still stands above a tenth of vdd at the end."""
    t, la = measure._wave(t, la, "la")
    _, lb = measure._wave(t, lb, "lb")
    _, sign = measure._wave(t, sign, "sign")
    late = t > after
    if not np.any(late):
        raise MeasureError(f"record ends at {t[-1]:.4g} s, before the sb edge at {after:.4g} s")
    if la[late].max() > vdd / 2 or lb[late].max() > vdd / 2:
        raise MeasureError(f"latch outputs rose after {after:.4g} s: a decision, not a held one")
    if la[-1] > vdd / 10 or lb[-1] > vdd / 10:
        return None
    return int(sign[-1] > vdd / 2)


def sampled_difference(t, cp, track_a, track_b, vdd):
    """v(cp) when the b switch opened less v(cp) when the a switch opened."""
    t, cp = measure._wave(t, cp, "cp")
    opened = [measure.crossings(t, measure._wave(t, track, name)[1], vdd / 2, "fall")
              for name, track in (("tra", track_a), ("trb", track_b))]
    if opened[0].size != 1 or opened[1].size != 1 or opened[1][0] <= opened[0][0]:
        raise MeasureError(f"sampling switches opened at {opened[0]} and {opened[1]} s, once each and a first")
    return float(np.interp(opened[1][0], t, cp) - np.interp(opened[0][0], t, cp))


def thin(t, v, tolerance):
    """Points of a waveform that rebuild it by linear interpolation within tolerance."""
    t, v = measure._wave(t, v)
    keep = [0]
    start = 0
    for k in range(2, t.size):
        segment = slice(start, k + 1)
        line = v[start] + (v[k] - v[start]) * (t[segment] - t[start]) / (t[k] - t[start])
        if np.max(np.abs(line - v[segment])) > tolerance:
            keep.append(k - 1)
            start = k - 1
    keep.append(t.size - 1)
    return t[keep], v[keep]


def pwl(t, v, at="time"):
    return f"pwl({at}, " + ", ".join(f"{a:.6e}, {b:.5g}" for a, b in zip(t, v)) + ")"


def split_pulse(t, v, vdd):
    """A pulse cut halfway between its two edges into (middle, leading part, trailing part, level).

    The leading part holds the level after the middle and the trailing part holds it before, so
    lead(t - s) + trail(t) - level is the pulse with its leading edge moved by s.
    """
    t, v = measure._wave(t, v)
    edges = []
    for edge in ("rise", "fall"):
        try:
            edges += list(measure.crossings(t, v, vdd / 2, edge))
        except MeasureError:
            pass
    if len(edges) != 2:
        raise MeasureError(f"{len(edges)} edges where a pulse has two")
    edges = np.array(edges)
    middle = float(edges.mean())
    level = float(np.interp(middle, t, v))
    before = t < middle
    lead = np.append(t[before], middle), np.append(v[before], level)
    trail = np.insert(t[~before], 0, middle), np.insert(v[~before], 0, level)
    return middle, lead, trail, level


def tag(side):
    return "plus" if side > 0 else "minus"


def trim_bits(vector):
    """Two's complement bits 0 to 5 of a 6-bit trim."""
    if int(vector) != vector or not -32 <= vector <= 31:
        raise MeasureError(f"trim {vector} outside -32 to 31")
    word = int(vector) & 0x3F
    return [(word >> k) & 1 for k in range(6)]


# simulation

class Session:
    """One ngspice process in pipe mode, fed one command batch at a time."""

    MARK = "@@batch_done"
    FAILED = re.compile(r"error|failed|aborted|too small|no such|singular|cannot", re.I)

    def __init__(self, work, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=work, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.batch([f"source {deck}"])

    def batch(self, commands):
        self.process.stdin.write("\n".join(commands + [f"echo {self.MARK}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise BenchError("ngspice ended during a batch, see the session log")
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            lines.append(line)
        failed = [x for x in lines if self.FAILED.search(x) and "redefinition" not in x]
        if failed:
            self.log.flush()
            raise BenchError(f"ngspice: {failed[0].strip()}")
        return lines

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()


class MatchBench:
    def __init__(self, work, word):
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist, self.vdd = signoff_environment()
        self.period = word.period
        self.transients = 0
        self.held = 0
        self.wait = DECISION_WAIT
        self.charges = {}
        self.centring = None

    def prologue(self, title, blocks):
        """Header, netlist and kit cells; a block that the netlist lacks comes from its schematic.

        The drawn cell's configuration lists pump_dac alone, so its netlist holds no other block.
        pump_dac itself must be in the netlist.
        """
        defined = defined_subcircuits(self.netlist)
        if "pump_dac" in blocks and "pump_dac" not in defined:
            raise BenchError(f"{self.netlist} has no pump_dac")
        lines = [title, f".include {self.header}", f".include {self.netlist}", f".include {KIT_CELLS}"]
        lines += [f".include {ROOT}/spice/{block}.spice" for block in blocks if block not in defined]
        return lines + ["vdd vdd 0 {vdd}", "vss vss 0 0"]

    def clock(self, k):
        return LEAD + k * self.period

    # windows of the transistor retimer and pfd, recorded with the inputs they drive as loads

    def windows_deck(self):
        period, vdd = self.period, self.vdd
        presets = [f"v(xretimer.xr0.a_466_413#)=0", f"v(xretimer.xr0.a_634_159#)={vdd}",
                   f"v(xretimer.xr0.a_891_413#)=0", f"v(xretimer.xr0.a_1059_315#)={vdd}"]
        presets += [node for k in range(1, 8) for node in flop_low(f"xretimer.xr{k}", vdd)]
        presets += flop_low("xretimer.xen", vdd) + flop_low("xretimer.xdv", vdd)
        presets += [node for flop in ("xfup", "xfdn", "xfoff") for node in flop_low(f"xpfd.{flop}", vdd)]
        fall = self.clock(0.5)
        lines = self.prologue("retimer and pfd windows at the lock point", ("retimer", "pfd")) + [
            f"vck cksource 0 pulse(0 {vdd} {LEAD - EDGE / 2:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})",
            "rck cksource ckin 100",
            "xckbuf ckin vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_8",
            "cload ck vss 200f",
            f"vraw rawsource 0 pwl(0 {vdd} {fall:.6e} {vdd} {fall + EDGE:.6e} 0)",
            "rraw rawsource divraw 300",
            f"vref refsource 0 pulse(0 {vdd} 1 {EDGE} {EDGE} 1 2)",
            "rref refsource ref 200",
            "xretimer vdd vss ck divraw div dnoff dacen sa sb dck vss retimer",
            "xpfd vdd vss ref div dnoff up upb dn dnb vss pfd",
            "cw_divraw divraw vss 5f",
            "cw_div div vss 3f",
            "cw_dnoff dnoff vss 3f",
            "cdck dck vss 10f",
            "* inputs that the decisions replay these windows into, as wire and gate capacitance",
            "cw_dacen dacen vss 54f",
            "cw_sa sa vss 7f",
            "cw_sb sb vss 7f",
            "cw_up up vss 12f",
            "cw_upb upb vss 24f",
            "cw_dn dn vss 24f",
            "cw_dnb dnb vss 12f",
            ".ic " + " ".join(presets),
            ".option method=trap klu",
            ".control",
            "set num_threads=1",
            "set numdgt=12",
        ]
        lines += [
            f"tran 10p {self.clock(7) + WINDOW_TAIL:.6e} 0 {MAX_STEP}",
            f"wrdata {self.work / 'windows.txt'} " + " ".join(f"v({n})" for n in WINDOWS + ("div",)),
            "meas tran t_div when v(div)=0.9 rise=1",
        ]
        for side in SIDES:
            lines += [f"let rise = t_div - {(2 + side / 2) * period:.6e} - {EDGE / 2:.6e}",
                      f'set rise_{tag(side)} = "$&rise"']
        lines += [f"let stop = t_div + {WINDOW_TAIL:.6e}", 'set side_stop = "$&stop"']
        for side in SIDES:
            lines += [
                f"alter @vref[pulse] = [ 0 {vdd} $rise_{tag(side)} {EDGE} {EDGE} 1 2 ]",
                f"tran 10p $side_stop 0 {MAX_STEP}",
                f"wrdata {self.work / f'pfd_{side}.txt'} " + " ".join(f"v({n})" for n in PFD_OUTPUTS + ("ref", "div")),
            ]
        return lines + ["quit", ".endc", ".end"]

    def record_windows(self):
        deck = self.work / "windows.spice"
        deck.write_text("\n".join(self.windows_deck()) + "\n")
        log = self.work / "windows.log"
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.work, stdout=out, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        failed = [x for x in text.splitlines() if Session.FAILED.search(x) and "redefinition" not in x]
        if result.returncode != 0 or failed:
            raise BenchError(f"window run failed ({failed[0].strip() if failed else result.returncode}), see {log}")
        self.transients += 3

        waves = measure.read_wrdata(self.work / "windows.txt", list(WINDOWS) + ["div"])
        self.t_div = float(measure.crossings(*waves["div"], self.vdd / 2, "rise")[0])
        self.t_sb = float(measure.crossings(*waves["sb"], self.vdd / 2, "rise")[0])
        sa = measure.crossings(*waves["sa"], self.vdd / 2, "rise")
        if sa.size != 1 or not sa[0] < self.t_div < self.t_sb:
            raise BenchError(f"windows out of order: sa {sa}, div {self.t_div:.4g}, sb {self.t_sb:.4g} s")
        self.t_sa = float(sa[0])
        for name in ("sa", "dacen"):
            if waves[name][1][-1] > self.vdd / 2:
                raise BenchError(f"{name} is still high at the end of the window run")
        self.replay = {name: thin(*waves[name], 2e-3) for name in WINDOWS}
        self.leads = {}
        self.room, self.lead_room = np.inf, np.inf
        for side in SIDES:
            pfd = measure.read_wrdata(self.work / f"pfd_{side}.txt", list(PFD_OUTPUTS) + ["ref", "div"])
            ref = measure.crossings(*pfd["ref"], self.vdd / 2, "rise")
            div = measure.crossings(*pfd["div"], self.vdd / 2, "rise")
            self.leads[side] = float((div[0] - ref[0]) / self.period - 2)
            if abs(self.leads[side] - side / 2) > 0.03:
                raise BenchError(f"side {side}: the reference leads r3 by {self.leads[side]:.3f} periods")
            for name in PFD_OUTPUTS:
                t, v = pfd[name]
                idle = 0 if name in ("up", "dn") else self.vdd
                if abs(v[0] - idle) > 0.05 or abs(v[-1] - idle) > 0.05:
                    raise BenchError(f"side {side}: {name} runs from {v[0]:.3f} to {v[-1]:.3f} V, not from idle to idle")
                self.replay[f"{name}_{side}"] = thin(t, v, 2e-3)
                if name in REFERENCE_OUTPUTS:
                    middle, lead, trail, level = split_pulse(*self.replay[f"{name}_{side}"], self.vdd)
                    self.replay[f"{name}_{side}"] = (lead, trail, level)
                    moving = np.flatnonzero(np.abs(lead[1] - level) > 0.02 * self.vdd)
                    self.room = min(self.room, middle - lead[0][moving[-1] + 1])
                    self.lead_room = min(self.lead_room, lead[0][np.argmax(np.abs(lead[1] - lead[1][0]) > 0.02 * self.vdd)])

    # decisions and charges on pump_dac, the filter and the sign detector

    def decision_deck(self):
        lines = self.prologue("pump and DAC charge match with the sign detector", ("pump_dac", "filter", "signdet")) + [
            "* 10 uA sinks on both references from a kit resistor and nmos mirror",
            "xrref vdd nref vss sky130_fd_pr__res_high_po_0p35 l=95",
            "xnd nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "xncp iref_cp nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "xndac iref_dac nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ]
        lines += ["* recorded windows as functions of time, so that their corners force no breakpoints",
                  "vside side 0 1"]
        lines += [f"b{name} {name} 0 v = {pwl(*self.replay[name])}" for name in WINDOWS]
        for name in PFD_OUTPUTS:
            if name in REFERENCE_OUTPUTS:
                plus, minus = (f"({pwl(*lead, at='(time - v(shift))')} + {pwl(*trail)} - {level:.5g})"
                               for lead, trail, level in (self.replay[f"{name}_{side}"] for side in SIDES))
            else:
                plus, minus = (pwl(*self.replay[f"{name}_{side}"]) for side in SIDES)
            lines += [f"b{name} {name} 0 v = v(side)*{plus} + (1 - v(side))*{minus}"]
        lines += ["* the reference edge's shift from its recorded place, in seconds as volts", "vshift shift 0 0"]
        lines += [f"v{name} {name} 0 0" for name in [f"t{k}" for k in range(7)] + [f"b{k}" for k in range(3)]]
        lines += [f"vg{k} g{k} 0 0" for k in range(6)] + [f"vo{k} o{k} 0 0" for k in range(6)]
        lines += [f"vicp{k} icp{k} 0 {self.vdd * ((ICP_CODE >> k) & 1)}" for k in range(4)]
        lines += [
            "xpumpdac vdd vss up upb dn dnb dacen t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 g5 g4 g3 g2 g1 g0 "
            "icp3 icp2 icp1 icp0 iref_cp iref_dac pumpout pump_dac",
            "vsense pumpout cp 0",
            f"vpre vpre 0 {VLOCK}",
            "xfilter vdd vss vss vpre cp vctrl filter",
            "xsigndet vdd vss cp sa sb sign o5 o4 o3 o2 o1 o0 signdet",
            "csign sign vss 5f",
            "cw_cp cp vss 10f",
            f".ic v(cp)={VLOCK} v(vctrl)={VLOCK} v(xfilter.zero)={VLOCK}",
            "* direct newton stalls on pump_dac's idle nodes: start at gmin stepping in large steps, and",
            "* give every node 1 tohm, 1 pA at 1 V",
            ".option method=trap klu noopiter rshunt=1e12 gminfactor=100",
            ".control",
            "set num_threads=1",
            "set numdgt=12",
            ".endc",
            ".end",
        ]
        return lines

    def start_session(self):
        deck = self.work / "decisions.spice"
        deck.write_text("\n".join(self.decision_deck()) + "\n")
        self.session = Session(self.work, deck, self.work / "decisions.log")

    def settings(self, side, offset, gain, dac=True):
        code = (32 + 16 * side) if dac else 0
        units, rest = divmod(code, 8)
        commands = [f"alter vt{k} dc = {self.vdd if k < units else 0}" for k in range(7)]
        commands += [f"alter vb{k} dc = {self.vdd * ((rest >> k) & 1)}" for k in range(3)]
        commands += [f"alter vo{k} dc = {self.vdd * bit}" for k, bit in enumerate(trim_bits(offset))]
        commands += [f"alter vg{k} dc = {self.vdd * bit}" for k, bit in enumerate(trim_bits(gain))]
        commands += [f"alter vshift dc = {self.shift(gain):.6e}"]
        return commands + [f"alter vside dc = {1 if side > 0 else 0}"]

    def shift(self, gain):
        if self.centring is None:
            return 0.0
        centre, per_step = self.centring
        return centre + per_step * gain

    def centre(self):
        """Reference edge shift at each gain trim that holds the pair's mean net charge at zero.

        In lock the loop's integral path holds the mean charge of the comparisons at zero, so the
        reference edge moves with the DAC's half-scale charge as the gain trim scales it. The
        shift at gain 0 comes from the charges there, its slope from the nominal 1 % a gain step.
        Returns the pump's charges alone, {side: charge}.
        """
        self.centring = None
        pump = {side: self.charge(side, 0, 0, dac=False) for side in SIDES}
        total = {side: self.charge(side, 0, 0) for side in SIDES}
        current = (pump[1] - pump[-1]) / self.period
        if current <= 0:
            raise BenchError(f"the pump's charge does not rise with e: {pump[-1]:.4g} to {pump[1]:.4g} C")
        sunk = np.mean([pump[side] - total[side] for side in SIDES])
        self.centring = (np.mean(list(total.values())) / current, -sunk / 100 / current)
        latest, earliest = (f(self.shift(gain) for gain in STARTS) for f in (max, min))
        if latest > self.room or -earliest > self.lead_room:
            raise BenchError(f"reference shifts of {earliest * 1e12:.1f} to {latest * 1e12:.1f} ps move the up"
                             f" pulse's leading edge past its middle ({self.room * 1e12:.1f} ps after the settled"
                             f" edge) or its start ({self.lead_room * 1e12:.1f} ps)")
        return pump

    def transient(self, name, commands, tstop, vectors):
        data = self.work / f"{name}.txt"
        data.unlink(missing_ok=True)
        self.session.batch(commands + [f"tran 10p {tstop:.6e} 0 {MAX_STEP}",
                                       f"wrdata {data} " + " ".join(vectors), "destroy all"])
        self.transients += 1
        names = [v.replace("v(", "").replace("i(", "i_").rstrip(")").replace("xsigndet.", "") for v in vectors]
        waves = measure.read_wrdata(data, names)
        if waves[names[0]][0][-1] < 0.999 * tstop:
            raise BenchError(f"{name}: stopped at {waves[names[0]][0][-1]:.4g} s of {tstop:.4g} s")
        return waves

    def check_preset(self, waves, name):
        """v(cp) at the start of a run sits at the filter's preset and holds until sa."""
        t, cp = waves["cp"]
        before = cp[t < self.t_sa - 0.1e-9]
        if abs(cp[0] - VLOCK) > 1e-4 or before.size < 2 or np.ptp(before) > 1e-4:
            raise BenchError(f"{name}: v(cp) starts at {cp[0]:.5f} V and moves {np.ptp(before) * 1e3:.3f} mV before sa,"
                             f" against the {VLOCK} V preset")

    def decide(self, side, offset, gain):
        name = f"decision_{tag(side)}_o{offset}_g{gain}"
        vectors = ["v(cp)", "v(xsigndet.la)", "v(xsigndet.lb)", "v(sign)", "v(xsigndet.tra)", "v(xsigndet.trb)",
                   "i(vsense)"]
        for wait in (self.wait, DECISION_WAIT):
            waves = self.transient(name, self.settings(side, offset, gain), self.t_sb + wait, vectors)
            self.check_preset(waves, name)
            found = latch_decision(waves["la"][0], waves["la"][1], waves["lb"][1], waves["sign"][1], self.t_sb,
                                   self.vdd)
            if found:
                decision, rose = found
                self.wait = min(self.wait, rose - self.t_sb + LATCH_MARGIN)
                difference = sampled_difference(waves["cp"][0], waves["cp"][1], waves["tra"][1], waves["trb"][1],
                                                self.vdd)
                self.decisions.append((side, offset, gain, decision, difference))
                self.charges[side, offset, gain] = self.integrate(waves)
                self.predictor.add(side, offset, gain, difference, decision)
                return decision
        # a latch cleared next to its threshold leaves the sign output as it was
        held = held_decision(waves["la"][0], waves["la"][1], waves["lb"][1], waves["sign"][1], self.t_sb, self.vdd)
        if held is None:
            raise BenchError(f"{name}: the latch has not decided {DECISION_WAIT * 1e9:.1f} ns after sb")
        self.held += 1
        difference = sampled_difference(waves["cp"][0], waves["cp"][1], waves["tra"][1], waves["trb"][1], self.vdd)
        self.decisions.append((side, offset, gain, held, difference))
        self.charges[side, offset, gain] = self.integrate(waves)
        self.predictor.add(side, offset, gain, difference, held)
        return held

    def pair(self, offset, gain):
        return self.decide(1, offset, gain), self.decide(-1, offset, gain)

    def integrate(self, waves):
        t, current = waves["i_vsense"]
        return float(measure.charge_between(t, current, [0.0, self.t_div + CHARGE_END * self.period])[0])

    def charge(self, side, offset, gain, dac=True):
        """Net charge into cp of one comparison; a decision's own record serves where there is one."""
        if dac and (side, offset, gain) in self.charges:
            return self.charges[side, offset, gain]
        name = f"charge_{tag(side)}_g{gain}{'' if dac else '_pump'}"
        tstop = self.t_div + (CHARGE_END + 0.1) * self.period
        waves = self.transient(name, self.settings(side, offset, gain, dac), tstop, ["i(vsense)", "v(cp)"])
        self.check_preset(waves, name)
        return self.integrate(waves)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/match_bench"))
    parser.add_argument("--word", type=float, default=19.3125)
    args = parser.parse_args()
    bench = MatchBench(Path(args.work).resolve(), Word(args.word))
    bench.record_windows()
    bench.start_session()
    bench.decisions = []
    bench.predictor = Predictor()
    try:
        pump = bench.centre()
        search = Search(bench.pair, predictor=bench.predictor)
        ends, failed = search.all_ends()
        if not ends:
            raise next(iter(failed.values()))

        # charges at every trim the loops end on, the pump's alone with the DAC at code 0
        offset = search.found[next(iter(ends.values()))[0]][0]
        untrimmed = dac_error_pct({side: bench.charge(side, offset, 0) for side in SIDES}, pump)
        errors = {}
        for gain in sorted({g for codes in ends.values() for g in codes}):
            errors[gain] = dac_error_pct({side: bench.charge(side, search.found[gain][0], gain) for side in SIDES}, pump)
    finally:
        bench.session.close()

    by_start = {start: largest([errors[g] for g in codes]) for start, codes in ends.items()}
    figures = {"error_pct": largest(list(by_start.values())), "error_untrimmed_pct": untrimmed}
    for start in ends:
        tag = f"{'minus' if start < 0 else 'plus'}{abs(start)}"
        figures[f"error_from_{tag}_pct"] = by_start[start]
        figures[f"gain_trim_from_{tag}"] = max(ends[start], key=lambda g: abs(errors[g]))
        figures[f"offset_trim_from_{tag}"] = search.found[figures[f"gain_trim_from_{tag}"]][0]
    for gain, error in sorted(errors.items()):
        figures[f"error_at_gain{gain}_pct".replace("-", "minus")] = error
    figures["pump_step_fc"] = (pump[1] - pump[-1]) * 1e15
    figures["reference_lead_plus"] = bench.leads[1]
    figures["reference_lead_minus"] = bench.leads[-1]
    figures["reference_shift_ps"] = bench.shift(0) * 1e12
    figures["reference_shift_per_step_ps"] = bench.centring[1] * 1e12
    figures["decisions"] = len(bench.decisions)
    figures["transients"] = bench.transients
    figures["held_decisions"] = bench.held
    figures["cpu_s"] = cpu_seconds()
    figures["starts_beyond_reach"] = len(failed)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for start, error in failed.items():
        sys.exit(f"bench failed: offset beyond the trim's reach: start {start}: {error}")


if __name__ == "__main__":
    try:
        main()
    except ReachError as error:
        print(f"cpu_s = {cpu_seconds():.6g}")
        print(f"bench failed: offset beyond the trim's reach: {error}", file=sys.stderr)
        sys.exit(1)
    except (BenchError, MeasureError, KeyError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
