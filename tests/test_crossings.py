"""The crossings document: copied rows, judging and misses."""

import pytest

from bolsterclamp.crossings import CrossingsError, checked_rows, document, holds

SIGNOFF_ROWS = [
    {"name": "on_time", "figure": "ontime.on_time_us", "min": 1.0, "max": 3.0, "unit": "us"},
    {"name": "hot_plug", "figure": "hotplug.peak_clamp_ma", "max": 5.0, "unit": "mA", "at": {"vdd": 3.6}},
]
CORNERS = [{"name": "sf_cold", "process": "sf", "vdd": 3.3, "temp": -40, "params": {"vcore": 1.8}}]


def test_a_copied_row_takes_the_signoff_limits():
    copy = dict(SIGNOFF_ROWS[0], about="words may differ")
    assert checked_rows([copy], SIGNOFF_ROWS) == [SIGNOFF_ROWS[0]]


def test_an_eased_copy_stops_the_script():
    eased = dict(SIGNOFF_ROWS[1], max=6.0)
    with pytest.raises(CrossingsError, match="differs .* in max"):
        checked_rows([eased], SIGNOFF_ROWS)


def test_a_row_missing_from_signoff_stops_the_script():
    with pytest.raises(CrossingsError, match="not a row"):
        checked_rows([{"name": "made_up", "figure": "x.y", "max": 1}], SIGNOFF_ROWS)


def test_limits_hold_at_both_ends():
    assert holds(SIGNOFF_ROWS[0], 1.0) and holds(SIGNOFF_ROWS[0], 3.0)
    assert not holds(SIGNOFF_ROWS[0], 0.99) and not holds(SIGNOFF_ROWS[1], 5.01)


def test_document_lists_a_miss_and_a_missing_value():
    figures = {("on_time", "sf_cold"): 0.9}
    reasons = {("hotplug", "sf_cold vdd=3.6"): "ngspice: Error: time step too small"}
    text = document(CORNERS, SIGNOFF_ROWS, ["hotplug", "ontime"], figures, reasons)
    assert "| sf_cold | ontime | on_time_us | 0.9 us | 1 to 3 us | on_time | missed |" in text
    assert "| sf_cold vdd=3.6 | hotplug | peak_clamp_ma | none | at most 5 mA | hot_plug | no value |" in text
    assert "- sf_cold vdd=3.6, hotplug.peak_clamp_ma: no value (ngspice: Error: time step too small)" in text
