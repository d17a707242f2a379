"""Bench figures from synthetic raw files, in process and through the command line."""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from conftest import CASES, PROJECT, grid, pwl, write_raw

from bolsterclamp.measure import MeasureError
from bolsterclamp.post import BENCHES, PostError, run_bench
from bolsterclamp.rawfile import RawFileError

NS = 1e-9
US = 1e-6
MA = 1e-3
ROOT = CASES / "stress" / "root"


def bench_vectors(t, rail, current, vx, glow, vmid=None, gate=None, ghi=None):
    return {
        "time": t,
        "v(vddio)": rail,
        "i(vpin)": current,
        "v(xdut.vx)": vx,
        "v(xdut.glow)": glow,
        "v(xdut.ghi)": vx if ghi is None else ghi,
        "v(xdut.vmid)": 0.5 * rail if vmid is None else vmid,
        "v(xdut.xladder.gate)": np.zeros_like(t) if gate is None else gate,
    }


def pulses(t, starts, high=1.8, width=1.8 * US, edge=10 * NS):
    total = np.zeros_like(t)
    for start in starts:
        total += pwl(t, [(0, 0), (start, 0), (start + edge, high), (start + width, high),
                         (start + width + edge, 0), (t[-1], 0)])
    return total


def corners(*times):
    return [time for time in times if time > 0]


# zap

def zap_vectors():
    t = grid(200 * NS, 2001, corners(6 * NS, 8 * NS, 10 * NS, 12 * NS, 30 * NS))
    rail = pwl(t, [(0, 0), (10 * NS, 4.0), (30 * NS, 3.5), (200 * NS, 3.0)])
    current = pwl(t, [(0, 0), (6 * NS, 0), (8 * NS, 1.15), (12 * NS, 1.3), (200 * NS, 0.2)])

    # below 2 V the ratio is 0.9, which must stay out of the figures
    ratio = np.where(rail < 2.0, 0.9, np.where(rail < 3.0, 0.5, 0.45))
    return bench_vectors(t, rail, current, ratio * rail, np.ones_like(t), vmid=0.55 * rail,
                         gate=0.1 + 0 * t)


@pytest.mark.parametrize("bench", ["hbm2k", "hbm3k"])
def test_zap_figures(stress_case, bench):
    run_folder, root = stress_case
    write_raw(run_folder / "hbm.raw", zap_vectors())
    report = run_bench(bench, run_folder, root)

    assert report.figures["peak_rail_v"] == pytest.approx(4.0, abs=1e-9)
    assert report.figures["turn_on_ns"] == pytest.approx(3.0, abs=1e-6)
    assert report.figures["vx_ratio_min"] == pytest.approx(0.45, abs=1e-12)
    assert report.figures["vx_ratio_max"] == pytest.approx(0.5, abs=1e-12)
    assert report.figures["max_stress_v"] == pytest.approx(2.2, abs=1e-9)
    assert "worst stress: xdut.xladder.xmn2 vds" in report.lines


def test_zap_that_never_reaches_the_clamp_current(stress_case):
    run_folder, root = stress_case
    vectors = zap_vectors()
    vectors["i(vpin)"] = 0.5 * vectors["i(vpin)"]
    write_raw(run_folder / "hbm.raw", vectors)
    with pytest.raises(MeasureError):
        run_bench("hbm2k", run_folder, root)


# on-time and kick

def gate_bench(glow):
    # the ladder gate sits at 50 mV so that the ladder's Vds is its unique worst
    t = glow[0]
    # GHI swings by GLOW's swing above VX, as the two gates do when they track
    return bench_vectors(t, 3.3 + 0 * t, 0 * t, 3.0 + 0 * t, glow[1], vmid=3.1 + 0 * t, gate=0.05 + 0 * t,
                         ghi=3.0 + glow[1])


def gate_grid(stop=10 * US):
    return grid(stop, 1001, [1 * US, 1.01 * US, 2.8 * US, 2.81 * US, 5 * US, 5.01 * US, 6 * US, 6.01 * US])


def test_ontime(stress_case):
    run_folder, root = stress_case
    t = gate_grid()
    write_raw(run_folder / "ontime.raw", gate_bench((t, pulses(t, [1 * US]))))
    report = run_bench("ontime", run_folder, root)
    assert report.figures == {"on_time_us": pytest.approx(1.8, abs=1e-9)}


def kick_grid():
    # the deck's kick rises at 30 us, so the firing is placed after it
    return grid(40 * US, 2001, [31 * US, 31.01 * US, 32.8 * US, 32.81 * US, 35 * US, 35.01 * US, 36 * US, 36.01 * US])


def held_kick(run_folder, late_current):
    # clamp current of 1 A until 31 us, then late_current from 36 us on
    t = grid(40 * US, 2001, [31 * US, 31.01 * US, 36 * US, 36.01 * US])
    current = pwl(t, [(0, 0), (30 * US, 0), (30.01 * US, 1.0), (31 * US, 1.0), (31.01 * US, 0),
                      (36 * US, 0), (36.01 * US, late_current), (40 * US, late_current)])
    vectors = gate_bench((t, 0 * t))
    vectors["i(vpin)"] = current
    write_raw(run_folder / "kick_held.raw", vectors)


@pytest.mark.parametrize("second_pulse, expected", [(1.2, 1), (0.7, 0), (0.0, 0)])
def test_kick_retriggers(stress_case, second_pulse, expected):
    run_folder, root = stress_case
    t = kick_grid()
    glow = pulses(t, [31 * US]) + pulses(t, [35 * US], high=second_pulse, width=1 * US)
    write_raw(run_folder / "kick.raw", gate_bench((t, glow)))
    held_kick(run_folder, 0.0)
    report = run_bench("kick", run_folder, root)
    assert report.figures["on_time_us"] == pytest.approx(1.8, abs=1e-9)
    assert report.figures["retriggers"] == expected
    assert report.figures["max_stress_v"] == pytest.approx(3.1, abs=1e-9)
    assert "worst stress: xdut.xladder.xmn2 vds" in report.lines


@pytest.mark.parametrize("late, expected_ma", [(0.0, 0.0), (2e-3, 2.0), (-2e-3, 0.0)])
def test_held_kick_late_current(stress_case, late, expected_ma):
    run_folder, root = stress_case
    t = kick_grid()
    write_raw(run_folder / "kick.raw", gate_bench((t, pulses(t, [31 * US]))))
    held_kick(run_folder, late)
    report = run_bench("kick", run_folder, root)
    # the 1 A firing before 35 us stays out of the window
    assert report.figures["held_late_clamp_ma"] == pytest.approx(expected_ma, abs=1e-9)


def test_held_kick_file_missing(stress_case):
    run_folder, root = stress_case
    t = kick_grid()
    write_raw(run_folder / "kick.raw", gate_bench((t, pulses(t, [31 * US]))))
    with pytest.raises((RawFileError, PostError)):
        run_bench("kick", run_folder, root)


@pytest.mark.parametrize("dip_first", [True, False])
def test_kick_mid_node_and_split(stress_case, dip_first):
    # VMID dips 0.3 V below VX and rises 0.2 V above it, in either order; VX leaves the
    # half-rail point by 0.25 V once and by 0.4 V before the kick, which must stay out
    run_folder, root = stress_case
    t = grid(40 * US, 4001, [30 * US, 31 * US, 31.1 * US, 32 * US, 32.1 * US, 10 * US, 10.1 * US])
    first, second = (-0.3, 0.2) if dip_first else (0.2, -0.3)
    offset = pwl(t, [(0, 0), (31 * US, 0), (31.05 * US, first), (31.1 * US, 0),
                     (32 * US, 0), (32.05 * US, second), (32.1 * US, 0), (40 * US, 0)])
    rail = 3.3 + 0 * t
    split = pwl(t, [(0, 0), (10 * US, 0), (10.05 * US, 0.4), (10.1 * US, 0), (33 * US, 0),
                    (33.05 * US, -0.25), (33.1 * US, 0), (40 * US, 0)])
    vx = 1.65 + split
    glow = pulses(t, [30.5 * US])
    vectors = bench_vectors(t, rail, 0 * t, vx, glow, vmid=vx + offset, gate=0.05 + 0 * t, ghi=vx + glow)
    write_raw(run_folder / "kick.raw", vectors)
    held_kick(run_folder, 0.0)
    report = run_bench("kick", run_folder, root)
    assert report.figures["vmid_offset_v"] == pytest.approx(0.3, abs=1e-9)
    assert report.figures["vx_split_v"] == pytest.approx(0.25, abs=1e-9)
    assert report.figures["vx_return_v"] == pytest.approx(0.0, abs=1e-9)


def test_kick_leaves_vx_shifted(stress_case):
    run_folder, root = stress_case
    t = kick_grid()
    rail = 3.3 + 0 * t
    vx = 1.65 - pwl(t, [(0, 0), (31 * US, 0), (33 * US, 0.03), (40 * US, 0.03)])
    glow = pulses(t, [31 * US])
    vectors = bench_vectors(t, rail, 0 * t, vx, glow, vmid=vx, gate=0.05 + 0 * t, ghi=vx + glow)
    write_raw(run_folder / "kick.raw", vectors)
    held_kick(run_folder, 0.0)
    report = run_bench("kick", run_folder, root)
    assert report.figures["vx_return_v"] == pytest.approx(0.03, abs=1e-9)


# the kick's release

def release_vectors(ghi_first, glow_held=False, stop=40 * US):
    # GLOW falls from 1.8 V to 0 in 100 ns and GHI - VX in 200 ns, the two 50 ns apart in either order;
    # the rail overshoots by 0.12 V, and VMID is 50 mV off VX until 33.5 us, then 10 mV off
    glow_fall, ghi_fall = (32.85 * US, 32.8 * US) if ghi_first else (32.8 * US, 32.85 * US)
    marks = [31 * US, 31.01 * US, glow_fall, glow_fall + 100 * NS, ghi_fall, ghi_fall + 200 * NS,
             32.95 * US, 33.0 * US, 33.5 * US, 33.6 * US]
    t = grid(stop, 8001, [mark for mark in marks if mark < stop])
    end = stop if glow_held else glow_fall + 100 * NS
    glow = pwl(t, [(0, 0), (31 * US, 0), (31.01 * US, 1.8), (glow_fall, 1.8), (end, 1.8 if glow_held else 0),
                   (max(end, stop), 1.8 if glow_held else 0)])
    swing = pwl(t, [(0, 0), (31 * US, 0), (31.01 * US, 1.8), (ghi_fall, 1.8), (ghi_fall + 200 * NS, 0), (stop, 0)])
    rail = pwl(t, [(0, 3.3), (32.9 * US, 3.3), (32.95 * US, 3.42), (33.0 * US, 3.3), (stop, 3.3)])
    vx = 1.65 + 0 * t
    vmid = vx + pwl(t, [(0, 0), (31 * US, 0), (31.01 * US, 0.05), (33.5 * US, 0.05), (33.6 * US, 0.01), (stop, 0.01)])
    return bench_vectors(t, rail, 0 * t, vx, glow, vmid=vmid, gate=0.05 + 0 * t, ghi=vx + swing)


@pytest.mark.parametrize("ghi_first", [True, False])
def test_kick_release(stress_case, ghi_first):
    run_folder, root = stress_case
    write_raw(run_folder / "kick.raw", release_vectors(ghi_first))
    held_kick(run_folder, 0.0)
    report = run_bench("kick", run_folder, root)
    assert report.figures["glow_fall_ns"] == pytest.approx(80.0, abs=1e-6)
    assert report.figures["ghi_fall_ns"] == pytest.approx(160.0, abs=1e-6)
    assert report.figures["release_overshoot_v"] == pytest.approx(0.12, abs=1e-9)
    assert report.figures["release_vmid_v"] == pytest.approx(0.01, abs=1e-9)


def test_kick_release_that_never_ends(stress_case):
    run_folder, root = stress_case
    write_raw(run_folder / "kick.raw", release_vectors(False, glow_held=True))
    held_kick(run_folder, 0.0)
    with pytest.raises(MeasureError):
        run_bench("kick", run_folder, root)


def test_kick_run_too_short_for_the_mid_node(stress_case):
    run_folder, root = stress_case
    write_raw(run_folder / "kick.raw", release_vectors(False, stop=33.5 * US))
    held_kick(run_folder, 0.0)
    with pytest.raises(MeasureError, match="VMID must be back"):
        run_bench("kick", run_folder, root)


# clamp and trigger stress, without the test port's core side

def sense_port_case(tmp_path, sense_node="sb"):
    run_folder = tmp_path / "port"
    shutil.copytree(CASES / "stress" / "port", run_folder)
    deck = run_folder / "run.sp"
    deck.write_text(deck.read_text().replace(" sb ", f" {sense_node} "))
    return run_folder


def sense_port_vectors(sense, rail_down=0.0):
    # the port's kick switch sees 3.2 V from DET to VX; its sense buffer's mid node sits at `sense` and
    # the rail-down detector's output at `rail_down`
    t = kick_grid()
    vectors = gate_bench((t, pulses(t, [31 * US])))
    vectors.update({"v(vccd)": 1.8 + 0 * t, "v(kick)": 0 * t, "v(sense)": 0 * t,
                    "v(xdut.xport.sb)": sense + 0 * t, "v(xdut.xport.det)": 6.2 + 0 * t,
                    "v(xdut.xport.kinj)": 4.0 + 0 * t, "v(xdut.xport.vxlow)": rail_down + 0 * t})
    return vectors


@pytest.mark.parametrize("sense, rail_down, largest, device", [(3.5, 0.0, 3.5, "xdut.xport.xps1 vgd"),
                                                               (1.0, 0.0, 3.2, "xdut.xport.xnj vds"),
                                                               (1.0, 3.4, 3.4, "xdut.xport.xnv vds")])
def test_kick_clamp_and_trigger_stress(tmp_path, sense, rail_down, largest, device):
    run_folder = sense_port_case(tmp_path)
    write_raw(run_folder / "kick.raw", sense_port_vectors(sense, rail_down))
    held_kick(run_folder, 0.0)
    report = run_bench("kick", run_folder, ROOT)
    assert report.figures["max_stress_v"] == pytest.approx(largest, abs=1e-9)
    assert f"worst stress: {device}" in report.lines
    assert report.figures["clamp_trigger_stress_v"] == pytest.approx(3.2, abs=1e-9)
    assert "worst clamp or trigger stress: xdut.xport.xnj vds" in report.lines


def test_port_with_its_sense_node_renamed(tmp_path):
    run_folder = sense_port_case(tmp_path, sense_node="senseb")
    vectors = sense_port_vectors(1.0)
    vectors["v(xdut.xport.senseb)"] = vectors.pop("v(xdut.xport.sb)")
    write_raw(run_folder / "kick.raw", vectors)
    held_kick(run_folder, 0.0)
    with pytest.raises(PostError, match="core side"):
        run_bench("kick", run_folder, ROOT)


def test_kick_that_never_fires(stress_case):
    run_folder, root = stress_case
    t = kick_grid()
    write_raw(run_folder / "kick.raw", gate_bench((t, 0 * t)))
    with pytest.raises(MeasureError):
        run_bench("kick", run_folder, root)


# repeated kicks

def repeat_vectors(firings, drift):
    # ten kicks from 30 us, one each interval; VX steps down by drift after each firing
    bench = BENCHES["repeat_kick"]
    starts = [bench["kick_start_s"] + k * bench["interval_s"] + 1 * US for k in range(firings)]
    stop = bench["kick_start_s"] + 10 * bench["interval_s"]
    t = grid(stop, 20001, [time + offset for time in starts for offset in (0, 10 * NS, 1.8 * US, 1.81 * US)])
    rail = 3.6 + 0 * t
    vx = 1.8 - drift * sum(np.where(t > time + 2 * US, 1.0, 0.0) for time in starts)
    return bench_vectors(t, rail, 0 * t, vx, pulses(t, starts), vmid=vx, gate=0.05 + 0 * t)


def test_repeat_kick_drift(stress_case):
    run_folder, root = stress_case
    write_raw(run_folder / "repeat_kick.raw", repeat_vectors(10, 0.01))
    report = run_bench("repeat_kick", run_folder, root)
    # the level before the first kick against the one after the tenth
    assert report.figures["vx_drift_v"] == pytest.approx(0.1, abs=1e-9)
    assert report.figures["vx_split_v"] == pytest.approx(0.1, abs=1e-9)
    # rail less the lowest VX, after the last firing
    assert report.figures["max_stress_v"] == pytest.approx(1.9, abs=1e-9)
    assert "worst stress: xdut.xladder.xmp1 vgd" in report.lines


@pytest.mark.parametrize("firings", [9, 11])
def test_repeat_kick_counts_the_firings(stress_case, firings):
    run_folder, root = stress_case
    write_raw(run_folder / "repeat_kick.raw", repeat_vectors(firings, 0.0))
    with pytest.raises(MeasureError, match="fired the clamp"):
        run_bench("repeat_kick", run_folder, root)


# mid-node step

def step_vectors(up_answer, down_answer, glow_high=1.6):
    # VMID - VX jumps by up_answer at the first edge, rings back by a fifth of it, and
    # answers the second edge by down_answer
    bench = BENCHES["vmid_step"]
    first, second = bench["edges_s"]
    t = grid(31 * US, 6001, [first, first + 5 * NS, first + 10 * NS, second, second + 5 * NS, second + 30 * NS])
    rail = 3.3 + 0 * t
    vx = 1.65 + 0 * t
    offset = pwl(t, [(0, 0), (first, 0), (first + 5 * NS, up_answer), (first + 10 * NS, 0.8 * up_answer),
                     (second, 0.8 * up_answer), (second + 5 * NS, 0.8 * up_answer + down_answer),
                     (second + 30 * NS, 0.8 * up_answer + down_answer), (31 * US, 0)])
    return bench_vectors(t, rail, 0 * t, vx, glow_high + 0 * t, vmid=vx + offset)


def test_vmid_step_answers(stress_case):
    run_folder, root = stress_case
    write_raw(run_folder / "vmid_step.raw", step_vectors(0.005, -0.002))
    report = run_bench("vmid_step", run_folder, root)
    assert report.figures["vmid_step_up_mv"] == pytest.approx(5.0, abs=1e-6)
    assert report.figures["vmid_step_down_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert report.figures["vmid_ring_mv"] == pytest.approx(1.0, abs=1e-6)


def test_vmid_step_needs_the_clamp_on(stress_case):
    run_folder, root = stress_case
    write_raw(run_folder / "vmid_step.raw", step_vectors(0.005, -0.002, glow_high=0.2))
    with pytest.raises(MeasureError, match="not on"):
        run_bench("vmid_step", run_folder, root)


# steady

def steady_vectors(stop):
    t = grid(stop, 2001, [4.9 * US, 5 * US, 5.1 * US])
    vx = 1.9 + pwl(t, [(0, 0), (4.9 * US, 0), (5 * US, 1.1), (5.1 * US, 0), (stop, 0)])
    return bench_vectors(t, 3.3 + 0 * t, 1e-6 + 0 * t, vx, 0.05 + 0 * t, vmid=1.65 + 0 * t)


def test_steady_takes_the_last_10_us(stress_case):
    run_folder, root = stress_case
    write_raw(run_folder / "steady.raw", steady_vectors(20 * US))
    report = run_bench("steady", run_folder, root)
    assert report.figures["max_stress_v"] == pytest.approx(1.9, abs=1e-9)
    assert "worst stress: xdut.xbig vds" in report.lines


def test_steady_ladder_split(stress_case):
    # VX at 0.5 and 0.6 of the rail in the window, 0.9 before it
    run_folder, root = stress_case
    t = grid(20 * US, 2001, [9.9 * US, 10 * US, 14.9 * US, 15 * US, 15.1 * US])
    rail = 3.0 + 0 * t
    vx = rail * pwl(t, [(0, 0.9), (9.9 * US, 0.9), (10 * US, 0.5), (14.9 * US, 0.5), (15 * US, 0.6),
                        (15.1 * US, 0.5), (20 * US, 0.5)])
    write_raw(run_folder / "steady.raw", bench_vectors(t, rail, 0 * t, vx, 0 * t, vmid=vx))
    report = run_bench("steady", run_folder, root)
    assert report.figures["vx_ratio_min"] == pytest.approx(0.5, abs=1e-9)
    assert report.figures["vx_ratio_max"] == pytest.approx(0.6, abs=1e-9)


def test_steady_run_shorter_than_the_window(stress_case):
    run_folder, root = stress_case
    write_raw(run_folder / "steady.raw", steady_vectors(8 * US))
    with pytest.raises(PostError):
        run_bench("steady", run_folder, root)


# hot plug

def current_only(t, current, lag=0.0, rise=0.0, lift=0.0):
    # DET lags the rail, PULSE leaves VX and VMID rises above it, each by a bump at 1 us
    rail = 3.3 + 0 * t
    vx = 1.65 + 0 * t
    vectors = bench_vectors(t, rail, current, vx, 0 * t, vmid=vx + bump(t, 1 * US, lift), gate=0.05 + 0 * t)
    vectors["v(xdut.det)"] = rail - bump(t, 1 * US, lag)
    vectors["v(xdut.xcore.pulse)"] = vx + bump(t, 1 * US, rise)
    return vectors


def bump(t, at, height, half_width=0.05 * US):
    return pwl(t, [(0, 0), (at - half_width, 0), (at, height), (at + half_width, 0), (t[-1], 0)])


@pytest.mark.parametrize("swap", [False, True])
def test_hotplug_picks_the_worse_file(stress_case, swap):
    run_folder, root = stress_case
    t = grid(20 * US, 4001, np.arange(0.05, 20, 0.05) * US)

    plug = {"hotplug_core_on.raw": bump(t, 0.5 * US, 3 * MA), "hotplug_core_off.raw": bump(t, 0.7 * US, 4 * MA)}
    # the 9 mA plug transient lands before the 5 us window of the core ramps
    ramps = {"core_ramp_fast.raw": bump(t, 0.5 * US, 9 * MA) + bump(t, 6 * US, 1.5 * MA),
             "core_ramp_slow.raw": bump(t, 7 * US, 2 * MA)}
    if swap:
        plug = dict(zip(plug, reversed(plug.values())))
        ramps = dict(zip(ramps, reversed(ramps.values())))
    lags = {"hotplug_core_on.raw": (0.12, 0.01, 0.3), "hotplug_core_off.raw": (0.08, 0.03, 0.6)}
    for name, current in {**plug, **ramps}.items():
        write_raw(run_folder / name, current_only(t, current, *lags.get(name, (0.5, 0.5, 0.9))))

    report = run_bench("hotplug", run_folder, root)
    assert report.figures["peak_clamp_ma"] == pytest.approx(4.0, abs=1e-9)
    # the larger of each over the two plug files; the core ramps stay out
    assert report.figures["det_lag_v"] == pytest.approx(0.12, abs=1e-9)
    assert report.figures["pulse_rise_v"] == pytest.approx(0.03, abs=1e-9)
    # VMID's lift in the core-off plug; the core ramps' larger one stays out
    assert report.figures["max_stress_v"] == pytest.approx(2.25, abs=1e-9)
    assert "worst stress: xdut.xladder.xmn2 vds in hotplug_core_off" in report.lines
    assert report.figures["core_sequence_clamp_ma"] == pytest.approx(2.0, abs=1e-9)
    assert ("worst plug case: hotplug_core_on" if swap else "worst plug case: hotplug_core_off") in report.lines
    assert ("worst core ramp case: core_ramp_fast" if swap else "worst core ramp case: core_ramp_slow") in report.lines


def test_hotplug_with_a_missing_file(stress_case):
    run_folder, root = stress_case
    t = grid(20 * US, 101)
    for name in ("hotplug_core_on.raw", "hotplug_core_off.raw", "core_ramp_fast.raw"):
        write_raw(run_folder / name, current_only(t, 0 * t))
    with pytest.raises(RawFileError, match="core_ramp_slow.raw"):
        run_bench("hotplug", run_folder, root)


# supply ramps

def ramp_case(t, late_bumps, gate_starts, low_pulse_at=None, vx_bump=0.0):
    rail = pwl(t, [(0, 0), (1 * US, 0), (1.1 * US, 3.3), (t[-1], 3.3)])
    vx = pwl(t, [(0, 0), (1 * US, 0), (1.1 * US, 3.0), (t[-1], 3.0)]) + bump(t, 18 * US, vx_bump)
    current = bump(t, 1.05 * US, 20 * MA)
    for at, height in late_bumps:
        current = current + bump(t, at, height)
    glow = 0.05 + pulses(t, gate_starts, width=0.5 * US)
    if low_pulse_at is not None:
        glow = glow + pulses(t, [low_pulse_at], high=1.4, width=0.5 * US)
    vectors = bench_vectors(t, rail, current, vx, glow)
    # GHI 0.3 V above VX until 2.5 us, then 0.05 V below it
    vectors["v(xdut.ghi)"] = vx + pwl(t, [(0, 0.3), (2.5 * US, 0.3), (2.51 * US, -0.05), (t[-1], -0.05)])
    return vectors


def write_quiet_ramps(run_folder):
    """Both ramp files of a power-up that never fires the clamp."""
    t = grid(20 * US, 2001)
    for name in ("ramp_core_on.raw", "ramp_core_off.raw"):
        write_raw(run_folder / name, ramp_case(t, [], []))


def ramp_files(t):
    first = ramp_case(t, [(6 * US, 0.3 * MA), (16 * US, 0.25 * MA)], [1.1 * US], vx_bump=0.2)
    second = ramp_case(t, [(5.0 * US, 0.5 * MA), (8 * US, 0.2 * MA), (12 * US, 0.4 * MA)],
                       [1.1 * US, 7 * US, 9 * US], low_pulse_at=13 * US)
    return first, second


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("bench, late_ma, late_first", [("ramp100", 0.4, False), ("startup", 0.25, True)])
def test_ramp_picks_the_worse_file(stress_case, swap, bench, late_ma, late_first):
    run_folder, root = stress_case
    t = grid(20 * US, 4001, np.arange(0.05, 20, 0.05) * US)
    first, second = ramp_files(t)
    names = ["ramp_core_on", "ramp_core_off"]
    if swap:
        names.reverse()
    write_raw(run_folder / f"{names[0]}.raw", first)
    write_raw(run_folder / f"{names[1]}.raw", second)

    report = run_bench(bench, run_folder, root)
    assert report.figures["late_clamp_ma"] == pytest.approx(late_ma, abs=1e-6)
    assert f"worst late current case: {names[0] if late_first else names[1]}" in report.lines
    assert report.figures["retriggers"] == 2
    assert f"worst retrigger case: {names[1]}" in report.lines
    assert report.figures["max_stress_v"] == pytest.approx(3.2, abs=1e-9)
    assert f"worst stress: xdut.xbig vds in {names[0]}" in report.lines


def test_ramp_without_any_firing_counts_no_retriggers(stress_case):
    run_folder, root = stress_case
    write_quiet_ramps(run_folder)
    assert run_bench("ramp100", run_folder, root).figures["retriggers"] == 0


def test_ramp100_reads_the_rest_state_after_the_release(stress_case):
    run_folder, root = stress_case
    t = grid(20 * US, 4001, np.arange(0.05, 20, 0.05) * US)
    first, second = ramp_files(t)
    # the second file fires at 1.1 us and releases at 1.6 us, so it is read at 2.6 us; the first fires
    # at 3 us, releases at 3.5 us and is read at 4.5 us
    first["v(xdut.glow)"] = 0.05 + pulses(t, [3 * US], width=0.5 * US)
    first["v(xdut.vx)"] = 0.5 * first["v(vddio)"] + 0.01
    first["v(xdut.ghi)"] = first["v(xdut.vx)"] - 0.05
    second["v(xdut.vx)"] = 0.5 * second["v(vddio)"] - 0.04
    second["v(xdut.ghi)"] = second["v(xdut.vx)"] + 0.02
    write_raw(run_folder / "ramp_core_on.raw", first)
    write_raw(run_folder / "ramp_core_off.raw", second)
    report = run_bench("ramp100", run_folder, root)
    assert report.figures["release_ghi_offset_v"] == pytest.approx(-0.05, abs=1e-9)
    assert report.figures["release_vx_split_v"] == pytest.approx(-0.04, abs=1e-9)
    assert "largest release_vx_split_v in ramp_core_off" in report.lines
    assert any(line.startswith("ramp_core_on: read at 4.50") for line in report.lines)
    assert any(line.startswith("ramp_core_off: read at 2.60") for line in report.lines)


def test_ramp100_without_a_firing_reads_after_the_ramp(stress_case):
    run_folder, root = stress_case
    write_quiet_ramps(run_folder)
    report = run_bench("ramp100", run_folder, root)
    # read 1 us after the ramp's end at 1.1 us, where GHI is still 0.3 V above VX
    assert report.figures["release_ghi_offset_v"] == pytest.approx(0.3, abs=1e-9)
    assert any("after the ramp's end (no firing)" in line for line in report.lines)


def test_startup_prints_no_release_figures(stress_case):
    run_folder, root = stress_case
    write_quiet_ramps(run_folder)
    assert "release_ghi_offset_v" not in run_bench("startup", run_folder, root).figures


@pytest.mark.parametrize("bench", ["startup", "slowramp"])
def test_rest_state_figures(stress_case, bench):
    run_folder, root = stress_case
    stop = 1100 * US if bench == "slowramp" else 20 * US
    t = grid(stop, 4001, [at + shift for at in (5 * US, 6 * US, 7 * US) for shift in (-0.05 * US, 0, 0.05 * US)])
    first, second = (ramp_case(t, [], []) for _ in range(2))
    # VMID dips 0.15 V below VX in the first file and rises 0.1 V above it in the second; GHI
    # sits 0.3 V above VX in both until 2.5 us, and GLOW peaks at 0.25 V in the second
    first["v(xdut.vmid)"] = first["v(xdut.vx)"] - bump(t, 5 * US, 0.15)
    second["v(xdut.vmid)"] = second["v(xdut.vx)"] + bump(t, 6 * US, 0.1)
    second["v(xdut.glow)"] = 0.05 + bump(t, 7 * US, 0.2)
    write_raw(run_folder / "ramp_core_on.raw", first)
    write_raw(run_folder / "ramp_core_off.raw", second)
    report = run_bench(bench, run_folder, root)
    assert report.figures["rest_vmid_v"] == pytest.approx(-0.15, abs=1e-6)
    assert "largest rest_vmid_v in ramp_core_on" in report.lines
    assert report.figures["rest_ghi_v"] == pytest.approx(0.3, abs=1e-9)
    assert report.figures["rest_glow_v"] == pytest.approx(0.25, abs=1e-6)
    assert "largest rest_glow_v in ramp_core_off" in report.lines


def test_ramp100_prints_no_rest_figures(stress_case):
    run_folder, root = stress_case
    write_quiet_ramps(run_folder)
    assert "rest_vmid_v" not in run_bench("ramp100", run_folder, root).figures


def test_ramp_bench_ends():
    assert BENCHES["ramp100"]["ramp_end_s"] == pytest.approx(1.1 * US)
    assert BENCHES["startup"]["ramp_end_s"] == pytest.approx(11 * US)


# power-down

def powerdown_vectors(stop, dips):
    # VX sits at 3 V until the fall starts at 30 us, which the figures must leave out, then at 2 V; GLOW
    # dips to each of `dips` in turn after the start, and to -0.5 V before it
    t = grid(stop, 4001, [29 * US, 29.1 * US, 29.5 * US, 29.6 * US, 29.8 * US, 29.9 * US, 30 * US, 34 * US,
                          34.1 * US, 36 * US, 36.1 * US, 38 * US, 38.1 * US])
    rail = pwl(t, [(0, 3.3), (30 * US, 3.3), (40 * US, 0), (stop, 0)])
    vx = pwl(t, [(0, 3.0), (29.8 * US, 3.0), (29.9 * US, 2.0), (stop, 2.0)])
    glow = pwl(t, [(0, 0), (29 * US, 0), (29.1 * US, -0.5), (29.5 * US, -0.5), (29.6 * US, 0), (34 * US, 0),
                   (34.1 * US, dips[0]), (36 * US, dips[0]), (36.1 * US, 0), (38 * US, 0), (38.1 * US, dips[1]),
                   (stop, dips[1])])
    return bench_vectors(t, rail, 0 * t, vx, glow, gate=0.05 + 0 * t)


@pytest.mark.parametrize("dips", [(-0.3, -0.2), (-0.2, -0.3)])
def test_powerdown_figures(stress_case, dips):
    run_folder, root = stress_case
    write_raw(run_folder / "powerdown.raw", powerdown_vectors(50 * US, dips))
    report = run_bench("powerdown", run_folder, root)
    assert report.figures["glow_low_v"] == pytest.approx(-0.3, abs=1e-9)
    assert report.figures["max_stress_v"] == pytest.approx(2.3, abs=1e-9)
    assert "worst stress: xdut.xbig vgd" in report.lines


def test_powerdown_run_too_short(stress_case):
    run_folder, root = stress_case
    write_raw(run_folder / "powerdown.raw", powerdown_vectors(45 * US, (-0.3, -0.2)))
    with pytest.raises(PostError, match="run ends before"):
        run_bench("powerdown", run_folder, root)


def test_powerdown_truncated_raw_file(stress_case):
    run_folder, root = stress_case
    path = run_folder / "powerdown.raw"
    write_raw(path, powerdown_vectors(50 * US, (-0.3, -0.2)))
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(RawFileError):
        run_bench("powerdown", run_folder, root)


# static current

def test_static_average(stress_case):
    run_folder, root = stress_case
    t = grid(30 * US, 3001, [19.9 * US, 20 * US])
    current = pwl(t, [(0, 50e-6), (19.9 * US, 50e-6), (20 * US, 1e-6), (30 * US, 3e-6)])
    write_raw(run_folder / "static.raw", current_only(t, current))
    report = run_bench("static", run_folder, root)
    assert report.figures == {"idd_ua": pytest.approx(2.0, rel=1e-9)}


# pad zaps and machine model

def zap_case(t, pad, rail, current, vx, current_name="i(vpad)"):
    # one triangle at 15 ns on every trace; the ladder gate and GLOW sit at 50 mV so that
    # a VX bump makes xbig's Vds the unique worst
    return {
        "time": t,
        "v(pad)": bump(t, 15 * NS, pad, 10 * NS),
        current_name: bump(t, 15 * NS, current, 10 * NS),
        "v(vddio)": bump(t, 15 * NS, rail, 10 * NS),
        "v(xdut.vx)": bump(t, 15 * NS, vx, 10 * NS),
        "v(xdut.vmid)": bump(t, 15 * NS, 0.5 * rail, 10 * NS),
        "v(xdut.glow)": 0.05 + 0 * t,
        "v(xdut.xladder.gate)": 0.05 + 0 * t,
    }


# PAD, VDDIO, PAD current and VX at the peak of each mode; in PD and ND the tester grounds VDDIO,
# so PAD is read against it: 1.7 - (-0.5) and -2.2 - 3.0
PAD_MODES = {
    "pad_ps.raw": (5.0, 3.0, 1.3, 1.5),
    "pad_ns.raw": (-2.0, 0.0, -1.3, 0.0),
    "pad_pd.raw": (1.7, -0.5, 1.25, 0.0),
    "pad_nd.raw": (-2.2, 3.0, -1.28, 2.4),
}


def write_pad_modes(run_folder, modes=PAD_MODES):
    t = grid(2 * US, 2001, [5 * NS, 15 * NS, 25 * NS])
    for name, peaks in modes.items():
        write_raw(run_folder / name, zap_case(t, *peaks))


def test_pad_zap_figures(stress_case):
    run_folder, root = stress_case
    write_pad_modes(run_folder)
    report = run_bench("pad_hbm", run_folder, root)
    expected = {"ps_peak_v": 5.0, "ps_peak_a": 1.3, "ns_peak_v": 2.0, "ns_peak_a": 1.3, "pd_peak_v": 2.2,
                "pd_peak_a": 1.25, "nd_peak_v": 5.2, "nd_peak_a": 1.28, "max_stress_v": 2.4}
    assert report.figures == {name: pytest.approx(value, abs=1e-9) for name, value in expected.items()}
    assert "worst stress: xdut.xbig vds in pad_nd" in report.lines


def test_pad_zap_with_the_wrong_polarity(stress_case):
    # the NS file swings PAD positive, as it would if the deck's alters were out of step
    run_folder, root = stress_case
    write_pad_modes(run_folder, {**PAD_MODES, "pad_ns.raw": (2.0, 0.0, 1.3, 0.0)})
    with pytest.raises(MeasureError, match="wrong way for mode ns"):
        run_bench("pad_hbm", run_folder, root)


def test_machine_model_figures(stress_case):
    # the rail rings to 4.0 V, then 0.8 V below VSS, and the current to 3.3 A and back to -2.9 A
    run_folder, root = stress_case
    t = grid(1 * US, 2001, [5 * NS, 15 * NS, 25 * NS, 40 * NS, 50 * NS, 60 * NS])
    vectors = zap_case(t, 0.0, 4.0, 3.3, 2.5, current_name="i(vpin)")
    vectors["v(vddio)"] += bump(t, 50 * NS, -0.8, 10 * NS)
    vectors["i(vpin)"] += bump(t, 50 * NS, -2.9, 10 * NS)
    write_raw(run_folder / "mm.raw", vectors)
    report = run_bench("mm", run_folder, root)
    assert report.figures["peak_rail_v"] == pytest.approx(4.0, abs=1e-9)
    assert report.figures["low_rail_v"] == pytest.approx(-0.8, abs=1e-9)
    assert report.figures["peak_current_a"] == pytest.approx(3.3, abs=1e-9)
    assert report.figures["max_stress_v"] == pytest.approx(2.5, abs=1e-9)
    assert "worst stress: xdut.xbig vds" in report.lines


# command line

def run_cli(bench, signoff_dir=None, cwd=ROOT):
    env = dict(os.environ)
    env["PYTHONPATH"] = str(PROJECT)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "bolsterclamp.post", bench], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=60)


def figure_lines(stdout):
    return [line for line in stdout.splitlines() if "=" in line]


def test_cli_prints_figures(stress_case):
    run_folder, _ = stress_case
    write_raw(run_folder / "hbm.raw", zap_vectors())
    result = run_cli("hbm2k", run_folder)
    assert result.returncode == 0, result.stderr

    figures = {}
    for line in figure_lines(result.stdout):
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert list(figures) == ["peak_rail_v", "turn_on_ns", "vx_ratio_min", "vx_ratio_max", "max_stress_v"]
    assert figures["peak_rail_v"] == pytest.approx(4.0, abs=1e-9)
    assert "worst stress: xdut.xladder.xmn2 vds" in result.stdout.splitlines()


def test_cli_without_signoff_dir():
    result = run_cli("hbm2k")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert not figure_lines(result.stdout)


def test_cli_with_a_missing_raw_file(stress_case):
    run_folder, _ = stress_case
    result = run_cli("static", run_folder)
    assert result.returncode != 0
    assert "static.raw" in result.stderr
    assert not figure_lines(result.stdout)


def test_cli_with_a_garbled_raw_file(stress_case):
    run_folder, _ = stress_case
    path = write_raw(run_folder / "hbm.raw", zap_vectors())
    path.write_bytes(path.read_bytes()[:-100])
    result = run_cli("hbm2k", run_folder)
    assert result.returncode != 0
    assert not figure_lines(result.stdout)


def test_cli_with_a_failed_measurement(stress_case):
    run_folder, _ = stress_case
    t = gate_grid()
    write_raw(run_folder / "ontime.raw", gate_bench((t, pulses(t, [1 * US], width=20 * US))))
    result = run_cli("ontime", run_folder)
    assert result.returncode != 0
    assert "end of the run" in result.stderr


def test_cli_with_an_unknown_bench(stress_case):
    run_folder, _ = stress_case
    assert run_cli("hbm9k", run_folder).returncode != 0



# blocks alone

def test_clamp_on_reads_the_last_window(tmp_path):
    t = grid(200 * NS, 2001, [150 * NS])
    rail = pwl(t, [(0, 0), (100 * NS, 4.0), (150 * NS, 3.4), (200 * NS, 3.4)])
    write_raw(tmp_path / "clamp_on.raw", {"time": t, "v(vddio)": rail, "v(vmid)": 0.5 * rail + 0.02})
    figures = run_bench("clamp_on", tmp_path, ROOT).figures
    assert figures["stack_v"] == pytest.approx(3.4)
    assert figures["vmid_split_v"] == pytest.approx(0.02)


def port_vectors(inject=100 * NS):
    t = grid(2 * US, 20001, [500 * NS, 501 * NS, 510 * NS, 510 * NS + inject, 1000 * NS, 1001 * NS])
    vddio = 3.3 + 0 * t
    vx = 1.65 + 0 * t
    kick = pwl(t, [(0, 0), (500 * NS, 0), (501 * NS, 1.8), (t[-1], 1.8)])
    # DET rests at the rail and is pulled to VX from 8 ns after the kick, for the injection width
    det = vddio - pwl(t, [(0, 0), (508 * NS, 0), (510 * NS, 1.65), (510 * NS + inject, 1.65),
                          (512 * NS + inject, 0), (t[-1], 0)])
    # the INV1 copy: input creeps from VX to the rail, output flips at VX + 0.8 V
    trip_in = vx + pwl(t, [(0, 0), (t[-1], 1.65)])
    trip_out = np.where(trip_in - vx < 0.8, vddio, vx)
    glow = pwl(t, [(0, 0), (1000 * NS, 0), (1001 * NS, 1.65), (1500 * NS, 1.65), (1501 * NS, 0), (t[-1], 0)])
    sense = pwl(t, [(0, 0), (1001.5 * NS, 0), (1002 * NS, 1.8), (1501.5 * NS, 1.8), (1502 * NS, 0), (t[-1], 0)])
    return {"time": t, "v(vddio)": vddio, "v(vx)": vx, "v(kick)": kick, "v(det)": det,
            "v(trip_in)": trip_in, "v(trip_out)": trip_out, "v(glow)": glow, "v(sense)": sense,
            "v(vccd)": 1.8 + 0 * t}


def test_port_kick_figures(tmp_path):
    write_raw(tmp_path / "port_kick.raw", port_vectors())
    figures = run_bench("port_kick", tmp_path, ROOT).figures
    assert figures["trip_v"] == pytest.approx(0.8, abs=0.01)
    assert figures["inject_ns"] == pytest.approx(100, abs=2)
    assert 8 < figures["kick_delay_ns"] < 11
    assert 0.5 < figures["sense_rise_ns"] < 1.5
