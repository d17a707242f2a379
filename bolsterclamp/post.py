"""Bench figures for sign-off: python3 -m bolsterclamp.post BENCH."""

import argparse
import math
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from .measure import (MeasureError, average, count_pulses, crossing, crossings, first_reach, half_swing_on_time,
                      peak, window, worst)
from .rawfile import RawFileError, read_raw
from .stress import NetlistError, max_stress, mos_instances

RAIL = "v(vddio)"
PIN_CURRENT = "i(vpin)"
VX = "v(xdut.vx)"
VMID = "v(xdut.vmid)"
LOWER_GATE = "v(xdut.glow)"
UPPER_GATE = "v(xdut.ghi)"
DETECTOR_IN = "v(xdut.det)"
DETECTOR_OUT = "v(xdut.xcore.pulse)"
PAD = "v(pad)"
PAD_CURRENT = "i(vpad)"
STACK_VMID = "v(vmid)"

# the test port's core side in every whole-clamp bench: VCCD, TEST_KICK, TRIG_SENSE, the sense buffer's
# mid node and the rail-down detector's output, which swings from VSS to VCCD
PORT = "xdut.xport."
SENSE_NODE = "xdut.xport.sb"
RAIL_DOWN_NODE = "xdut.xport.vxlow"
CORE_SIDE_NETS = {"vccd", "kick", "sense", SENSE_NODE, RAIL_DOWN_NODE}


class PostError(Exception):
    pass


class Report:
    def __init__(self):
        self.figures = {}
        self.lines = []

    def figure(self, name, value):
        value = float(value)
        if not math.isfinite(value):
            raise PostError(f"{name} came out as {value}")
        self.figures[name] = value
        self.lines.append(f"{name} = {value!r}")

    def note(self, text):
        self.lines.append(text)


def _case(name):
    return Path(name).stem


def _load(folder, name):
    return read_raw(Path(folder) / name)


def _last(waves, span):
    start = waves.time[-1] - span
    if start < waves.time[0]:
        raise PostError(f"{waves.source}: run is shorter than the {span * 1e6:g} us window")
    return start


@contextmanager
def _about(waves):
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{waves.source}: {error}") from None


def _each(cases, measure):
    results = {}
    for case, waves in cases.items():
        with _about(waves):
            results[case] = measure(waves)
    return results


def _stress(report, cases, instances, start=None, name="max_stress_v", label="worst stress"):
    results = _each(cases, lambda waves: max_stress(waves, instances, start=start))
    case, _ = worst({case: result[0] for case, result in results.items()})
    value, device, kind = results[case]
    report.figure(name, value)
    where = f" in {case}" if len(cases) > 1 else ""
    report.note(f"{label}: {device} {kind}{where}")


def _clamp_and_trigger(instances):
    """Every device but the test port's core side, which runs from VCCD and is judged by the rows alone.
    A port whose core side cannot be found (its nets renamed) is an error, never a pass."""
    port = [device for device in instances if device.path.startswith(PORT)]
    core_side = [device for device in port
                 if CORE_SIDE_NETS & {device.drain, device.gate, device.source, device.bulk}]
    if port and not any(SENSE_NODE in (device.drain, device.gate) for device in core_side):
        raise PostError(f"no test port device has its drain or gate on {SENSE_NODE}: the core side cannot be told apart")
    return [device for device in instances if device not in core_side]


def _margin(report, cases, instances):
    _stress(report, cases, _clamp_and_trigger(instances), name="clamp_trigger_stress_v",
            label="worst clamp or trigger stress")


def _firings(t, gate):
    return count_pulses(t, gate, 0.5 * np.max(gate))


def _split(waves):
    return waves[VX] - 0.5 * waves[RAIL]


# bench figures

def zap(bench, folder, root):
    report = Report()
    waves = _load(folder, bench["raw"])
    t = waves.time
    rail = waves[RAIL]
    current = waves[PIN_CURRENT]
    vx = waves[VX]
    level = bench["rail_level_v"]

    with _about(waves):
        report.figure("peak_rail_v", peak(t, rail)[0])

        rail_up = crossing(t, rail, level, "rise")
        clamp_on = first_reach(t, current, bench["clamp_current_a"])
        report.figure("turn_on_ns", (clamp_on - rail_up) * 1e9)

        high = rail >= level
        if not np.any(high):
            raise MeasureError(f"rail never reaches {level} V for the VX ratio")
        ratio = vx[high] / rail[high]
        report.figure("vx_ratio_min", np.min(ratio))
        report.figure("vx_ratio_max", np.max(ratio))

    _stress(report, {_case(bench["raw"]): waves}, mos_instances(folder, root))
    return report


def ontime(bench, folder, root):
    report = Report()
    waves = _load(folder, bench["raw"])
    with _about(waves):
        report.figure("on_time_us", half_swing_on_time(waves.time, waves[LOWER_GATE]) * 1e6)
    return report


def kick(bench, folder, root):
    report = Report()
    waves = _load(folder, bench["raw"])
    t = waves.time
    gate = waves[LOWER_GATE]

    with _about(waves):
        report.figure("on_time_us", half_swing_on_time(t, gate) * 1e6)
    instances = mos_instances(folder, root)
    _stress(report, {_case(bench["raw"]): waves}, instances)
    _margin(report, {_case(bench["raw"]): waves}, instances)

    pulses = _firings(t, gate)
    if pulses < 1:
        raise MeasureError(f"{waves.source}: the clamp never fired")
    report.figure("retriggers", pulses - 1)

    # mid node and VX split from the kick on, through the firing and its release
    start = bench["kick_start_s"]
    split = _split(waves)
    with _about(waves):
        report.figure("vmid_offset_v", peak(t, np.abs(waves[VMID] - waves[VX]), start=start)[0])
        report.figure("vx_split_v", peak(t, np.abs(split), start=start)[0])

    # what the firing leaves on VX once the rail has settled, against its level before the kick
    report.figure("vx_return_v", abs(split[-1] - np.interp(start, t, split)))

    with _about(waves):
        _release(report, bench, waves)

    # TEST_KICK held high: the injection must end by itself and the clamp let go
    held = _load(folder, bench["held"])
    with _about(held):
        late, _ = peak(held.time, held[PIN_CURRENT], start=bench["held_release_s"])
    report.figure("held_late_clamp_ma", late * 1e3)
    return report


def _fall(t, swing, start, lead):
    """90 to 10% of a gate's fall after start, its swing read lead before the fall's midpoint."""
    high = float(np.max(window(t, swing, start)[1]))
    if high <= 0:
        raise MeasureError("the gate never rises")
    middle = crossing(t, swing, 0.5 * high, "fall", after=start)
    level = float(np.interp(middle - lead, t, swing))
    top = crossing(t, swing, 0.9 * level, "fall", after=middle - lead)
    bottom = crossing(t, swing, 0.1 * level, "fall", after=top)
    return top, bottom


def _release(report, bench, waves):
    """The gates' fall times, the rail's overshoot and VMID's return to VX at the release of a kick."""
    t = waves.time
    start, lead = bench["kick_start_s"], bench["release_lead_s"]
    glow_top, glow_down = _fall(t, waves[LOWER_GATE], start, lead)
    ghi_top, ghi_down = _fall(t, waves[UPPER_GATE] - waves[VX], start, lead)
    report.figure("glow_fall_ns", (glow_down - glow_top) * 1e9)
    report.figure("ghi_fall_ns", (ghi_down - ghi_top) * 1e9)

    # above the rail's settled level, the run's last point, from the first gate's fall on
    rail = waves[RAIL]
    report.figure("release_overshoot_v", peak(t, rail, start=min(glow_top, ghi_top))[0] - rail[-1])

    # VMID against VX from a set time after both gates are down to the end of the run
    settled = max(glow_down, ghi_down) + bench["settle_s"]
    if settled > t[-1]:
        raise MeasureError(f"the run ends before {settled * 1e6:g} us, where VMID must be back on VX")
    report.figure("release_vmid_v", peak(t, np.abs(waves[VMID] - waves[VX]), start=settled)[0])


def repeat_kick(bench, folder, root):
    report = Report()
    waves = _load(folder, bench["raw"])
    t = waves.time
    gate = waves[LOWER_GATE]
    start, interval, kicks = bench["kick_start_s"], bench["interval_s"], bench["kicks"]

    firings = _firings(t, gate)
    if firings != kicks:
        raise MeasureError(f"{waves.source}: {kicks} kicks fired the clamp {firings} times")
    instances = mos_instances(folder, root)
    _stress(report, {_case(bench["raw"]): waves}, instances)
    _margin(report, {_case(bench["raw"]): waves}, instances)

    # VX against half the rail just before each kick, and after the last one has settled
    split = _split(waves)
    before = [start + k * interval - bench["settle_s"] for k in range(kicks + 1)]
    if before[-1] > t[-1]:
        raise PostError(f"{waves.source}: run ends before the last kick has settled")
    levels = np.interp(before, t, split)
    report.figure("vx_drift_v", np.max(np.abs(levels - levels[0])))
    with _about(waves):
        report.figure("vx_split_v", peak(t, np.abs(split), start=start)[0])
    return report


def _step_answer(t, offset, edge, span, before):
    # largest move of the offset from its level just before the edge, and how far it turns
    # back from its furthest point on the way (zero for a monotone, unringing answer)
    level = np.interp(edge - before, t, offset)
    _, values = window(t, offset - level, edge, edge + span)
    deviation = values[int(np.argmax(np.abs(values)))]
    if deviation == 0:
        raise MeasureError(f"no answer to the step at {edge * 1e6:g} us")
    along = values * np.sign(deviation)
    ring = np.max(np.maximum.accumulate(along) - along)
    return deviation, ring


def vmid_step(bench, folder, root):
    report = Report()
    waves = _load(folder, bench["raw"])
    t = waves.time
    offset = waves[VMID] - waves[VX]
    if np.min(waves[LOWER_GATE][(t >= bench["edges_s"][0]) & (t <= bench["edges_s"][-1] + bench["span_s"])]) < 0.5:
        raise MeasureError(f"{waves.source}: the clamp is not on through both steps")

    with _about(waves):
        answers = [_step_answer(t, offset, edge, bench["span_s"], bench["before_s"]) for edge in bench["edges_s"]]
    up, down = answers
    report.figure("vmid_step_up_mv", up[0] * 1e3)
    report.figure("vmid_step_down_mv", down[0] * 1e3)
    report.figure("vmid_ring_mv", max(up[1], down[1]) * 1e3)
    return report


def steady(bench, folder, root):
    report = Report()
    waves = _load(folder, bench["raw"])
    start = _last(waves, bench["window_s"])
    _stress(report, {_case(bench["raw"]): waves}, mos_instances(folder, root), start=start)

    # ladder split on the settled rail, for the mismatch spread
    late = waves.time >= start
    ratio = waves[VX][late] / waves[RAIL][late]
    report.figure("vx_ratio_min", np.min(ratio))
    report.figure("vx_ratio_max", np.max(ratio))
    return report


def hotplug(bench, folder, root):
    report = Report()

    plug = {_case(name): _load(folder, name) for name in bench["plug"]}
    peaks = _each(plug, lambda waves: peak(waves.time, waves[PIN_CURRENT])[0])
    case, value = worst(peaks)
    report.figure("peak_clamp_ma", value * 1e3)
    report.note(f"worst plug case: {case}")

    _stress(report, plug, mos_instances(folder, root))
    _rest(report, plug)

    # how near the plug comes to tripping the detector: DET's lag behind the rail, and how far
    # the detector's output leaves VX
    lags = _each(plug, lambda waves: peak(waves.time, waves[RAIL] - waves[DETECTOR_IN])[0])
    report.figure("det_lag_v", worst(lags)[1])
    rises = _each(plug, lambda waves: peak(waves.time, waves[DETECTOR_OUT] - waves[VX])[0])
    report.figure("pulse_rise_v", worst(rises)[1])

    # the rail settles before the core supply ramps, so the plug current is left out
    start = bench["core_ramp_start_s"]
    ramps = {_case(name): _load(folder, name) for name in bench["core_ramp"]}
    peaks = _each(ramps, lambda waves: peak(waves.time, waves[PIN_CURRENT], start=start)[0])
    case, value = worst(peaks)
    report.figure("core_sequence_clamp_ma", value * 1e3)
    report.note(f"worst core ramp case: {case}")
    return report


def _retriggers(waves):
    level = 0.5 * np.max(waves[VX])
    if level <= 0:
        raise MeasureError("VX never rises")
    pulses = count_pulses(waves.time, waves[LOWER_GATE], level)
    return max(pulses - 1, 0)


def ramp(bench, folder, root):
    report = Report()
    cases = {_case(name): _load(folder, name) for name in bench["raw"]}
    release = bench["ramp_end_s"] + bench["release_s"]

    late = _each(cases, lambda waves: peak(waves.time, waves[PIN_CURRENT], start=release)[0])
    case, value = worst(late)
    report.figure("late_clamp_ma", value * 1e3)
    report.note(f"worst late current case: {case}")

    # a fast ramp may fire the clamp once, and only later pulses are retriggers
    case, value = worst(_each(cases, _retriggers))
    report.figure("retriggers", value)
    report.note(f"worst retrigger case: {case}")

    instances = mos_instances(folder, root)
    _stress(report, cases, instances)
    if bench.get("margin"):
        _margin(report, cases, instances)

    if "after_release_s" in bench:
        _after_release(report, bench, cases)
    if bench.get("rest"):
        _rest(report, cases)
    return report


def _rest(report, cases):
    """How far the held gates and the mid-node move from their rest levels while the rail ramps."""
    def signed_largest(values):
        index = int(np.argmax(np.abs(values)))
        return float(values[index])

    measures = {
        "rest_vmid_v": lambda waves: signed_largest(waves[VMID] - waves[VX]),
        "rest_ghi_v": lambda waves: signed_largest(waves[UPPER_GATE] - waves[VX]),
        "rest_glow_v": lambda waves: float(np.max(waves[LOWER_GATE])),
    }
    for name, measure in measures.items():
        _largest(report, name, _each(cases, measure))


def _largest(report, name, values):
    """The case whose figure is largest in size, printed with its sign."""
    case = max(values, key=lambda key: abs(values[key]))
    report.figure(name, values[case])
    report.note(f"largest {name} in {case}")


def _release_time(waves, ramp_end):
    """The power-up firing's release: GLOW's first fall through half its swing after the ramp.
    A run in which the clamp never fires has no release; its rest state is read from the ramp's end."""
    t = waves.time
    gate = waves[LOWER_GATE]
    level = 0.5 * np.max(waves[VX])
    falls = crossings(t, gate, level, "fall")
    falls = falls[falls >= ramp_end]
    if np.max(gate) < level or falls.size == 0:
        return ramp_end, False
    return float(falls[0]), True


def _after_release(report, bench, cases):
    """GHI - VX and VX - VDDIO/2 a set time after the release, the rest state that the holds restore."""
    offsets = {}
    splits = {}
    for case, waves in cases.items():
        with _about(waves):
            release, fired = _release_time(waves, bench["ramp_end_s"])
            at = release + bench["after_release_s"]
            if at > waves.time[-1]:
                raise MeasureError(f"the run ends before {at * 1e6:g} us, where the rest state is read")
            offsets[case] = float(np.interp(at, waves.time, waves[UPPER_GATE] - waves[VX]))
            splits[case] = float(np.interp(at, waves.time, _split(waves)))
            how = "release" if fired else "ramp's end (no firing)"
            report.note(f"{case}: read at {at * 1e6:.4g} us, {bench['after_release_s'] * 1e6:g} us after the {how}")
    _largest(report, "release_ghi_offset_v", offsets)
    _largest(report, "release_vx_split_v", splits)


def powerdown(bench, folder, root):
    report = Report()
    waves = _load(folder, bench["raw"])
    start = bench["fall_start_s"]
    if waves.time[-1] < start + bench["after_s"] - 1e-9:
        raise PostError(f"{waves.source}: run ends before {(start + bench['after_s']) * 1e6:g} us")
    _stress(report, {_case(bench["raw"]): waves}, mos_instances(folder, root), start=start)
    with _about(waves):
        report.figure("glow_low_v", -peak(waves.time, -waves[LOWER_GATE], start=start)[0])
    return report


def static(bench, folder, root):
    report = Report()
    waves = _load(folder, bench["raw"])
    start = _last(waves, bench["window_s"])
    with _about(waves):
        report.figure("idd_ua", average(waves.time, waves[PIN_CURRENT], start, waves.time[-1]) * 1e6)
    return report


def port_kick(bench, folder, root):
    report = Report()
    waves = _load(folder, bench["raw"])
    t = waves.time
    vx = waves["v(vx)"]
    middle = 0.5 * (vx + waves["v(vddio)"])

    with _about(waves):
        # INV1's trip above VX, from the copy whose input creeps up
        at = crossing(t, waves["v(trip_out)"] - middle, 0.0, "fall")
        trip = float(np.interp(at, t, waves["v(trip_in)"] - vx))
        report.figure("trip_v", trip)

        # DET below the trip, from the kick's edge
        kick = waves["v(kick)"]
        edge = crossing(t, kick, 0.5 * np.max(kick), "rise")
        below = waves["v(det)"] - vx - trip
        fall = crossing(t, below, 0.0, "fall", after=edge)
        rise = crossing(t, below, 0.0, "rise", after=fall)
        report.figure("kick_delay_ns", (fall - edge) * 1e9)
        report.figure("inject_ns", (rise - fall) * 1e9)

        # GLOW to TRIG_SENSE, both edges
        glow, sense = waves["v(glow)"], waves["v(sense)"]
        glow_level, sense_level = 0.5 * np.max(glow), 0.5 * np.max(waves["v(vccd)"])
        for edge in ("rise", "fall"):
            start = crossing(t, glow, glow_level, edge)
            report.figure(f"sense_{edge}_ns", (crossing(t, sense, sense_level, edge, after=start) - start) * 1e9)
    return report


def pad_cap(bench, folder, root):
    report = Report()
    waves = _load(folder, bench["raw"])
    t = waves.time
    current = waves[PAD_CURRENT]
    edge = bench["step_s"]
    start, end = edge - bench["before_s"], edge + bench["after_s"]
    step = np.interp(end, t, waves[PAD]) - np.interp(start, t, waves[PAD])
    if abs(step) < 1e-3:
        raise PostError(f"{waves.source}: PAD moves {step * 1e3:.3g} mV, no step to read")

    # charge drawn over the step, less the current that flowed before it
    with _about(waves):
        leak = average(t, current, start, edge)
        charge = (average(t, current, edge, end) - leak) * (end - edge)
    report.figure("pad_ff", -charge / step * 1e15)
    return report


def pad_zap(bench, folder, root):
    report = Report()
    cases = {}
    for mode, (name, grounded, sign) in bench["modes"].items():
        waves = _load(folder, name)
        pad = waves[PAD] if grounded is None else waves[PAD] - waves[grounded]
        with _about(waves):
            # the largest swing must have the mode's polarity, or the deck's alters are out of step
            index = int(np.argmax(np.abs(pad)))
            if np.sign(pad[index]) != sign:
                raise MeasureError(f"PAD swings {pad[index]:+.3g} V, the wrong way for mode {mode}")
            report.figure(f"{mode}_peak_v", abs(pad[index]))
            report.figure(f"{mode}_peak_a", peak(waves.time, np.abs(waves[PAD_CURRENT]))[0])
        cases[_case(name)] = waves
    _stress(report, cases, mos_instances(folder, root))
    return report


def machine_model(bench, folder, root):
    report = Report()
    waves = _load(folder, bench["raw"])
    t = waves.time
    rail = waves[RAIL]
    with _about(waves):
        report.figure("peak_rail_v", peak(t, rail)[0])
        report.figure("low_rail_v", -peak(t, -rail)[0])
        report.figure("peak_current_a", peak(t, np.abs(waves[PIN_CURRENT]))[0])
    _stress(report, {_case(bench["raw"]): waves}, mos_instances(folder, root))
    return report


def clamp_on(bench, folder, root):
    report = Report()
    waves = _load(folder, bench["raw"])
    t = waves.time
    start = _last(waves, bench["window_s"])
    rail = waves[RAIL]
    with _about(waves):
        report.figure("stack_v", average(t, rail, start, t[-1]))
        report.figure("vmid_split_v", average(t, waves[STACK_VMID] - 0.5 * rail, start, t[-1]))
    return report


ZAP = {"figures": zap, "raw": "hbm.raw", "rail_level_v": 2.0, "clamp_current_a": 1.15}
RAMP_FILES = ("ramp_core_on.raw", "ramp_core_off.raw")

BENCHES = {
    "hbm2k": dict(ZAP),
    "hbm3k": dict(ZAP),
    "ontime": {"figures": ontime, "raw": "ontime.raw"},
    "kick": {
        "figures": kick,
        "raw": "kick.raw",
        "held": "kick_held.raw",
        # TEST_KICK rises at 30 us in the deck, in both runs; the held one must let go 5 us later
        "kick_start_s": 30e-6,
        "held_release_s": 30e-6 + 5e-6,
        # a gate's swing is read 300 ns before its fall's midpoint, and VMID from 1 us after both are down
        "release_lead_s": 300e-9,
        "settle_s": 1e-6,
    },
    "repeat_kick": {
        "figures": repeat_kick,
        "raw": "repeat_kick.raw",
        # the deck's pulse source: first kick at 30 us, one each 300 us, ten in the run
        "kick_start_s": 30e-6,
        "interval_s": 300e-6,
        "kicks": 10,
        "settle_s": 0.5e-6,
    },
    "vmid_step": {
        "figures": vmid_step,
        "raw": "vmid_step.raw",
        # the deck's rail steps up 100 mV at 30.6 us and back at 30.9 us, inside the kick's on-time;
        # the answer is read over the first 20 ns, before the on-time's own slow drift sets in
        "edges_s": (30.6e-6, 30.9e-6),
        "span_s": 20e-9,
        "before_s": 5e-9,
    },
    "steady": {"figures": steady, "raw": "steady.raw", "window_s": 10e-6},
    "hotplug": {
        "figures": hotplug,
        "plug": ("hotplug_core_on.raw", "hotplug_core_off.raw"),
        "core_ramp": ("core_ramp_fast.raw", "core_ramp_slow.raw"),
        # the core ramp decks must hold the core supply off until this time, or its current is missed
        "core_ramp_start_s": 5e-6,
    },
    # ramp100 also reads the rest state 1 us after the release of the firing that the fast ramp starts
    "ramp100": {"figures": ramp, "raw": RAMP_FILES, "ramp_end_s": 1.1e-6, "release_s": 4e-6, "after_release_s": 1e-6,
                "margin": True},
    "startup": {"figures": ramp, "raw": RAMP_FILES, "ramp_end_s": 11e-6, "release_s": 4e-6, "rest": True},
    "slowramp": {"figures": ramp, "raw": RAMP_FILES, "ramp_end_s": 1010e-6, "release_s": 4e-6, "rest": True},
    # the deck's rail starts to fall at 30 us and is at 0 V by 40 us in the row's 10 us fall (31 us in a
    # 1 us fall); the run must last 10 us past the end of the 10 us fall
    "powerdown": {"figures": powerdown, "raw": "powerdown.raw", "fall_start_s": 30e-6, "after_s": 20e-6},
    "static": {"figures": static, "raw": "static.raw", "window_s": 10e-6},
    "port_kick": {"figures": port_kick, "raw": "port_kick.raw"},
    # the deck steps PAD up from 20 ps to 20.5 ps; the charge is read until 21.5 ps, against the current before
    "pad_cap": {"figures": pad_cap, "raw": "pad_cap.raw", "step_s": 20e-12, "before_s": 10e-12, "after_s": 1.5e-12},
    # each mode's file, the pin that the tester grounds (None for VSS, node 0) and PAD's polarity
    "pad_hbm": {
        "figures": pad_zap,
        "modes": {
            "ps": ("pad_ps.raw", None, 1),
            "ns": ("pad_ns.raw", None, -1),
            "pd": ("pad_pd.raw", RAIL, 1),
            "nd": ("pad_nd.raw", RAIL, -1),
        },
    },
    "mm": {"figures": machine_model, "raw": "mm.raw"},
    # the stack alone holds 1.33 A from 10 ns on; both figures are the average of the last 50 ns
    "clamp_on": {"figures": clamp_on, "raw": "clamp_on.raw", "window_s": 50e-9},
}


def run_bench(name, folder, root):
    if name not in BENCHES:
        raise PostError(f"unknown bench {name}")
    bench = BENCHES[name]
    return bench["figures"](bench, Path(folder), Path(root))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bolsterclamp.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        folder = Path(folder)
        if not folder.is_dir():
            raise PostError(f"SIGNOFF_DIR {folder} is not a folder")
        report = run_bench(arguments.bench, folder, Path.cwd())
    except (PostError, RawFileError, MeasureError, NetlistError) as error:
        print(f"post {arguments.bench}: {error}", file=sys.stderr)
        return 1

    for line in report.lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
