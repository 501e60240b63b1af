import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def _show(x):
    return f"{float(x):.12g}"


def _array(values, name, min_size=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < min_size:
        raise MeasureError(f"{name}: {array.size} values, at least {min_size} needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name}: {_show(array[bad[0]])} at index {bad[0]}")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: {number}")
    return number


def _increasing(array, name):
    bad = np.flatnonzero(np.diff(array) <= 0)
    if bad.size:
        k = bad[0] + 1
        raise MeasureError(f"{name}: not increasing at index {k} ({_show(array[k - 1])} then"
                           f" {_show(array[k])})")


def _edges(values, name, min_size=1):
    array = _array(values, name, min_size)
    _increasing(array, name)
    return array


def _wave(t, v, name="v"):
    t = _array(t, "t", 2)
    _increasing(t, "t")
    v = _array(v, name, 2)
    if v.size != t.size:
        raise MeasureError(f"{name}: {v.size} values against {t.size} times")
    return t, v


def _profile(t, value, name):
    if np.ndim(value) == 0:
        return np.full(t.size, _scalar(value, name))
    array = _array(value, name)
    if array.size != t.size:
        raise MeasureError(f"{name}: {array.size} values against {t.size} times")
    return array


def _inside(t, t0, t1, names=("t0", "t1")):
    t0 = _scalar(t0, names[0])
    t1 = _scalar(t1, names[1])
    if t1 <= t0:
        raise MeasureError(f"{names[1]} {_show(t1)} is not after {names[0]} {_show(t0)}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"[{_show(t0)}, {_show(t1)}] is outside the record"
                           f" [{_show(t[0])}, {_show(t[-1])}]")
    return t0, t1


def _integral_at(t, y, x):
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))
    k = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
    y_x = y[k] + (y[k + 1] - y[k]) * (x - t[k]) / (t[k + 1] - t[k])
    return cumulative[k] + (x - t[k]) * (y[k] + y_x) / 2


def _data_lines(path, first):
    lines = path.read_text(encoding="latin-1").splitlines()
    return lines, [n for n in range(first, len(lines)) if lines[n].strip()]


def read_wrdata(path, names, single_scale=False):
    """Read an ngspice wrdata file into {name: (t, v)}; a wr_vecnames header must match names."""
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"names: expected distinct vector names, got {names!r}")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    columns = len(names) + 1 if single_scale else 2 * len(names)

    # header
    first, tokens = 0, []
    with path.open(encoding="latin-1") as file:
        for first, line in enumerate(file):
            tokens = line.split()
            if tokens:
                break
    if not tokens:
        raise MeasureError(f"{path}: empty")
    try:
        float(tokens[0])
    except ValueError:
        if single_scale:
            scales, vectors = tokens[:1], tokens[1:]
        else:
            scales, vectors = tokens[0::2], tokens[1::2]
        if len(tokens) != columns or len(set(scales)) != 1:
            raise MeasureError(f"{path}:{first + 1}: header {tokens!r} does not fit {columns} columns")
        if [v.lower() for v in vectors] != [n.lower() for n in names]:
            raise MeasureError(f"{path}:{first + 1}: header names {vectors!r}, asked for {names!r}")
        first += 1

    # data
    try:
        data = np.loadtxt(path, comments=None, skiprows=first, ndmin=2, encoding="latin-1")
    except ValueError as error:
        lines, rows = _data_lines(path, first)
        for n in rows:
            row = lines[n].split()
            try:
                [float(x) for x in row]
            except ValueError:
                raise MeasureError(f"{path}:{n + 1}: not numeric: {lines[n].strip()!r}") from None
            if len(row) != columns:
                raise MeasureError(f"{path}:{n + 1}: {len(row)} columns, expected {columns}") from None
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: {data.shape[0]} data rows, at least 2 needed")
    if data.shape[1] != columns:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {columns} for {names!r}"
                           f" with single_scale={single_scale}")
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        lines, rows = _data_lines(path, first)
        n = rows[bad[0]]
        raise MeasureError(f"{path}:{n + 1}: non-finite value: {lines[n].strip()!r}")

    # time
    t = data[:, 0]
    if not single_scale:
        for k in range(2, columns, 2):
            if not np.array_equal(data[:, k], t):
                raise MeasureError(f"{path}: time column {k + 1} differs from column 1")
    bad = np.flatnonzero(np.diff(t) <= 0)
    if bad.size:
        _, rows = _data_lines(path, first)
        n = rows[bad[0] + 1]
        # the default numdgt prints 9 digits, 0.1 ps at 10 us: short steps after breakpoints collide
        raise MeasureError(f"{path}:{n + 1}: time not increasing ({_show(t[bad[0]])} then"
                           f" {_show(t[bad[0] + 1])}); set numdgt=15 before wrdata if printed times collide")

    values = data[:, 1:] if single_scale else data[:, 1::2]
    return {name: (t.copy(), values[:, k].copy()) for k, name in enumerate(names)}


def crossings(t, v, level, edge):
    """Times where v crosses level on a 'rise' or 'fall' edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge: expected 'rise' or 'fall', got {edge!r}")
    t, v = _wave(t, v)
    level = _scalar(level, "level")

    # a run of samples on the level counts once, where first reached; a touch that turns back does not
    side = np.sign(v - level)
    off = np.flatnonzero(side != 0)
    before, after = off[:-1], off[1:]
    if edge == "rise":
        found = (side[before] < 0) & (side[after] > 0)
    else:
        found = (side[before] > 0) & (side[after] < 0)
    k = before[found]
    if k.size == 0:
        raise MeasureError(f"no {edge} crossing of {_show(level)} in [{_show(t[0])}, {_show(t[-1])}]"
                           f" (v from {_show(v.min())} to {_show(v.max())})")
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def division_counts(clock_edges, divider_edges):
    """Clock edges in (d[k], d[k+1]] for each pair of consecutive divider edges."""
    clock = _edges(clock_edges, "clock_edges")
    divider = _edges(divider_edges, "divider_edges", 2)
    if clock[0] > divider[0] or clock[-1] < divider[-1]:
        raise MeasureError(f"clock edges [{_show(clock[0])}, {_show(clock[-1])}] do not cover"
                           f" divider edges [{_show(divider[0])}, {_show(divider[-1])}]")
    return np.diff(np.searchsorted(clock, divider, side="right"))


def divided_edges(divider_edges, counts):
    """Clock edges spread evenly inside each division, from divider edges and each division's count."""
    divider = _edges(divider_edges, "divider_edges", 2)
    counts = np.asarray(counts)
    if counts.shape != (divider.size - 1,):
        raise MeasureError(f"{counts.size} counts for {divider.size - 1} divisions")
    if np.any(counts < 1) or np.any(counts != np.round(counts)):
        raise MeasureError(f"division counts must be whole and positive, got {counts.tolist()}")
    parts = [start + (stop - start) * np.arange(int(count)) / count
             for start, stop, count in zip(divider[:-1], divider[1:], counts)]
    return np.concatenate(parts + [divider[-1:]])


def frequency_error_ppm(edges, f_target, t_start, t_end, window):
    """Worst absolute and signed ppm of frequency in windows starting t_start + k*window/16."""
    edges = _edges(edges, "edges", 3)
    f_target = _scalar(f_target, "f_target")
    window = _scalar(window, "window")
    t_start = _scalar(t_start, "t_start")
    t_end = _scalar(t_end, "t_end")
    if f_target <= 0 or window <= 0:
        raise MeasureError(f"f_target {_show(f_target)} and window {_show(window)} must be positive")
    if t_end - t_start < window:
        raise MeasureError(f"span [{_show(t_start)}, {_show(t_end)}] is shorter than one window"
                           f" {_show(window)}")
    slack = 2 / f_target
    if edges[0] > t_start + slack or edges[-1] < t_end - slack:
        raise MeasureError(f"edges [{_show(edges[0])}, {_show(edges[-1])}] do not cover"
                           f" [{_show(t_start)}, {_show(t_end)}]")

    step = window / 16
    starts = t_start + step * np.arange(math.floor((t_end - window - t_start) / step + 1e-9) + 1)
    first = np.searchsorted(edges, starts, side="left")
    last = np.searchsorted(edges, starts + window, side="right") - 1
    count = last - first + 1
    bad = np.flatnonzero(count < 3)
    if bad.size:
        raise MeasureError(f"window at {_show(starts[bad[0]])} holds {count[bad[0]]} edges, at least 3 needed")
    frequency = (count - 1) / (edges[last] - edges[first])
    ppm = (frequency / f_target - 1) * 1e6
    return float(np.max(np.abs(ppm))), ppm


def mean_power_mw(t, i_supply, vdd, t0, t1):
    """Mean power in mW delivered by a source over [t0, t1]; ngspice's i(source) is negative when delivering."""
    t, i_supply = _wave(t, i_supply, "i_supply")
    vdd = _profile(t, vdd, "vdd")
    t0, t1 = _inside(t, t0, t1)
    energy = np.diff(_integral_at(t, -vdd * i_supply, np.array([t0, t1])))[0]
    return float(energy / (t1 - t0) * 1e3)


def charge_between(t, i, bounds):
    """Integral of i over each [bounds[k], bounds[k+1]]."""
    t, i = _wave(t, i, "i")
    bounds = _edges(bounds, "bounds", 2)
    _inside(t, bounds[0], bounds[-1], ("bounds[0]", "bounds[-1]"))
    return np.diff(_integral_at(t, i, bounds))


def wrong_signed(phase_errors, corrections, deadband):
    """Count |phase| > deadband not opposed by correction (phase > 0: feedback early; correction > 0: faster)."""
    phase = _array(phase_errors, "phase_errors")
    correction = _array(corrections, "corrections")
    if phase.size != correction.size:
        raise MeasureError(f"{phase.size} phase errors against {correction.size} corrections")
    deadband = _scalar(deadband, "deadband")
    if deadband < 0:
        raise MeasureError(f"deadband {_show(deadband)} is negative")
    return int(np.count_nonzero((np.abs(phase) > deadband) & (phase * correction >= 0)))


def worst(values, key=abs):
    """The value with the largest key and its index; the first one on a tie."""
    values = _array(values, "values")
    ranks = _array([key(x) for x in values], "key(values)")
    k = int(np.argmax(ranks))
    return float(values[k]), k


def swing(t, v, reference, t0, t1):
    """Peak-to-peak, highest and lowest of v - reference over [t0, t1]."""
    t, v = _wave(t, v)
    reference = _profile(t, reference, "reference")
    t0, t1 = _inside(t, t0, t1)
    difference = v - reference
    inner = (t > t0) & (t < t1)
    ends = np.interp([t0, t1], t, difference)
    values = np.concatenate((ends, difference[inner]))
    high, low = float(values.max()), float(values.min())
    return high - low, high, low


def mean_offset_periods(t_ref_edges, t_tap_edges, period, ref_period=None):
    """Mean of (ref - nearest tap edge)/period; each ref edge needs a tap within half a reference period."""
    ref = _edges(t_ref_edges, "t_ref_edges")
    tap = _edges(t_tap_edges, "t_tap_edges")
    period = _scalar(period, "period")
    if period <= 0:
        raise MeasureError(f"period {_show(period)} is not positive")
    if ref_period is None:
        if ref.size < 2:
            raise MeasureError("one reference edge: give ref_period")
        ref_period = float(np.median(np.diff(ref)))
    ref_period = _scalar(ref_period, "ref_period")
    if ref_period <= 0:
        raise MeasureError(f"ref_period {_show(ref_period)} is not positive")

    # nearest tap
    right = np.clip(np.searchsorted(tap, ref), 0, tap.size - 1)
    left = np.clip(right - 1, 0, tap.size - 1)
    nearest = np.where(np.abs(ref - tap[left]) <= np.abs(ref - tap[right]), left, right)
    offset = ref - tap[nearest]

    missing = np.flatnonzero(np.abs(offset) >= ref_period / 2)
    if missing.size:
        raise MeasureError(f"{missing.size} of {ref.size} reference edges have no tap edge within half a"
                           f" reference period, first at {_show(ref[missing[0]])}")
    if np.unique(nearest).size != nearest.size:
        raise MeasureError("two reference edges pair with the same tap edge")
    return float(np.mean(offset / period))


def lock_point(lateness, charge):
    """Least-squares charge = gain*(lateness - offset): the lateness at which a comparison leaves no charge."""
    late = _array(lateness, "lateness", 3)
    charge = _array(charge, "charge", 3)
    if late.size != charge.size:
        raise MeasureError(f"{late.size} lateness values against {charge.size} charges")
    if np.ptp(late) == 0:
        raise MeasureError("lateness does not vary, so no gain can be fitted")
    gain, intercept = np.polyfit(late, charge, 1)
    if gain <= 0:
        raise MeasureError(f"charge falls as the feedback edge comes later (gain {_show(gain)}): wrong sign")
    return float(-intercept / gain), float(gain)


def kick_steps(reference, kicked, index, spacing, period, charge):
    """Phase step per unit charge (rad/C) of each kick, from clock edges with and without the kicks.

    Kick k falls between reference edges index[k] and index[k] + 1; its step is the change of the
    kicked run's edge offset from that edge to spacing edges later. A late edge is a phase lag.
    """
    reference = _edges(reference, "reference edges", 2)
    kicked = _edges(kicked, "kicked edges", 2)
    count = min(reference.size, kicked.size)
    offset = kicked[:count] - reference[:count]
    steps = []
    for k in index:
        if k < 0 or k + spacing >= count:
            raise MeasureError(f"no clock edge {spacing} after edge {k} of {count}")
        steps.append(-2 * np.pi * (offset[k + spacing] - offset[k]) / period / charge)
    return np.array(steps)
