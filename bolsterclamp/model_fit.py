"""Model parameter fit: the measurements and the arithmetic, free of any simulator."""

import math

import numpy as np

from .measure import MeasureError, crossing, crossings, pulse_width


class FitError(Exception):
    pass


def knee_line(currents, voltages):
    """Knee v0 and slope r of V = v0 + r I through two points."""
    if len(currents) != 2 or len(voltages) != 2:
        raise FitError("the clamp line takes exactly two points")
    (i1, i2), (v1, v2) = currents, voltages
    if not all(math.isfinite(x) for x in (i1, i2, v1, v2)):
        raise FitError("clamp points must be finite")
    if i2 <= i1:
        raise FitError(f"the second current ({i2} A) must exceed the first ({i1} A)")
    slope = (v2 - v1) / (i2 - i1)
    if slope <= 0:
        raise FitError(f"clamp voltage falls with current ({v1} V at {i1} A, {v2} V at {i2} A)")
    return v1 - slope * i1, slope


def plateau(t, y, start, stop):
    """Mean of y over [start, stop], which must lie inside the run."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size < 2 or start < t[0] or stop > t[-1] or start >= stop:
        raise MeasureError(f"plateau {start:.6g} to {stop:.6g} s lies outside the run or is empty")
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {start:.6g} and {stop:.6g} s")
    return float(np.mean(y[inside]))


def edge_delay(t, reference, response, reference_level):
    """From the reference's first rise through its level to the response's first rise through half
    its peak. The response may lead, which gives a negative delay."""
    start = crossing(t, reference, reference_level, "rise")
    top = float(np.max(response))
    if top <= 0:
        raise MeasureError("the response never rises")
    return crossing(t, response, 0.5 * top, "rise") - start


def sense_pulse(t, kick, sense, level, after):
    """Delay from the kick's rise to the sense's rise, and the sense pulse's width, both at level."""
    start = crossing(t, kick, level, "rise", after)
    rise, width = pulse_width(t, sense, level, start)
    return rise - start, width


def secant(function, first, second, tolerance, iterations=12):
    """Root of function near first and second, within tolerance of its value."""
    x0, x1 = float(first), float(second)
    f0, f1 = function(x0), function(x1)
    for _ in range(iterations):
        if abs(f1) <= tolerance:
            return x1
        if f1 == f0:
            raise FitError(f"secant stalled at {x1:.6g}: equal values {f1:.6g} at two points")
        # the fitted times are all positive: a step changes one by four times at most
        x2 = x1 - f1 * (x1 - x0) / (f1 - f0)
        x2 = min(max(x2, 0.25 * x1), 4.0 * x1)
        x0, f0 = x1, f1
        x1, f1 = x2, function(x2)
    if abs(f1) <= tolerance:
        return x1
    raise FitError(f"no fit within {iterations} steps: still {f1:.6g} off at {x1:.6g}")


def shifted_bits(t, clock, shift, data, level):
    """Bits on data at each rising clock edge while shift is high, oldest first."""
    t = np.asarray(t, dtype=float)
    edges = crossings(t, clock, level, "rise")
    bits = []
    for edge in edges:
        if np.interp(edge, t, shift) < level:
            continue
        # sampled just ahead of the edge, as the tester's flop sees it
        value = float(np.interp(edge - 0.1e-9, t, data))
        bits.append(1 if value >= level else 0)
    return bits


def read_result(bits, width=8):
    """Count and pass bit from the shifted word: pass first, then the count from its top bit down."""
    if len(bits) != width + 1:
        raise FitError(f"expected {width + 1} shifted bits, read {len(bits)}")
    count = 0
    for bit in bits[1:]:
        count = 2 * count + bit
    return count, bits[0]


def error_pct(value, reference):
    if reference == 0 or not math.isfinite(reference) or not math.isfinite(value):
        raise FitError(f"cannot compare {value} with {reference}")
    return abs(value - reference) / abs(reference) * 100.0
