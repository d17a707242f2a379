"""Whole-clamp sweeps outside sign-off: HBM zap voltage and rail ramp time at the sign-off corners."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import post
from .configs import ConfigError, bound, holds, read_toml, spec_rows
from .measure import MeasureError, peak, worst
from .rawfile import RawFileError, read_raw
from .stress import NetlistError, max_stress, mos_instances

CONFIG = Path("sweeps/sweeps.toml")
LIMITS = Path("signoff/bolsterclamp.limits.toml")
OUT = Path("build/signoff/sweeps")
TABLES = Path("doc/sweeps")
PLOTS = Path("doc")
JOBS = 3

# the ramp deck holds the rail at 0 V for this long before the ramp starts
RAMP_START_S = 1e-6


class SweepError(ConfigError):
    pass


@dataclass(frozen=True)
class Sweep:
    name: str
    bench: str
    parameter: str
    points: tuple
    fixed: dict
    column: str
    scale: float
    figures: tuple
    signoff_points: dict
    about: tuple


SWEEPS = {
    "hbm": Sweep(
        name="hbm",
        bench="hbm_sweep",
        parameter="vzap",
        points=(500.0, 1000.0, 2000.0, 3000.0, 4000.0),
        fixed={},
        column="vzap_kv",
        scale=1e-3,
        figures=("peak_rail_v", "max_stress_v"),
        # sign-off benches that are points of this sweep, whose rows apply there
        signoff_points={"hbm2k": 2000.0, "hbm3k": 3000.0},
        about=(
            "HBM zap of 100 pF through 1.5 kOhm with a 10 ns edge into the unpowered rail with 1 nF on it,",
            "the circuit of bench hbm2k. peak_rail_v is the highest VDDIO and max_stress_v the largest",
            "|Vgs|, |Vgd| or |Vds| of any transistor over the 5 us run.",
        ),
    ),
    "ramp": Sweep(
        name="ramp",
        bench="ramp_sweep",
        parameter="tramp",
        points=(10e-9, 30e-9, 100e-9, 300e-9, 1e-6, 3e-6, 10e-6),
        fixed={"vdd": 3.6},
        column="ramp_us",
        scale=1e6,
        figures=("peak_clamp_ma", "late_clamp_ma", "max_stress_v", "retriggers"),
        signoff_points={"ramp100": 100e-9, "hotplug": 1e-6, "startup": 10e-6},
        about=(
            "Rail ramp from 0 to 3.6 V at every corner through the bench supply of 0.3 Ohm and 2 nH",
            "with 1 nF on the rail, the circuit of bench ramp100, with VCCD at its corner value and at 0 V.",
            "Each figure is the worse of the two VCCD cases over the 20 us run. peak_clamp_ma is the",
            "highest clamp current, late_clamp_ma the highest from 4 us after the ramp ends, and",
            "retriggers counts firings after the first.",
        ),
    ),
}


@dataclass(frozen=True)
class Result:
    figures: dict = None
    reason: str = None

    @property
    def failed(self):
        return self.figures is None


# configuration and limits

def corner_names(path=LIMITS):
    names = [corner["name"] for corner in read_toml(path).get("corner", [])]
    if not names:
        raise SweepError(f"{path} lists no corners")
    return names


def _same(first, second):
    return math.isclose(first, second, rel_tol=1e-6)


def applicable(rows, sweep, corner, point):
    """The rows of the specification that judge this sweep's figures at one corner and point."""
    found = []
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench not in sweep.signoff_points or not _same(sweep.signoff_points[bench], point):
            continue
        if figure not in sweep.figures or row.get("samples"):
            continue
        if "corners" in row and corner not in row["corners"]:
            continue
        settings = row.get("at", {})
        if any(name not in sweep.fixed for name in settings):
            continue
        if all(any(_same(sweep.fixed[name], choice) for choice in (value if isinstance(value, list) else [value]))
               for name, value in settings.items()):
            found.append(row)
    return found


def limits_text(rows):
    # rows with the same figure and bound are shown once, with all their names
    groups = {}
    for row in rows:
        figure = row["figure"].partition(".")[2]
        stretch = " stretch" if row.get("stretch") else ""
        groups.setdefault((figure, bound(row), stretch), []).append(row["name"])
    return "; ".join(f"{figure} {text} ({', '.join(names)}{stretch})"
                     for (figure, text, stretch), names in groups.items())


def verdict(result, rows):
    """met, missed, stretch missed, no limit or fail, and the note that goes with it."""
    if result.failed:
        return "fail", result.reason
    if not rows:
        return "no limit", ""
    misses, stretch_misses = [], []
    for row in rows:
        figure = row["figure"].partition(".")[2]
        value = result.figures[figure]
        if not holds(row, value):
            text = f"{figure} {value:.5g} against {bound(row)} ({row['name']})"
            (stretch_misses if row.get("stretch") else misses).append(text)
    if misses:
        return "missed", "; ".join(misses + stretch_misses)
    if stretch_misses:
        return "stretch missed", "; ".join(stretch_misses)
    return "met", ""


# running signoff sim

def command(sweep, corners):
    words = ["signoff", "sim", str(CONFIG), sweep.bench, "--corner", ",".join(corners), "--samples", "0"]
    for name, value in sweep.fixed.items():
        words += ["--at", f"{name}={value:g}"]
    words += ["--at", f"{sweep.parameter}=" + ",".join(f"{point:g}" for point in sweep.points)]
    return words + ["-j", str(JOBS), "--out", str(OUT / sweep.name)]


def log_path(sweep):
    return OUT / f"{sweep.name}.log"


def run(sweep, corners):
    words = command(sweep, corners)
    print(" ".join(words), flush=True)
    OUT.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    process = subprocess.run(words, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    elapsed = time.monotonic() - start
    log_path(sweep).write_text(process.stdout)
    sys.stdout.write(process.stdout)
    print(f"signoff sim exited with {process.returncode} after {elapsed:.0f} s")
    return process.stdout


# a run's line: BENCH CORNER [NAME=VALUE ...]: figures as NAME=VALUE, ..., or the reason it gave none
RESULT_LINE = re.compile(r"^(\S+) (\S+)((?: \w+=[^\s:]+)*): (.*)$")
FIGURE_LIST = re.compile(r"^\w+=\S+(?:, \w+=\S+)*$")


def _result(sweep, text):
    if not FIGURE_LIST.match(text):
        return Result(reason=text)
    figures = {}
    for item in text.split(", "):
        name, value = item.split("=", 1)
        try:
            figures[name] = float(value)
        except ValueError:
            return Result(reason=f"{name} printed as {value!r}")
        if not math.isfinite(figures[name]):
            return Result(reason=f"{name} printed as {value}")
    missing = [name for name in sweep.figures if name not in figures]
    if missing:
        return Result(reason=f"no {', '.join(missing)} in {text!r}")
    return Result(figures={name: figures[name] for name in sweep.figures})


def _point(sweep, settings, line):
    expected = {sweep.parameter, *sweep.fixed}
    if set(settings) != expected:
        raise SweepError(f"expected settings {', '.join(sorted(expected))} in {line!r}")
    try:
        values = {name: float(value) for name, value in settings.items()}
    except ValueError:
        raise SweepError(f"unreadable setting in {line!r}") from None
    for name, value in sweep.fixed.items():
        if not _same(values[name], value):
            raise SweepError(f"{name}={values[name]:g} in {line!r}, expected {value:g}")
    for point in sweep.points:
        if _same(values[sweep.parameter], point):
            return point
    raise SweepError(f"{sweep.parameter}={values[sweep.parameter]:g} in {line!r} is not a point of the sweep")


def parse_results(text, sweep, corners):
    """Figures or the reason for their absence, by (corner, point), from what signoff sim printed."""
    results = {}
    for line in text.splitlines():
        if not line.startswith(sweep.bench + " "):
            continue
        match = RESULT_LINE.match(line)
        if not match:
            raise SweepError(f"cannot read {line!r}")
        _, corner, settings, rest = match.groups()
        if corner not in corners:
            raise SweepError(f"corner {corner} in {line!r} is not one of {', '.join(corners)}")
        point = _point(sweep, dict(word.split("=", 1) for word in settings.split()), line)
        if (corner, point) in results:
            raise SweepError(f"two results for {corner} at {sweep.parameter}={point:g}")
        results[corner, point] = _result(sweep, rest)
    if not results:
        raise SweepError(f"no result of bench {sweep.bench} in the output of signoff sim")
    return results


# tables and plots

def table(sweep, corners, results, rows):
    lines = []
    for corner in corners:
        for point in sweep.points:
            result = results.get((corner, point), Result(reason="signoff sim printed no result for this point"))
            judged = applicable(rows, sweep, corner, point)
            status, note = verdict(result, judged)
            figures = {name: "" if result.failed else f"{result.figures[name]:.5g}" for name in sweep.figures}
            lines.append({"corner": corner, sweep.column: f"{point * sweep.scale:g}", **figures,
                          "verdict": status, "limits": limits_text(judged), "note": note})
    return lines


def write_table(sweep, lines, words, path):
    header = [
        f"Made by make sweep-{sweep.name} (python3 -m bolsterclamp.sweep {sweep.name}), which ran",
        "  " + " ".join(words),
        "Simulated on the extracted blocks (the clamp array with its fingers merged), no mismatch.",
        *sweep.about,
        "Figures carry the five digits that signoff sim prints. verdict is met or missed against the",
        "specification rows in limits, no limit where no row covers the point, and fail where the run",
        "gave no figures, with the reason in note. This file is generated, so edit bolsterclamp/sweep.py instead.",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as out:
        for text in header:
            out.write(f"# {text}\n")
        writer = csv.DictWriter(out, fieldnames=["corner", sweep.column, *sweep.figures, "verdict", "limits", "note"])
        writer.writeheader()
        writer.writerows(lines)


def plot(sweep, corners, results, rows, figure, label, path, log_x=False, log_y=False, title=""):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    canvas, axis = plt.subplots(figsize=(8, 5))
    x = [point * sweep.scale for point in sweep.points]
    for corner in corners:
        y = [math.nan if results.get((corner, point), Result()).failed else results[corner, point].figures[figure]
             for point in sweep.points]
        failed = sum(math.isnan(value) for value in y)
        name = corner if not failed else f"{corner} ({failed} failed)"
        axis.plot(x, y, marker="o", label=name)

    # each limit only at the point that its row names
    for point in sweep.points:
        bounds = {}
        for corner in corners:
            for row in applicable(rows, sweep, corner, point):
                if row["figure"].partition(".")[2] == figure and "max" in row:
                    names = bounds.setdefault((row["max"], row.get("unit", "")), [])
                    name = row["name"] + (", stretch" if row.get("stretch") else "")
                    if name not in names:
                        names.append(name)
        centre = point * sweep.scale
        low, high = (centre / 1.6, centre * 1.6) if log_x else (centre - 0.3, centre + 0.3)
        for (value, unit), names in bounds.items():
            axis.hlines(value, low, high, colors="black", linestyles="--")
            axis.annotate(f"{value:g} {unit} ({'; '.join(names)})", (high, value), xytext=(4, -3),
                          textcoords="offset points", fontsize=8)

    if log_x:
        axis.set_xscale("log")
    if log_y:
        axis.set_yscale("log")
    axis.set_xlabel({"vzap_kv": "HBM zap (kV)", "ramp_us": "ramp time (us)"}[sweep.column])
    axis.set_ylabel(label)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8, loc="best")
    axis.set_title(title, fontsize=10)
    canvas.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.savefig(path, dpi=100)
    plt.close(canvas)


def plots(sweep, corners, results, rows):
    if sweep.name == "hbm":
        plot(sweep, corners, results, rows, "peak_rail_v", "peak rail (V)", PLOTS / "hbm_sweep.png",
             title="Peak rail under HBM zaps, extracted trigger core (make sweep-hbm)")
    else:
        plot(sweep, corners, results, rows, "peak_clamp_ma", "peak clamp current (mA)", PLOTS / "ramp_sweep.png",
             log_x=True, log_y=True, title="Peak clamp current on a ramp to 3.6 V, extracted trigger core "
                                           "(make sweep-ramp)")


def summary(sweep, lines):
    for line in lines:
        if line["verdict"] in ("fail", "missed", "stretch missed"):
            where = f"{line['corner']} {sweep.column}={line[sweep.column]}"
            print(f"{line['verdict']}: {where}: {line['note']}")


def sweep_main(name, from_log):
    sweep = SWEEPS[name]
    corners = corner_names()
    rows = spec_rows(CONFIG)
    words = command(sweep, corners)
    if from_log:
        try:
            text = log_path(sweep).read_text()
        except OSError as error:
            raise SweepError(f"no log of an earlier run: {error}") from error
    else:
        text = run(sweep, corners)

    results = parse_results(text, sweep, corners)
    lines = table(sweep, corners, results, rows)
    path = TABLES / f"{sweep.bench}.csv"
    write_table(sweep, lines, words, path)
    plots(sweep, corners, results, rows)
    print(f"wrote {path} and {PLOTS / (sweep.bench + '.png')}")
    summary(sweep, lines)
    return 1 if any(line["verdict"] == "fail" for line in lines) else 0


# figures of one run, as the post step of the sweep benches

def hbm_figures(folder, root):
    report = post.Report()
    waves = read_raw(Path(folder) / post.BENCHES["hbm2k"]["raw"])
    try:
        report.figure("peak_rail_v", peak(waves.time, waves[post.RAIL])[0])
    except MeasureError as error:
        raise MeasureError(f"{waves.source}: {error}") from None
    value, device, kind = max_stress(waves, mos_instances(folder, root))
    report.figure("max_stress_v", value)
    report.note(f"worst stress: {device} {kind}")
    return report


def ramp_figures(folder, root, ramp_s):
    bench = {"raw": post.RAMP_FILES, "ramp_end_s": RAMP_START_S + ramp_s,
             "release_s": post.BENCHES["ramp100"]["release_s"]}
    report = post.ramp(bench, Path(folder), Path(root))

    peaks = {}
    for name in post.RAMP_FILES:
        waves = read_raw(Path(folder) / name)
        try:
            peaks[Path(name).stem] = peak(waves.time, waves[post.PIN_CURRENT])[0]
        except MeasureError as error:
            raise MeasureError(f"{waves.source}: {error}") from None
    case, value = worst(peaks)
    report.figure("peak_clamp_ma", value * 1e3)
    report.note(f"worst peak current case: {case}")
    return report


def ramp_time():
    text = os.environ.get("SIGNOFF_TRAMP")
    if not text:
        raise post.PostError("SIGNOFF_TRAMP is not set: run the ramp sweep with --at tramp=...")
    try:
        value = float(text)
    except ValueError:
        raise post.PostError(f"SIGNOFF_TRAMP is {text!r}, not a time in seconds") from None
    if not math.isfinite(value) or value <= 0:
        raise post.PostError(f"SIGNOFF_TRAMP is {text}, not a positive time in seconds")
    return value


def post_main(name):
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder or not Path(folder).is_dir():
            raise post.PostError(f"SIGNOFF_DIR is {'not set' if not folder else folder + ', not a folder'}")
        if name == "hbm":
            report = hbm_figures(Path(folder), Path.cwd())
        else:
            report = ramp_figures(Path(folder), Path.cwd(), ramp_time())
    except (post.PostError, RawFileError, MeasureError, NetlistError) as error:
        print(f"sweep post {name}: {error}", file=sys.stderr)
        return 1
    for line in report.lines:
        print(line)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bolsterclamp.sweep", description=__doc__)
    actions = parser.add_subparsers(dest="action", required=True)
    for name in SWEEPS:
        action = actions.add_parser(name, help=f"run the {name} sweep and write its table and plot")
        action.add_argument("--from-log", action="store_true", help="table and plot from the last run's log")
    post_action = actions.add_parser("post", help="figures of one run, from $SIGNOFF_DIR")
    post_action.add_argument("sweep", choices=sorted(SWEEPS))
    arguments = parser.parse_args(argv)

    if arguments.action == "post":
        return post_main(arguments.sweep)
    try:
        return sweep_main(arguments.action, arguments.from_log)
    except ConfigError as error:
        print(f"sweep {arguments.action}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
