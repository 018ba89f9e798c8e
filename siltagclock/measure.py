"""Period and frequency of simulated clock waveforms."""

import math
from pathlib import Path


class MeasureError(Exception):
    """The waveform is missing, garbled or too short for the measurement asked."""


# WAVEFORM FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors into {"time": [...], name: [...]}.

    wrdata writes a time column before every vector, so a row holds 2 * len(names) numbers
    and the time columns of one row must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    width = 2 * len(names)
    time, columns = [], [[] for _ in names]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != width:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {width}")
        if any(not math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value is not finite")
        if any(abs(row[2 * k] - row[0]) > 1e-15 + 1e-9 * abs(row[0]) for k in range(len(names))):
            raise MeasureError(f"{path}:{number}: time columns disagree")
        if time and row[0] < time[-1]:
            raise MeasureError(f"{path}:{number}: time runs backwards")
        time.append(row[0])
        for k, column in enumerate(columns):
            column.append(row[2 * k + 1])
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return {"time": time, **dict(zip(names, columns))}


# EDGES AND PERIODS

def crossings(time, value, level, edge="rise", start=None, stop=None):
    """Times at which value crosses level on the given edge, linearly interpolated, within [start, stop].

    A crossing counts only once the waveform has been on the other side of a 10 % band
    around level, so slow edges with ripple give one crossing each.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("time and value must be equally long, with at least two samples")
    sign = 1 if edge == "rise" else -1
    band = 0.1 * abs(level) if level else 1e-3
    armed = sign * (value[0] - level) < -band
    found = []
    for k in range(1, len(time)):
        before, after = sign * (value[k - 1] - level), sign * (value[k] - level)
        if sign * (value[k] - level) < -band:
            armed = True
        if armed and before < 0 <= after:
            moment = time[k - 1] + (time[k] - time[k - 1]) * (-before) / (after - before)
            if (start is None or moment >= start) and (stop is None or moment <= stop):
                found.append(moment)
            armed = False
    return found


def periods(time, value, level, edge="rise", start=None, stop=None):
    """Whole periods between successive edges in the window."""
    edges = crossings(time, value, level, edge, start, stop)
    return [later - earlier for earlier, later in zip(edges, edges[1:])]


def frequency(time, value, level, start=None, stop=None, edge="rise", least=2):
    """Mean frequency over the whole periods between the first and last edge in the window."""
    edges = crossings(time, value, level, edge, start, stop)
    if len(edges) < least + 1:
        raise MeasureError(f"{len(edges) - 1 if edges else 0} whole periods in the window, at least {least} needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# FIGURES

def error_pct(measured, target):
    """Size of the relative error, in percent."""
    if target == 0:
        raise ValueError("target frequency is zero")
    return abs(measured / target - 1) * 100


def spread_pct(values, reference):
    """Largest relative distance of any value from the reference, in percent."""
    values = list(values)
    if not values:
        raise MeasureError("no values to compare")
    if reference <= 0:
        raise MeasureError(f"reference {reference} is not positive")
    return max(abs(value / reference - 1) for value in values) * 100


def settling_time(time, value, final, tolerance, start=None):
    """Time from start until value last lies outside final +- tolerance (relative). Raises if never inside."""
    start = time[0] if start is None else start
    outside = None
    inside = False
    for moment, sample in zip(time, value):
        if moment < start:
            continue
        if abs(sample / final - 1) > tolerance:
            outside, inside = moment, False
        else:
            inside = True
    if not inside:
        raise MeasureError("the value never settles inside the band")
    return 0.0 if outside is None else outside - start


def frequency_track(time, value, level, start=None, stop=None, edge="rise", periods=1):
    """(end of each run of whole periods, mean frequency of that run) over the window.

    Runs of several periods step by one period; they average out the period-to-period noise of a
    simulation, which is near 0.1 % for a single period.
    """
    if periods < 1:
        raise ValueError("a run holds at least one period")
    edges = crossings(time, value, level, edge, start, stop)
    return [(edges[k + periods], periods / (edges[k + periods] - edges[k])) for k in range(len(edges) - periods)]


def mean_over(time, value, start, stop):
    """Time average of value from start to stop (trapezoids, ends interpolated)."""
    if not stop > start:
        raise MeasureError(f"empty averaging window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("averaging window lies outside the waveform")

    def at(moment):
        for k in range(1, len(time)):
            if time[k] >= moment:
                span = time[k] - time[k - 1]
                share = 0.0 if span == 0 else (moment - time[k - 1]) / span
                return value[k - 1] + share * (value[k] - value[k - 1])
        return value[-1]

    points = [(start, at(start))] + [(t, v) for t, v in zip(time, value) if start < t < stop] + [(stop, at(stop))]
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (stop - start)


def edge_times(time, value, low, high, edge="rise", start=None, stop=None):
    """Duration of each full edge from low to high (rise) or high to low (fall) that ends in the window."""
    first, last = (low, high) if edge == "rise" else (high, low)
    begins = crossings(time, value, first, edge)
    ends = crossings(time, value, last, edge, start, stop)
    found = []
    for end in ends:
        earlier = [moment for moment in begins if moment <= end]
        if earlier:
            found.append(end - earlier[-1])
    return found


def interpolate_log(x, points):
    """y at x on the straight line through two (x, y) points in log-log axes; x must lie between them."""
    (x0, y0), (x1, y1) = sorted(points)
    if not x0 <= x <= x1:
        raise MeasureError(f"{x:g} lies outside {x0:g} to {x1:g}")
    if min(x0, y0, y1) <= 0 or x0 == x1:
        raise MeasureError("log interpolation needs two distinct positive points")
    share = math.log(x / x0) / math.log(x1 / x0)
    return math.exp(math.log(y0) + share * math.log(y1 / y0))
