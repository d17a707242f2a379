"""Measurement functions on waveforms with known answers."""

import math

import numpy as np
import pytest
from conftest import grid, pwl

from bolsterclamp.measure import (MeasureError, average, count_pulses, crossing, crossings, first_reach,
                                  half_swing_on_time, peak, pulse_width, worst)

US = 1e-6
NS = 1e-9


def gate_pulse(high=1.8, start=1.0 * US, width=1.8 * US, edge=10 * NS, stop=5 * US):
    # edges are symmetric, so the width at half swing is exactly the nominal width
    rise = start - edge / 2
    fall = start + width - edge / 2
    corners = [(0, 0), (rise, 0), (rise + edge, high), (fall, high), (fall + edge, 0), (stop, 0)]
    t = grid(stop, 397, [c[0] for c in corners])
    return t, pwl(t, corners)


# pulses

def test_pulse_width_of_a_1p8_us_pulse():
    t, y = gate_pulse()
    start, width = pulse_width(t, y, 0.9)
    assert start == pytest.approx(1.0 * US, abs=1e-15)
    assert width == pytest.approx(1.8 * US, abs=1e-15)


def test_pulse_width_depends_on_level():
    t, y = gate_pulse()
    _, width = pulse_width(t, y, 0.45)
    assert width == pytest.approx(1.8 * US + 5 * NS, abs=1e-15)


def test_half_swing_on_time_uses_half_the_peak():
    t, y = gate_pulse(high=3.0, width=2.2 * US)
    assert half_swing_on_time(t, y) == pytest.approx(2.2 * US, abs=1e-15)


def test_half_swing_on_time_takes_the_first_pulse():
    t = grid(10 * US, 2001)
    y = pwl(t, [(0, 0), (1 * US, 0), (1.01 * US, 1.8), (2.5 * US, 1.8), (2.51 * US, 0),
                (6 * US, 0), (6.01 * US, 1.8), (9 * US, 1.8), (9.01 * US, 0), (10 * US, 0)])
    assert half_swing_on_time(t, y) == pytest.approx(1.5 * US, rel=1e-9)


def test_pulse_width_after_skips_earlier_pulses():
    t = grid(10 * US, 2001)
    y = pwl(t, [(0, 0), (1 * US, 0), (1.01 * US, 1.8), (2.5 * US, 1.8), (2.51 * US, 0),
                (6 * US, 0), (6.01 * US, 1.8), (9 * US, 1.8), (9.01 * US, 0), (10 * US, 0)])
    start, width = pulse_width(t, y, 0.9, after=3 * US)
    assert start == pytest.approx(6.005 * US, rel=1e-9)
    assert width == pytest.approx(3.0 * US, rel=1e-9)


def test_pulse_still_high_at_the_end_is_an_error():
    t = grid(5 * US, 501)
    y = pwl(t, [(0, 0), (1 * US, 0), (1.01 * US, 1.8), (5 * US, 1.8)])
    with pytest.raises(MeasureError):
        pulse_width(t, y, 0.9)


def test_pulse_that_never_rises_is_an_error():
    t, y = gate_pulse(high=0.8)
    with pytest.raises(MeasureError):
        pulse_width(t, y, 0.9)


def test_half_swing_with_no_swing_is_an_error():
    t = grid(5 * US, 101)
    with pytest.raises(MeasureError):
        half_swing_on_time(t, np.zeros_like(t))


def test_count_pulses():
    t = grid(10 * US, 1001)
    y = pwl(t, [(0, 0), (1 * US, 1.8), (2 * US, 0), (4 * US, 1.8), (5 * US, 0),
                (7 * US, 1.0), (8 * US, 0), (10 * US, 0)])
    assert count_pulses(t, y, 0.9) == 3
    assert count_pulses(t, y, 1.2) == 2
    assert count_pulses(t, y, 2.0) == 0


def test_sample_on_the_level_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 1.0, 1.0, 0.0])
    assert count_pulses(t, y, 1.0) == 1
    assert pulse_width(t, y, 1.0) == (1.0, 2.0)


# crossings

def test_ramp_crossings_land_at_known_times():
    t = np.linspace(0, 10 * NS, 11)
    y = np.linspace(0, 5.0, 11)
    assert crossing(t, y, 2.0, "rise") == pytest.approx(4 * NS, abs=1e-18)
    assert crossing(t, y, 2.25, "rise") == pytest.approx(4.5 * NS, abs=1e-18)


def test_rise_and_fall_are_told_apart():
    t = np.linspace(0, 4.0, 401)
    y = pwl(t, [(0, 0), (1.0, 2.0), (3.0, 0.0), (4.0, 0.0)])
    assert crossing(t, y, 1.0, "rise") == pytest.approx(0.5)
    assert crossing(t, y, 1.0, "fall") == pytest.approx(2.0)
    assert crossings(t, y, 1.0, "fall") == pytest.approx([2.0])


def test_crossing_after():
    t = np.linspace(0, 4.0, 401)
    y = pwl(t, [(0, 0), (1.0, 2.0), (2.0, 0.0), (3.0, 2.0), (4.0, 0.0)])
    assert crossings(t, y, 1.0, "rise") == pytest.approx([0.5, 2.5])
    assert crossing(t, y, 1.0, "rise", after=1.0) == pytest.approx(2.5)


def test_no_crossing_is_an_error():
    t = np.linspace(0, 1.0, 11)
    y = np.linspace(0, 1.0, 11)
    with pytest.raises(MeasureError):
        crossing(t, y, 2.0, "rise")
    with pytest.raises(MeasureError):
        crossing(t, y, 0.5, "fall")
    with pytest.raises(MeasureError):
        crossing(t, y, 0.5, "rise", after=0.8)


def test_unknown_edge_is_an_error():
    t = np.linspace(0, 1.0, 11)
    with pytest.raises(MeasureError):
        crossing(t, t, 0.5, "up")


# peaks and levels

def test_peak_value_and_time():
    t = grid(200 * NS, 2001)
    y = pwl(t, [(0, 0), (10 * NS, 4.3), (50 * NS, 3.4), (200 * NS, 3.3)])
    value, when = peak(t, y)
    assert value == pytest.approx(4.3, abs=1e-12)
    assert when == pytest.approx(10 * NS, abs=1e-18)


def test_peak_in_a_window():
    t = grid(10 * US, 1001)
    y = pwl(t, [(0, 0), (1 * US, 20.0), (2 * US, 0), (6 * US, 0), (7 * US, -3.0), (8 * US, 0.3), (10 * US, 0.1)])
    value, when = peak(t, y, start=5 * US)
    assert value == pytest.approx(0.3)
    assert when == pytest.approx(8 * US)


def test_peak_window_edge_is_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([4.0, 2.0, 1.0, 0.0])
    assert peak(t, y, start=0.5) == (3.0, 0.5)


def test_peak_window_past_the_end_is_an_error():
    t = np.linspace(0, 1.0, 11)
    with pytest.raises(MeasureError):
        peak(t, t, start=2.0)


def test_first_reach():
    t = grid(100 * NS, 1001)
    y = pwl(t, [(0, 0), (6 * NS, 0), (8 * NS, 1.15), (20 * NS, 1.3), (100 * NS, 0.1)])
    assert first_reach(t, y, 1.15) == pytest.approx(8 * NS, abs=1e-18)
    assert first_reach(t, y, 0.575) == pytest.approx(7 * NS, abs=1e-18)
    assert first_reach(t, y, 1.0, after=15 * NS) == pytest.approx(15 * NS)
    with pytest.raises(MeasureError):
        first_reach(t, y, 1.4)


def test_average_of_a_ramp():
    t = grid(30 * US, 3001)
    y = pwl(t, [(0, 50e-6), (19.9 * US, 50e-6), (20 * US, 1e-6), (30 * US, 3e-6)])
    assert average(t, y, 20 * US, 30 * US) == pytest.approx(2e-6, rel=1e-9)


def test_average_weights_by_time():
    # dense samples early and one late sample, as a variable-step simulator gives
    t = np.concatenate((np.linspace(0, 1.0, 101), [10.0]))
    assert average(t, t, 0.0, 10.0) == pytest.approx(5.0, rel=1e-12)
    assert average(t, t, 0.5, 10.0) == pytest.approx(5.25, rel=1e-12)


def test_average_keeps_the_sign():
    t = np.linspace(0, 1.0, 101)
    assert average(t, -2.0 + 0 * t, 0.5, 1.0) == pytest.approx(-2.0)


def test_average_outside_the_data_is_an_error():
    t = np.linspace(0, 1.0, 101)
    with pytest.raises(MeasureError):
        average(t, t, 0.5, 1.5)
    with pytest.raises(MeasureError):
        average(t, t, 0.5, 0.5)


# worst case

@pytest.mark.parametrize("results, mode, expected", [
    ({"a": 3.0, "b": 2.0}, "max", ("a", 3.0)),
    ({"a": 2.0, "b": 3.0}, "max", ("b", 3.0)),
    ({"a": 3.0, "b": 2.0}, "min", ("b", 2.0)),
    ({"a": 2.0, "b": 3.0}, "min", ("a", 2.0)),
    ({"a": -1.0, "b": -4.0}, "max", ("a", -1.0)),
])
def test_worst(results, mode, expected):
    assert worst(results, mode) == expected


def test_worst_refuses_empty_and_nan():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"a": 1.0, "b": math.nan})
    with pytest.raises(MeasureError):
        worst({"a": 1.0}, mode="mean")
