# Edges and levels of sampled waveforms

import numpy as np

from measure.rawfile import MeasurementError


def check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("the time axis has fewer than two points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("the time axis runs backwards")
    return time


def crossings(time, values, level, direction):
    """Times at which the linear interpolant crosses level, rising or falling.

    A sample exactly at the level counts as above it, so a waveform that only
    touches the level from below makes a rising crossing and no falling one.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"direction must be rise or fall, not {direction!r}")

    start, end = time[index], time[index + 1]
    before, after = values[index], values[index + 1]
    return start + (level - before) * (end - start) / (after - before)


def value_at(time, values, moment):
    return float(np.interp(moment, time, values))


def intervals(time, values, level, side):
    """Spans (start, end) during which the waveform is above or below level."""
    if side not in ("above", "below"):
        raise ValueError(f"side must be above or below, not {side!r}")

    rises = list(crossings(time, values, level, "rise"))
    falls = list(crossings(time, values, level, "fall"))
    inside_at_start = values[0] >= level if side == "above" else values[0] < level
    inside_at_end = values[-1] >= level if side == "above" else values[-1] < level
    starts, ends = (rises, falls) if side == "above" else (falls, rises)

    if inside_at_start:
        starts.insert(0, float(time[0]))
    if inside_at_end:
        ends.append(float(time[-1]))
    return list(zip(starts, ends))


def intersect(first, second):
    """Spans covered by both lists of sorted, disjoint spans."""
    result = []
    i = j = 0
    while i < len(first) and j < len(second):
        start = max(first[i][0], second[j][0])
        end = min(first[i][1], second[j][1])
        if end > start:
            result.append((start, end))
        if first[i][1] < second[j][1]:
            i += 1
        else:
            j += 1
    return result


def clip(spans, start, end):
    clipped = [(max(a, start), min(b, end)) for a, b in spans]
    return [(a, b) for a, b in clipped if b > a]


def window_samples(time, values, start, end):
    """The file's own points inside the window, with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if start < time[0] or end > time[-1] or end < start:
        raise MeasurementError(f"window {start:.6g} s to {end:.6g} s is outside the data "
                               f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    inner = (time > start) & (time < end)
    points = np.concatenate(([start], time[inner], [end]))
    samples = np.concatenate(([value_at(time, values, start)], values[inner],
                              [value_at(time, values, end)]))
    return points, samples


def cumulative(time, values, start, end):
    """Running trapezoidal integral over the window, starting at zero."""
    points, samples = window_samples(time, values, start, end)
    steps = 0.5 * (samples[1:] + samples[:-1]) * np.diff(points)
    return np.concatenate(([0.0], np.cumsum(steps)))


def integrate(time, values, start, end):
    """Trapezoidal integral over the file's own points, ends interpolated."""
    return float(cumulative(time, values, start, end)[-1])
