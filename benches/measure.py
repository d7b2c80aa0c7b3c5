"""Waveform measures shared by the loop and period benches."""

import math


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column lists keyed by the header names. Every name in
    `names` must be present, and every row must have all columns as numbers.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")

    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing}")

    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite")
        for name, value in zip(header, values):
            columns[name].append(value)

    time = columns[header[0]]
    if any(b < a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def crossings(time, value, level, rising=True, band=0.0):
    """Times at which value crosses level in one direction, linearly interpolated.

    A crossing counts only once the signal has left the band around level on
    the far side, so ringing at a slow edge gives one crossing.
    """
    if len(time) != len(value):
        raise MeasureError("time and value differ in length")
    low, high = level - band, level + band
    found = []
    armed = False
    for index in range(1, len(time)):
        previous, present = value[index - 1], value[index]
        if rising:
            if previous <= low:
                armed = True
            if armed and previous < level <= present:
                found.append(_interpolate(time, value, index, level))
                armed = False
        else:
            if previous >= high:
                armed = True
            if armed and previous > level >= present:
                found.append(_interpolate(time, value, index, level))
                armed = False
    return found


def _interpolate(time, value, index, level):
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start):
    for moment in times:
        if moment > start:
            return moment
    raise MeasureError(f"no edge after {start:.4g} s")


def average(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal."""
    if not stop > start:
        raise MeasureError("empty averaging window")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("averaging window outside the record")
    area = 0.0
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        if t1 <= start or t0 >= stop:
            continue
        a, b = max(t0, start), min(t1, stop)
        va = _at(time, value, index, a)
        vb = _at(time, value, index, b)
        area += 0.5 * (va + vb) * (b - a)
    return area / (stop - start)


def _at(time, value, index, moment):
    t0, t1 = time[index - 1], time[index]
    if t1 == t0:
        return value[index]
    return value[index - 1] + (value[index] - value[index - 1]) * (moment - t0) / (t1 - t0)


def value_at(time, value, moment):
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"{moment:.4g} s is outside the record")
    for index in range(1, len(time)):
        if time[index] >= moment:
            return _at(time, value, index, moment)
    return value[-1]


def phase_errors(reference, feedback, start, stop):
    """Signed lag of each feedback edge behind its nearest reference edge.

    Positive means the feedback edge comes late. Only reference edges in
    [start, stop] are used, and each must have a feedback edge within half
    the local reference period.
    """
    edges = [moment for moment in reference if start <= moment <= stop]
    if len(edges) < 2:
        raise MeasureError("fewer than two reference edges in the window")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    errors = []
    for edge in edges:
        nearest = min(feedback, key=lambda moment: abs(moment - edge), default=None)
        if nearest is None or abs(nearest - edge) > period / 2:
            raise MeasureError(f"no feedback edge near {edge:.4g} s")
        errors.append(nearest - edge)
    return errors


def periods_by_position(edges, positions):
    """Mean of each of `positions` interleaved periods over whole groups of edges.

    edges are rising-edge times; period k is edges[k+1] - edges[k] and belongs
    to position k mod positions. Needs at least two whole groups.
    """
    periods = [b - a for a, b in zip(edges, edges[1:])]
    groups = len(periods) // positions
    if groups < 2:
        raise MeasureError(f"{len(periods)} periods, need {2 * positions}")
    means = []
    for position in range(positions):
        chosen = [periods[group * positions + position] for group in range(groups)]
        means.append(sum(chosen) / groups)
    return means


def worst_deviation(values, target):
    """The value furthest from target, returned as a signed deviation."""
    if not values:
        raise MeasureError("no values")
    return max((value - target for value in values), key=abs)


def narrowest_pulse(high_edges, low_edges, start, stop):
    """Shortest high or low phase that starts inside [start, stop]."""
    events = sorted([(moment, "rise") for moment in high_edges] + [(moment, "fall") for moment in low_edges])
    widths = []
    for (t0, kind0), (t1, kind1) in zip(events, events[1:]):
        if kind0 != kind1 and start <= t0 <= stop:
            widths.append(t1 - t0)
    if not widths:
        raise MeasureError("no pulse in the window")
    return min(widths)
