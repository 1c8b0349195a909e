"""Waveform measurements for the Botlock benches."""

import math

import numpy as np


class MeasureError(Exception):
    """A waveform or table that cannot give the figure asked for."""


def read_wrdata(path):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: table[:, column] for column, name in enumerate(names)}


def crossings(time, voltage, level, edge="rise"):
    """Times at which the voltage crosses a level, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasureError("time and voltage must be equal arrays of two points or more")
    above = voltage >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    """Differences of successive edge times."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    return np.diff(edges)


def frequency(edges, skip=2):
    """Mean frequency of an edge train, leaving out the first few edges."""
    edges = np.asarray(edges, dtype=float)[skip:]
    if edges.size < 3:
        raise MeasureError("fewer than three edges after settling")
    return (edges.size - 1) / (edges[-1] - edges[0])


def check_swing(low, high, supply, label, share=0.5):
    """Fail when a counted node swings less than a share of its supply.

    A ring latched in its common mode still crosses its complement on noise, so
    a frequency counted from crossings means nothing without a full swing.
    """
    values = [float(low), float(high), float(supply)]
    if not all(math.isfinite(value) for value in values) or supply <= 0:
        raise MeasureError(f"{label}: swing {low} to {high} V against a supply of {supply} V is not a measurement")
    if high - low < share * supply:
        raise MeasureError(f"{label} swings {high - low:.3f} V, less than {share:.0%} of {supply:.3f} V: "
                           "the ring is stopped or latched")
    return high - low


def ring_frequency(time, node, complement, supply, start, skip=2):
    """Frequency of a complementary pair from its crossings after a start time, with both swings checked."""
    time = np.asarray(time, dtype=float)
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples after the start of the count")
    for name, wave in (("node", node), ("complement", complement)):
        part = np.asarray(wave, dtype=float)[inside]
        check_swing(part.min(), part.max(), supply, name)
    difference = np.asarray(node, dtype=float) - np.asarray(complement, dtype=float)
    return frequency(crossings(time[inside], difference[inside], 0.0, "rise"), skip=skip)


def injection_periods(ring_edges, ref_edges, fcw):
    """T1 - T0 of each reference cycle, in seconds.

    The injected edge of a cycle is the first ring edge after the reference edge.
    T1 is the period that ends at it; T0 is the mean of the FCW - 1 periods before
    it. Rows are (reference edge, T1 - T0, T0, injected edge - reference edge).
    """
    ring_edges = np.asarray(ring_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if fcw < 2:
        raise MeasureError("FCW must be 2 or more")
    cycles = []
    for ref in ref_edges:
        after = np.nonzero(ring_edges >= ref)[0]
        if after.size == 0:
            continue
        injected = after[0]
        if injected < fcw:
            continue
        steps = np.diff(ring_edges[injected - fcw:injected + 1])
        t0 = steps[:-1].mean()
        cycles.append((ref, steps[-1] - t0, t0, ring_edges[injected] - ref))
    if not cycles:
        raise MeasureError("no reference cycle with FCW ring edges before it")
    return np.array(cycles)


def edges_per_cycle(ring_edges, ref_edges):
    """Number of ring edges between successive reference edges."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasureError("fewer than two reference edges")
    counts = np.histogram(ring_edges, bins=ref_edges)[0]
    return counts


def lock_cycle(errors, limit, hold):
    """Index of the first cycle from which every error stays within the limit.

    Returns None when the last `hold` cycles are not all within it.
    """
    errors = np.abs(np.asarray(errors, dtype=float))
    if errors.size < hold:
        raise MeasureError(f"{errors.size} cycles, fewer than the {hold} needed to judge lock")
    inside = errors <= limit
    if not inside[-hold:].all():
        return None
    outside = np.nonzero(~inside)[0]
    return 0 if outside.size == 0 else int(outside[-1] + 1)


def worst_abs(values):
    """Largest magnitude of a set of values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(np.max(np.abs(values)))


def mean_power(time, current, vdd, start, stop):
    """Mean supply power over [start, stop] from the current drawn out of the supply."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window lies outside the waveform")
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise MeasureError("power window holds fewer than two points")
    energy = np.trapezoid(current[keep], time[keep]) * vdd
    power = energy / (time[keep][-1] - time[keep][0])
    if not math.isfinite(power):
        raise MeasureError("power is not finite")
    return power


def duty(time, voltage, level):
    """Duty cycle of a clock from its rising and falling crossings."""
    rises = crossings(time, voltage, level, "rise")
    falls = crossings(time, voltage, level, "fall")
    if rises.size < 2 or falls.size < 1:
        raise MeasureError("fewer than two rising edges")
    high = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError("clock edges do not alternate")
        high.append((inside[0] - start) / (stop - start))
    return float(np.mean(high))


def reference_component(edges, period, fcw):
    """Complex F_REF component of an edge train's error from an even grid.

    The edges cover whole reference cycles, FCW a cycle, the first edge of each
    cycle being its injected edge. The error is each edge's time less the grid of
    spacing period/FCW from the first edge, with its mean removed; the result is
    the peak amplitude and phase of its component at the reference frequency.
    """
    edges = np.asarray(edges, dtype=float)
    if fcw < 2:
        raise MeasureError("FCW must be 2 or more")
    if edges.ndim != 1 or edges.size < 2 * fcw or edges.size % fcw:
        raise MeasureError(f"{edges.size} edges are not two or more whole cycles of {fcw}")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("an edge time is not finite")
    spacing = period / fcw
    steps = np.diff(edges)
    if np.any(steps < 0.75 * spacing) or np.any(steps > 1.25 * spacing):
        raise MeasureError("edges are missing, doubled or out of order")
    index = np.arange(edges.size)
    error = edges - edges[0] - index * spacing
    error -= error.mean()
    return complex(2.0 / edges.size * np.sum(error * np.exp(-2j * np.pi * index / fcw)))


def settle_cycles(delays, limit, hold):
    """Reference cycles until a delay stays within the limit of its settled value.

    The settled value is the mean of the last `hold` delays. Returns the count of
    cycles, the first being 1, or None when the last `hold` delays disagree.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.size <= hold:
        raise MeasureError(f"{delays.size} cycles, not more than the {hold} that set the settled value")
    if not np.all(np.isfinite(delays)):
        raise MeasureError("a delay is not finite")
    first = lock_cycle(delays - delays[-hold:].mean(), limit, hold)
    return None if first is None else first + 1


def window_mean(time, value, start, stop):
    """Time average of a waveform over [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.trapezoid(v, t) / (stop - start))


def supply_kicks(time, supply, rises, falls, period, window):
    """Shift of a supply's mean over a window after each REF edge, from its mean over the cycle.

    Each cycle runs from a rising edge to rising edge + period and must hold
    exactly one falling edge. Returns the shifts after the rising and falling
    edges, one row a cycle.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size == 0:
        raise MeasureError("no reference cycle")
    rows = []
    for rise in rises:
        fall = falls[(falls > rise) & (falls < rise + period)]
        if fall.size != 1:
            raise MeasureError(f"the cycle at {rise:.4g} s holds {fall.size} falling edges")
        cycle = window_mean(time, supply, rise, rise + period)
        rows.append((window_mean(time, supply, rise, rise + window) - cycle,
                     window_mean(time, supply, fall[0], fall[0] + window) - cycle))
    return np.array(rows)


def pair_skews(time, true, complement, level, start, stop, reach):
    """Skew of each edge of a complementary pair between start and stop.

    Every crossing of the true signal is paired with the opposite crossing of its
    complement nearest to it, which must lie within `reach`. Returns complement
    minus true, one value an edge, in time order.
    """
    skews = []
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        mine = crossings(time, true, level, edge)
        theirs = crossings(time, complement, level, other)
        mine = mine[(mine >= start) & (mine <= stop)]
        for t in mine:
            if theirs.size == 0:
                raise MeasureError(f"the complement has no {other} edge")
            nearest = theirs[np.argmin(np.abs(theirs - t))]
            if abs(nearest - t) > reach:
                raise MeasureError(f"no {other} edge of the complement within {reach:.3g} s of {t:.4g} s")
            skews.append((t, nearest - t))
    if not skews:
        raise MeasureError("the pair has no edge in the window")
    skews.sort()
    return np.array([skew for _, skew in skews])
