import math

import numpy as np
import pytest

from bolsterclamp.measure import MeasureError
from bolsterclamp import model_bench
from bolsterclamp.model_bench import BenchError, model_deck, transistor_deck
from bolsterclamp.model_fit import (FitError, edge_delay, error_pct, knee_line, plateau, read_result, secant,
                                    sense_pulse, shifted_bits)
from bolsterclamp.selftest_bench import window

PERIOD = 20e-9


# clamp line

def test_knee_line_known_answer():
    v0, r = knee_line([0.6, 1.2], [1.7 + 1.25 * 0.6, 1.7 + 1.25 * 1.2])
    assert v0 == pytest.approx(1.7)
    assert r == pytest.approx(1.25)


def test_knee_line_other_clamp():
    v0, r = knee_line([0.6, 1.2], [2.0 + 0.6 * 0.6, 2.0 + 0.6 * 1.2])
    assert (v0, r) == (pytest.approx(2.0), pytest.approx(0.6))


def test_knee_line_refuses_swapped_currents():
    with pytest.raises(FitError):
        knee_line([1.2, 0.6], [3.2, 2.45])


def test_knee_line_refuses_falling_voltage():
    with pytest.raises(FitError):
        knee_line([0.6, 1.2], [3.2, 2.45])


def test_knee_line_refuses_nan():
    with pytest.raises(FitError):
        knee_line([0.6, 1.2], [math.nan, 3.2])


def test_plateau_mean():
    t = np.linspace(0, 1e-6, 1001)
    y = np.where(t < 0.5e-6, 2.45, 3.2)
    assert plateau(t, y, 0.3e-6, 0.4e-6) == pytest.approx(2.45)
    assert plateau(t, y, 0.7e-6, 0.8e-6) == pytest.approx(3.2)


def test_plateau_outside_run_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        plateau(t, np.ones_like(t), 0.9e-6, 1.2e-6)


# turn-on delay

def _edge(delay, top):
    t = np.linspace(0, 50e-9, 5001)
    rail = np.clip((t - 10e-9) / 5e-9, 0, 1) * 3.3
    gate = np.clip((t - 10e-9 - delay) / 1e-9, 0, 1) * top
    return t, rail, gate


def test_edge_delay_known_answer():
    t, rail, gate = _edge(4e-9, 1.6)
    # rail at half at 12.5 ns, gate at half at 14.5 ns
    assert edge_delay(t, rail, gate, 1.65) == pytest.approx(2e-9, abs=0.02e-9)


def test_edge_delay_tells_twice_the_delay():
    t, rail, gate = _edge(8e-9, 1.6)
    assert edge_delay(t, rail, gate, 1.65) == pytest.approx(6e-9, abs=0.02e-9)


def test_edge_delay_may_lead():
    t, rail, gate = _edge(1e-9, 1.6)
    assert edge_delay(t, rail, gate, 1.65) == pytest.approx(-1e-9, abs=0.02e-9)


def test_edge_delay_flat_response_fails():
    t, rail, _ = _edge(4e-9, 1.6)
    with pytest.raises(MeasureError):
        edge_delay(t, rail, np.zeros_like(t), 1.65)


# kick's sense pulse

def _kick(delay, width):
    t = np.linspace(25e-6, 40e-6, 150001)
    kick = np.where((t >= 30e-6) & (t < 30.2e-6), 1.8, 0.0)
    sense = np.where((t >= 30e-6 + delay) & (t < 30e-6 + delay + width), 1.8, 0.0)
    return t, kick, sense


def test_sense_pulse_known_answer():
    t, kick, sense = _kick(10e-9, 1.7e-6)
    delay, width = sense_pulse(t, kick, sense, 0.9, 29e-6)
    assert delay == pytest.approx(10e-9, abs=0.2e-9)
    assert width == pytest.approx(1.7e-6, abs=0.2e-9)


def test_sense_pulse_other_answer():
    t, kick, sense = _kick(40e-9, 2.2e-6)
    delay, width = sense_pulse(t, kick, sense, 0.9, 29e-6)
    assert delay == pytest.approx(40e-9, abs=0.2e-9)
    assert width == pytest.approx(2.2e-6, abs=0.2e-9)


def test_sense_pulse_without_sense_fails():
    t, kick, _ = _kick(10e-9, 1.7e-6)
    with pytest.raises(MeasureError):
        sense_pulse(t, kick, np.zeros_like(t), 0.9, 29e-6)


# secant

def test_secant_finds_root():
    assert secant(lambda x: x * x - 4.0, 1.0, 1.2, 1e-9) == pytest.approx(2.0)


def test_secant_linear_one_step():
    assert secant(lambda x: 3.0 * x - 6e-9, 1e-9, 1.2e-9, 1e-15) == pytest.approx(2e-9)


def test_secant_stall_fails():
    with pytest.raises(FitError):
        secant(lambda x: 1.0, 1.0, 1.2, 1e-3)


def test_secant_out_of_steps_fails():
    with pytest.raises(FitError):
        secant(lambda x: x * x + 1.0, 1.0, 1.2, 1e-9, iterations=5)


# count decode

def _shifted(word, bits=9, first_edge=17.01e-6):
    t = np.arange(16e-6, 18e-6, 0.1e-9)
    phase = np.mod(t, PERIOD)
    clock = np.where(phase < PERIOD / 2, 1.8, 0.0)
    # the clock rises at every multiple of the period
    edges = np.arange(math.ceil(first_edge / PERIOD), math.ceil(first_edge / PERIOD) + bits) * PERIOD
    shift = np.where((t > edges[0] - PERIOD / 2) & (t < edges[-1] + PERIOD / 2), 1.8, 0.0)
    data = np.zeros_like(t)
    for index, edge in enumerate(edges):
        value = (word >> (bits - 1 - index)) & 1
        # each bit holds from just after the edge before it
        data[(t >= edge - PERIOD + 1e-9) & (t < edge + 1e-9)] = 1.8 * value
    return t, clock, shift, data


@pytest.mark.parametrize("passed, count", [(1, 85), (0, 170), (1, 255), (0, 0)])
def test_count_decode_known_answer(passed, count):
    t, clock, shift, data = _shifted((passed << 8) | count)
    bits = shifted_bits(t, clock, shift, data, 0.9)
    assert read_result(bits) == (count, passed)


def test_count_decode_bit_order():
    # 0b0_0000_0001 and 0b0_1000_0000 must not read alike
    t, clock, shift, data = _shifted(1)
    assert read_result(shifted_bits(t, clock, shift, data, 0.9)) == (1, 0)
    t, clock, shift, data = _shifted(128)
    assert read_result(shifted_bits(t, clock, shift, data, 0.9)) == (128, 0)


def test_count_decode_short_read_fails():
    t, clock, shift, data = _shifted(85, bits=8)
    with pytest.raises(FitError):
        read_result(shifted_bits(t, clock, shift, data, 0.9))


def test_error_pct():
    assert error_pct(1.72, 1.6) == pytest.approx(7.5)
    assert error_pct(1.6, 1.72) == pytest.approx(6.976744, rel=1e-6)
    with pytest.raises(FitError):
        error_pct(1.0, 0.0)


# decks

def _project(tmp_path, dut):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "zap.sp").write_text(
        "* zap\n.include spice/bolsterclamp.spice\n.include spice/clamp_stack.spice\n"
        f"{dut}\n.control\ntran 1n 1u\n.endc\n.end\n")
    return "benches/zap.sp"


def test_transistor_deck_takes_cells_from_the_netlist(tmp_path):
    source = _project(tmp_path, "XDUT vddio 0 vccd kick sense bolsterclamp")
    text = transistor_deck(source, "/h/header.spice", "/h/cells.spice", tmp_path)
    lines = text.splitlines()
    assert lines[:3] == ["* zap", '.include "/h/header.spice"', '.include "/h/cells.spice"']
    assert f'.include "{tmp_path}/spice/bolsterclamp.spice"' in lines
    assert not any("clamp_stack.spice" in line for line in lines)


def test_model_deck_swaps_the_clamp(tmp_path):
    source = _project(tmp_path, "XDUT vddio 0 vccd kick sense bolsterclamp")
    text = model_deck(source, "/m/bc.osdi", {"vdd": 3.3, "vcore": 1.8, "model": {"v0": 1.7}}, tmp_path)
    assert "NDUT vddio 0 kick sense vccd bcfit" in text
    assert ".model bcfit bolsterclamp v0=1.7" in text
    assert ".control\npre_osdi /m/bc.osdi" in text
    assert ".include" not in text


def test_model_deck_without_clamp_fails(tmp_path):
    source = _project(tmp_path, "XOTHER vddio 0 other")
    with pytest.raises(BenchError):
        model_deck(source, "/m/bc.osdi", {"vdd": 3.3, "vcore": 1.8, "model": {}}, tmp_path)


def test_tester_stimulus_shift_spans_nine_edges():
    text = model_bench.tester_stimulus(1.8, [(12e-6, 13e-6)], 17e-6)
    shift = next(line for line in text.splitlines() if line.startswith("VSHIFT"))
    values = [float(x) for x in shift[shift.index("(") + 1:-1].split()]
    rise, fall = values[2], values[6]
    assert fall - rise == pytest.approx(9 * PERIOD)
    # half a period ahead of a clock edge
    assert (rise / PERIOD) % 1 == pytest.approx(0.5, abs=1e-6)


def test_window_read_from_the_logic(tmp_path):
    rtl = tmp_path / "selftest.sv"
    rtl.write_text("parameter int WINDOW_LO      = 55,\n    parameter int WINDOW_HI = 148\n")
    assert window(rtl) == (55, 148)
    rtl.write_text("parameter int WINDOW_LO = 55\n")
    with pytest.raises(BenchError):
        window(rtl)


# figures read back from a bench log for the plots

def test_printed_value(tmp_path):
    from bolsterclamp.plots import printed
    log = tmp_path / "command.log"
    log.write_text("count_error_pct = 1.08\ncount = 85\ncount_pass = 1\n")
    assert printed(log, "count") == 85
    assert printed(log, "count_error_pct") == pytest.approx(1.08)


def test_printed_missing_or_twice_fails(tmp_path):
    from bolsterclamp.plots import printed
    log = tmp_path / "command.log"
    log.write_text("count = 85\ncount = 86\n")
    with pytest.raises(ValueError):
        printed(log, "count")
    with pytest.raises(ValueError):
        printed(log, "on_time_us")
