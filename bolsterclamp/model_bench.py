"""Model bench: block runs on transistors, the fit, and the model's zap and self-test."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError, crossings, half_swing_on_time, peak
from .model_fit import (FitError, edge_delay, error_pct, knee_line, plateau, read_result, secant,
                        sense_pulse, shifted_bits)
from .rawfile import RawFileError, read_raw

CELLS = ("clamp_stack", "trigger_core", "test_port")
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)
WHOLE_CLAMP = re.compile(r"^XDUT\s+vddio\s+0\s+vccd\s+kick\s+sense\s+bolsterclamp\s*$", re.IGNORECASE)
CORE_LOAD = re.compile(r"^XDUT\s+vddio\s+0\s+core_load\s*$", re.IGNORECASE)
EDGE = re.compile(r"^VRAIL\s+vddio\s+0\s+pwl\(0 0 200n 0 210n \{vdd\}\)\s*$", re.IGNORECASE)
# the core_ontime deck's edge made as steep as a 2 kV zap's rise (about 0.6 V/ns)
FAST_EDGE = "VRAIL vddio 0 pwl(0 0 200n 0 205n {vdd})"

CLOCK_PERIOD = 20e-9
KICK_START = 30e-6

# block runs: the deck and the raw file that each writes
TRANSISTOR_RUNS = {
    "clamp_iv": ("benches/model/clamp_iv.sp", "clamp_iv.raw"),
    "edge": ("benches/core_ontime.sp", "ontime.raw"),
    "ontime": ("benches/ontime.sp", "ontime.raw"),
    "kick": ("benches/kick.sp", "kick.raw"),
    "static": ("benches/static.sp", "static.raw"),
    "hbm": ("benches/hbm2k.sp", "hbm.raw"),
}

# the clamp line's two points: the deck's current plateaus
IV_POINTS = ((0.6, 300e-9, 400e-9), (1.2, 700e-9, 800e-9))


class BenchError(Exception):
    pass


# decks

def _root_path(path, root):
    return path if Path(path).is_absolute() else str(root / path)


def _lines(source, root):
    lines = Path(root / source).read_text().splitlines()
    if source != TRANSISTOR_RUNS["edge"][0]:
        return lines
    edges = [index for index, line in enumerate(lines) if EDGE.match(line)]
    if len(edges) != 1:
        raise BenchError(f"{source}: expected one 10 ns rail edge to make steeper")
    lines[edges[0]] = FAST_EDGE
    return lines


def transistor_deck(source, header, netlist, root):
    lines = _lines(source, root)
    deck = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            if Path(match.group(1)).stem in CELLS:
                continue
            line = f'.include "{_root_path(match.group(1), root)}"'
        deck.append(line)
    return "\n".join(deck) + "\n"


def model_deck(source, osdi, parameters, root):
    """The same bench with the model in place of the clamp."""
    lines = _lines(source, root)
    deck = [lines[0], f".param vdd={parameters['vdd']} vcore={parameters['vcore']}",
            model_card(parameters["model"])]
    swapped = False
    for line in lines[1:]:
        if INCLUDE.match(line):
            continue
        if WHOLE_CLAMP.match(line):
            line = "NDUT vddio 0 kick sense vccd bcfit"
            swapped = True
        elif CORE_LOAD.match(line):
            line = "NDUT vddio 0 0 sense vccd bcfit\nVCCD vccd 0 {vcore}"
            swapped = True
        deck.append(line)
        if line.strip().lower() == ".control":
            deck.append(f"pre_osdi {osdi}")
    if not swapped:
        raise BenchError(f"{source}: no clamp instance to replace with the model")
    return "\n".join(deck) + "\n"


def model_card(model):
    values = " ".join(f"{name}={value:.6g}" for name, value in model.items())
    return f".model bcfit bolsterclamp {values}"


def simulate(folder, name, text, raw):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    # a raw file left from an earlier run must not pass for this one
    (folder / raw).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or " error" in lowered and "no error" not in lowered:
            raise BenchError(f"{deck}: {line.strip()}")
    return read_raw(folder / raw)


# transistor figures

def clamp_line(waves):
    t, rail = waves.time, waves["v(vddio)"]
    currents = [point[0] for point in IV_POINTS]
    voltages = [plateau(t, rail, start, stop) for _, start, stop in IV_POINTS]
    return knee_line(currents, voltages)


def gate_delay(waves, vdd, gate):
    return edge_delay(waves.time, waves["v(vddio)"], waves[gate], 0.5 * vdd)


def kick_sense(waves, vcore):
    return sense_pulse(waves.time, waves["v(kick)"], waves["v(sense)"], 0.5 * vcore, KICK_START - 1e-6)


def zap_peak(waves):
    return peak(waves.time, waves["v(vddio)"])[0]


# the fit

class Fit:
    """Runs the model through the block benches and fits its timing to the transistor figures."""

    def __init__(self, folder, osdi, root, vdd, vcore, model):
        self.folder = Path(folder)
        self.osdi = osdi
        self.root = root
        self.vdd = vdd
        self.vcore = vcore
        self.model = dict(model)
        self.runs = 0

    def run(self, name, **changes):
        model = dict(self.model, **changes)
        source, raw = TRANSISTOR_RUNS[name]
        self.runs += 1
        text = model_deck(source, self.osdi, {"vdd": self.vdd, "vcore": self.vcore, "model": model}, self.root)
        return simulate(self.folder / f"{name}_{self.runs}", name, text, raw)

    def delay(self, **changes):
        return gate_delay(self.run("edge", **changes), self.vdd, "v(sense)")

    def on_time(self, **changes):
        return half_swing_on_time(*self._sense(self.run("ontime", **changes)))

    def kick(self, **changes):
        return kick_sense(self.run("kick", **changes), self.vcore)

    @staticmethod
    def _sense(waves):
        return waves.time, waves["v(sense)"]

    def fit_time(self, name, measure, target, tolerance):
        start = self.model[name]
        value = secant(lambda x: measure(**{name: x}) - target, start, 1.2 * start, tolerance)
        self.model[name] = value
        return value


def fit_model(folder, osdi, root, vdd, vcore, figures):
    """Model parameters from the transistor figures of one corner."""
    model = {
        "v0": figures["v0_v"],
        "r_on": figures["r_on_ohm"],
        "r_leak": vdd / (figures["idd_ua"] * 1e-6),
        # start values for the timing fit
        "tau_gate": 1e-9,
        "tau_on": figures["on_time_us"] * 1e-6 / math.log(2),
        "tau_kick_delay": 10e-9,
        "tau_kick_width": 100e-9,
    }
    fit = Fit(folder, osdi, root, vdd, vcore, model)

    # delay first, since it moves both edges of every pulse alike
    fit.fit_time("tau_gate", fit.delay, figures["delay_ns"] * 1e-9, 0.02e-9)
    fit.fit_time("tau_on", fit.on_time, figures["on_time_us"] * 1e-6, 1e-9)
    for _ in range(2):
        fit.fit_time("tau_kick_delay", lambda **x: fit.kick(**x)[0], figures["kick_delay_ns"] * 1e-9, 0.2e-9)
        fit.fit_time("tau_kick_width", lambda **x: fit.kick(**x)[1], figures["kick_sense_us"] * 1e-6, 1e-9)
    return fit.model, fit.runs


# the self-test with the logic

def compile_logic(folder, root):
    target = Path(folder) / "selftest.vvp"
    sources = [str(root / "rtl" / "selftest.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return target


def compile_model(folder, root):
    target = Path(folder) / "bolsterclamp.osdi"
    result = subprocess.run(["openvaf", str(root / "model" / "bolsterclamp.va"), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed: {result.stdout.strip()} {result.stderr.strip()}")
    return target


def self_test(folder, osdi, vvp, root, vdd, vcore, model, starts, read_at, stop):
    """One tester sequence on the model with the logic: start pulses, then the shifted result."""
    stimulus = tester_stimulus(vcore, starts, read_at)
    text = (Path(root / "benches/model/selftest.sp").read_text()
            .replace("{supplies}", f".param vdd={vdd} vcore={vcore}")
            .replace("{model_card}", model_card(model))
            .replace("{stimulus}", stimulus)
            .replace("{logic}", str(vvp))
            .replace("{osdi}", str(osdi))
            .replace("{t_stop}", f"{stop:.6g}"))
    waves = simulate(folder, "selftest", text, "selftest.raw")
    level = 0.5 * vcore
    bits = shifted_bits(waves.time, waves["v(clk)"], waves["v(shift)"], waves["v(sdo)"], level)
    count, passed = read_result(bits)
    kicks = int(crossings(waves.time, waves["v(kick)"], level, "rise").size)
    return {"count": count, "pass": passed, "kicks": kicks, "waves": waves}


def tester_stimulus(vcore, starts, read_at):
    """PWL lines for TEST (start) and the shift strobe, on the 50 MHz grid."""
    points = ["0 0"]
    for rise, fall in starts:
        points += [f"{rise:.6g} 0", f"{rise + 1e-9:.6g} {vcore}", f"{fall:.6g} {vcore}", f"{fall + 1e-9:.6g} 0"]
    # shift goes high half a period ahead of an edge and stays for nine edges
    shift_rise = (math.floor(read_at / CLOCK_PERIOD) + 0.5) * CLOCK_PERIOD
    shift_fall = shift_rise + 9 * CLOCK_PERIOD
    return "\n".join([
        f"VSTART st 0 pwl({' '.join(points)})",
        f"VSHIFT sh 0 pwl(0 0 {shift_rise:.6g} 0 {shift_rise + 1e-9:.6g} {vcore} "
        f"{shift_fall:.6g} {vcore} {shift_fall + 1e-9:.6g} 0)",
    ])


# the bench

def transistor_figures(folder, header, netlist, root, vdd, vcore):
    figures = {}
    waves = {}
    for name, (source, raw) in TRANSISTOR_RUNS.items():
        waves[name] = simulate(Path(folder) / name, name, transistor_deck(source, header, netlist, root), raw)

    figures["v0_v"], figures["r_on_ohm"] = clamp_line(waves["clamp_iv"])
    figures["delay_ns"] = gate_delay(waves["edge"], vdd, "v(xdut.glow)") * 1e9
    figures["on_time_us"] = half_swing_on_time(waves["ontime"].time, waves["ontime"]["v(xdut.glow)"]) * 1e6
    delay, width = kick_sense(waves["kick"], vcore)
    figures["kick_delay_ns"] = delay * 1e9
    figures["kick_sense_us"] = width * 1e6
    static = waves["static"]
    figures["idd_ua"] = plateau(static.time, static["i(vpin)"], static.time[-1] - 10e-6, static.time[-1]) * 1e6
    figures["peak_rail_v"] = zap_peak(waves["hbm"])
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    root = Path.cwd()
    try:
        if not header or not netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcore = float(os.environ["SIGNOFF_VCORE"])
        folder.mkdir(parents=True, exist_ok=True)
        osdi = compile_model(folder, root)
        vvp = compile_logic(folder, root)

        figures = transistor_figures(folder / "transistor", header, netlist, root, vdd, vcore)
        model, runs = fit_model(folder / "fit", osdi, root, vdd, vcore, figures)

        # the model under the same zap
        zap = simulate(folder / "model_hbm", "hbm",
                       model_deck(TRANSISTOR_RUNS["hbm"][0], osdi, {"vdd": vdd, "vcore": vcore, "model": model}, root),
                       "hbm.raw")
        model_peak = zap_peak(zap)

        # the model with the logic through one self-test
        result = self_test(folder / "selftest", osdi, vvp, root, vdd, vcore, model,
                           starts=[(12e-6, 13e-6)], read_at=17e-6, stop=18e-6)
        if result["kicks"] != 1:
            raise BenchError(f"the self-test fired {result['kicks']} kicks, not one")
    except (BenchError, FitError, MeasureError, RawFileError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    count_time = result["count"] * CLOCK_PERIOD
    print(f"peak_rail_error_pct = {error_pct(model_peak, figures['peak_rail_v'])!r}")
    print(f"count_error_pct = {error_pct(count_time * 1e6, figures['on_time_us'])!r}")
    print(f"transistor_peak_rail_v = {figures['peak_rail_v']!r}")
    print(f"peak_rail_v = {model_peak!r}")
    print(f"count = {result['count']}")
    print(f"count_pass = {result['pass']}")
    for name in ("v0_v", "r_on_ohm", "delay_ns", "on_time_us", "kick_delay_ns", "kick_sense_us", "idd_ua"):
        print(f"{name} = {figures[name]!r}")
    print(f"kick_offset_ns = {(figures['kick_sense_us'] - figures['on_time_us']) * 1e3!r}")
    print("model card: " + model_card(model) + f" ({runs} model runs in the fit)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
