"""Waveform measurements on sampled transient results."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def window(t, y, start=None, stop=None):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.size < 2:
        raise MeasureError("time and value arrays must match and hold two points or more")

    low = t[0] if start is None else max(start, t[0])
    high = t[-1] if stop is None else min(stop, t[-1])
    if low > high:
        raise MeasureError(f"window {start} to {stop} s holds no data (run spans {t[0]:.6g} to {t[-1]:.6g} s)")

    # interpolated edge points keep a narrow window honest
    inside = (t > low) & (t < high)
    times = np.concatenate(([low], t[inside], [high]))
    values = np.concatenate(([np.interp(low, t, y)], y[inside], [np.interp(high, t, y)]))
    return times, values


def peak(t, y, start=None, stop=None):
    times, values = window(t, y, start, stop)
    index = int(np.argmax(values))
    return float(values[index]), float(times[index])


def _crossing_table(t, y, level, edge):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.size < 2:
        raise MeasureError("time and value arrays must match and hold two points or more")

    # a sample exactly at the level counts as above it, so rises and falls alternate
    above = y >= level
    if edge == "rise":
        segments = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        segments = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")

    y0 = y[segments]
    y1 = y[segments + 1]
    t0 = t[segments]
    t1 = t[segments + 1]
    times = t0 + (level - y0) / (y1 - y0) * (t1 - t0)
    return times, segments


def crossings(t, y, level, edge="rise"):
    times, _ = _crossing_table(t, y, level, edge)
    return times


def crossing(t, y, level, edge="rise", after=None):
    times, _ = _crossing_table(t, y, level, edge)
    if after is not None:
        times = times[times >= after]
    if times.size == 0:
        where = "" if after is None else f" after {after:.6g} s"
        raise MeasureError(f"no {edge} crossing of {level:.6g}{where}")
    return float(times[0])


def pulse_width(t, y, level, after=None):
    rises, rise_segments = _crossing_table(t, y, level, "rise")
    falls, fall_segments = _crossing_table(t, y, level, "fall")

    if after is not None:
        keep = rises >= after
        rises = rises[keep]
        rise_segments = rise_segments[keep]
    if rises.size == 0:
        raise MeasureError(f"never rises through {level:.6g}")

    later = fall_segments > rise_segments[0]
    if not np.any(later):
        raise MeasureError(f"still above {level:.6g} at the end of the run, {rises[0]:.6g} s after rising")
    start = float(rises[0])
    return start, float(falls[later][0]) - start


def half_swing_on_time(t, y):
    top = float(np.max(y))
    if top <= 0:
        raise MeasureError("no positive swing to take half of")
    _, width = pulse_width(t, y, 0.5 * top)
    return width


def average(t, y, start, stop):
    t = np.asarray(t, dtype=float)
    if start >= stop:
        raise MeasureError(f"empty averaging window {start:.6g} to {stop:.6g} s")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"averaging window {start:.6g} to {stop:.6g} s runs outside the data")
    times, values = window(t, y, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def first_reach(t, y, level, after=None):
    t = np.asarray(t, dtype=float)
    origin = t[0] if after is None else max(after, t[0])
    if origin > t[-1]:
        raise MeasureError(f"nothing after {origin:.6g} s")
    if np.interp(origin, t, y) >= level:
        return float(origin)
    try:
        return crossing(t, y, level, "rise", origin)
    except MeasureError:
        raise MeasureError(f"never reaches {level:.6g}") from None


def count_pulses(t, y, level):
    return int(crossings(t, y, level, "rise").size)


def worst(results, mode="max"):
    if not results:
        raise MeasureError("no results to pick the worst from")
    for key, value in results.items():
        if value is None or math.isnan(value):
            raise MeasureError(f"result {key} is not a number")
    if mode == "max":
        key = max(results, key=results.get)
    elif mode == "min":
        key = min(results, key=results.get)
    else:
        raise MeasureError(f"mode must be max or min, not {mode!r}")
    return key, results[key]
