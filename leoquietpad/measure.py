import math

import numpy as np


class MeasureError(Exception):
    """A record that cannot give the figure asked for."""


# WRDATA FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays, 'time' and each name asked for. A missing
    file, a missing column, a line that is not numbers or a record that is
    not in time order raises MeasureError.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    header = [name.lower() for name in lines[0]]
    columns = {}
    for name in ["time"] + list(names):
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = header.index(name.lower())
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, columns["time"]]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, column] for name, column in columns.items()}


def check_record(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 3:
        raise MeasureError("record too short")
    for signal in signals:
        if np.shape(signal) != t.shape:
            raise MeasureError("signal and time differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal is not finite")
    return t


# CROSSINGS

def crossings(t, v, level, direction):
    """Times where v crosses level, rising (+1) or falling (-1), interpolated."""
    t = check_record(t, v)
    v = np.asarray(v, dtype=float)
    above = v >= level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_starts(t, v, start, full):
    """Times where v rises through start on an edge that goes on to full.

    A rise through start that falls back below start before reaching full
    (a glitch) is not an edge and is skipped.
    """
    t = check_record(t, v)
    v = np.asarray(v, dtype=float)
    if not full > start:
        raise MeasureError("edge levels out of order")
    ups = crossings(t, v, start, +1)
    downs = crossings(t, v, start, -1)
    fulls = crossings(t, v, full, +1)
    found = []
    for time in ups:
        reached = fulls[fulls >= time]
        fallen = downs[downs > time]
        if len(reached) and (len(fallen) == 0 or reached[0] < fallen[0]):
            found.append(float(time))
    return np.array(found)


# EDGES

def edges(t, v, low, high, lower=0.2, upper=0.8):
    """Edges of a signal swinging between low and high.

    Each edge is a dict: kind ('rise' or 'fall'), t50 (mid crossing) and
    duration (from the last crossing of the start threshold to the first
    crossing of the end threshold). Returns them in time order.
    """
    t = check_record(t, v)
    v = np.asarray(v, dtype=float)
    if not high > low:
        raise MeasureError("edge levels out of order")
    v_lower = low + lower * (high - low)
    v_upper = low + upper * (high - low)
    v_mid = 0.5 * (low + high)
    found = []
    for kind, direction, start, end in (("rise", +1, v_lower, v_upper), ("fall", -1, v_upper, v_lower)):
        starts = crossings(t, v, start, direction)
        ends = crossings(t, v, end, direction)
        mids = crossings(t, v, v_mid, direction)
        for t_mid in mids:
            before = starts[starts <= t_mid]
            after = ends[ends >= t_mid]
            if len(before) == 0 or len(after) == 0:
                continue
            found.append({"kind": kind, "t50": float(t_mid), "duration": float(after[0] - before[-1])})
    found.sort(key=lambda edge: edge["t50"])
    return found


# BOUNCE

def bounce(t, v_die, v_board):
    """Positive and negative peaks of v_die - v_board, and the larger magnitude."""
    t = check_record(t, v_die, v_board)
    difference = np.asarray(v_die, dtype=float) - np.asarray(v_board, dtype=float)
    positive = max(0.0, float(difference.max()))
    negative = max(0.0, float(-difference.min()))
    return positive, negative, max(positive, negative)


def excursion(t, v, nominal):
    """Largest magnitude of v - nominal."""
    check_record(t, v)
    return float(np.max(np.abs(np.asarray(v, dtype=float) - nominal)))


# OVERLAP (CROWBAR) CHARGE

def integrate(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))


def conduction_window(vddio, pg, pgl, vssio, ng, ngm, threshold=0.4):
    """Where both stacks of one pad conduct, from their real gates."""
    pullup_on = (np.asarray(vddio) - np.minimum(pg, pgl)) > threshold
    pulldown_on = (np.maximum(ng, ngm) - np.asarray(vssio)) > threshold
    return pullup_on & pulldown_on


def crowbar_charges(t, i_vddio, i_vssio, window, boundaries):
    """Overlap charge of one pad, one value for each interval of boundaries.

    i_vddio is the current into the pad's VDDIO pin and i_vssio the current
    out of its VSSIO pin, both read at that pad's own pins. The charge is the
    integral of max(0, min(i_vddio, i_vssio)) where window is true; outside
    the window the pins carry junction and gate current, which is no crowbar.
    """
    t = check_record(t, i_vddio, i_vssio, window)
    if len(boundaries) < 2:
        raise MeasureError("need at least one interval")
    through = np.maximum(0.0, np.minimum(i_vddio, i_vssio)) * np.asarray(window, dtype=float)
    charges = []
    for start, stop in zip(boundaries[:-1], boundaries[1:]):
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"interval {start:g}-{stop:g} s holds no samples")
        charges.append(integrate(t[inside], through[inside]))
    return charges


# SETTLING

def settle_to(t, v, t_start, final, band, hold, stop=None):
    """Time from t_start until v stays within band of final (up to stop), held for at least hold."""
    t = check_record(t, v)
    v = np.asarray(v, dtype=float)
    if stop is not None:
        inside = t <= stop
        t, v = t[inside], v[inside]
        if len(t) < 3 or t[-1] <= t_start:
            raise MeasureError("settling interval holds no samples")
    outside = np.nonzero((np.abs(v - final) > band) & (t >= t_start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1 or t[-1] - t[last + 1] < hold:
        raise MeasureError("not settled by the end of the interval")
    return float(t[last + 1] - t_start)


# BIT ERRORS

def bit_errors(t, v, bits, t_first, period, threshold, preamble):
    """Bit errors of one load against the bits sent.

    bits is the whole sequence sent, starting with the preamble; bit k is
    sent from t_first + k * period. The latency is measured on the
    preamble's edges at the threshold, rising and falling apart. Each bit is
    then sampled at its own cell's centre: the source's centre plus the mean
    latency. A load that does not follow the preamble counts every bit.
    Returns (errors, latency, skew), skew being rise minus fall delay.
    """
    t = check_record(t, v)
    v = np.asarray(v, dtype=float)
    bits = [int(bit) for bit in bits]
    if preamble < 2 or preamble >= len(bits):
        raise MeasureError("preamble length out of range")
    if t_first + len(bits) * period > t[-1]:
        raise MeasureError("record ends before the last bit")
    delays = {+1: [], -1: []}
    for k in range(1, preamble):
        if bits[k] == bits[k - 1]:
            continue
        direction = +1 if bits[k] else -1
        t_edge = t_first + k * period
        found = crossings(t, v, threshold, direction)
        found = found[(found >= t_edge) & (found < t_edge + period)]
        if len(found) == 0:
            return len(bits), math.nan, math.nan
        delays[direction].append(found[0] - t_edge)
    if not delays[+1] or not delays[-1]:
        raise MeasureError("preamble needs a rising and a falling edge")
    rise = float(np.mean(delays[+1]))
    fall = float(np.mean(delays[-1]))
    latency = 0.5 * (rise + fall)
    centres = t_first + (np.arange(len(bits)) + 0.5) * period + latency
    sampled = np.interp(centres, t, v) > threshold
    errors = int(np.count_nonzero(sampled != np.array(bits, dtype=bool)))
    return errors, latency, rise - fall


# WAKE

def first_good_edge(found, after, minimum, maximum):
    """Mid time of the first edge after a time whose duration is in the window."""
    for edge in found:
        if edge["t50"] >= after and minimum <= edge["duration"] <= maximum:
            return edge["t50"]
    raise MeasureError(f"no edge inside {minimum:g}-{maximum:g} s after {after:g} s")


def hold_margin(t_enable, t_settled):
    """How long after the bias settled the pads were enabled."""
    return t_enable - t_settled


# SUPPLY CURRENT

def mean(t, y, start, stop):
    """Time average of y over start..stop."""
    t = check_record(t, y)
    if not stop > start:
        raise MeasureError("averaging interval out of order")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2 or t[inside][-1] - t[inside][0] < 0.5 * (stop - start):
        raise MeasureError(f"averaging interval {start:g}-{stop:g} s not covered by the record")
    return integrate(t[inside], np.asarray(y)[inside]) / (t[inside][-1] - t[inside][0])


# STACK CURRENT SLOPES

SLOPE_WINDOW = 0.2e-9           # s; wider than the solver's steps and spikes, short against a 3 ns ramp


def smoothed(t, y, window=SLOPE_WINDOW):
    """y and its time derivative, both smoothed by a triangle window wide, on a uniform grid.

    The triangle is two boxcars of half the window: the derivative is the later half-window's
    mean less the earlier one's, over half the window. A linear ramp keeps its slope exactly;
    a raised cosine of 3 ns loses less than 0.2 % of its peak slope. Returns (grid, y, dy/dt).
    """
    t = check_record(t, y)
    y = np.asarray(y, dtype=float)
    half = 0.5 * window
    if t[-1] - t[0] < 2 * window:
        raise MeasureError("record shorter than the slope window")
    grid = np.arange(t[0] + half, t[-1] - half, window / 20)
    steps = np.diff(t)
    means = 0.5 * (y[1:] + y[:-1])
    area = np.concatenate(([0.0], np.cumsum(means * steps)))
    gradient = np.divide(np.diff(y), steps, out=np.zeros_like(steps), where=steps > 0)

    def at(times):
        # the exact integral of the samples joined by straight lines: a solver step as long as
        # the window keeps its slope, where a straight line through the area's samples would
        # turn each of its corners into a step of slope
        k = np.clip(np.searchsorted(t, times, side="right") - 1, 0, len(t) - 2)
        into = np.clip(times - t[k], 0.0, steps[k])
        return area[k] + y[k] * into + 0.5 * gradient[k] * into ** 2

    later = (at(grid + half) - at(grid)) / half
    earlier = (at(grid) - at(grid - half)) / half
    mean = (at(grid + half) - at(grid - half)) / window
    # a window's ends cut solver steps, where the solver's alternating noise does not cancel:
    # the slope is averaged over a fifth of the window (five grid points), short against any ramp
    slope = np.convolve((later - earlier) / half, np.ones(5) / 5, mode="same")
    return grid, mean, slope


def stack_slopes(t, current, start, stop, window=SLOPE_WINDOW):
    """Peak rate of rise of a stack's current from start to its peak (the ramp), and peak rate of
    its descent from the peak to stop (the landing), both positive, in A/s, with the peak's time.

    current is the stack's pin current, positive while the stack conducts its edge's current.
    """
    grid, mean, slope = smoothed(t, current, window)
    inside = (grid >= start) & (grid <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"slope interval {start:g}-{stop:g} s holds no samples")
    grid, mean, slope = grid[inside], mean[inside], slope[inside]
    peak = int(np.argmax(mean))
    if mean[peak] <= 0:
        raise MeasureError(f"the stack carries no current in {start:g}-{stop:g} s")
    if peak == 0 or peak == len(grid) - 1:
        raise MeasureError(f"the stack current peaks at the edge of {start:g}-{stop:g} s")
    ramp = max(0.0, float(slope[:peak + 1].max()))
    landing = max(0.0, float(-slope[peak:].min()))
    return ramp, landing, float(grid[peak])


def extreme(t, v, start, stop, highest):
    """Highest (or lowest) value of v from start to stop."""
    t = check_record(t, v)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"interval {start:g}-{stop:g} s holds no samples")
    values = np.asarray(v, dtype=float)[inside]
    return float(values.max() if highest else values.min())
