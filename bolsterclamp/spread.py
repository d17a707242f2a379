"""Spread of bench figures over the mismatch samples of a sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

# what the mismatch rows leave in the samples' post logs
FIGURES = {
    "steady": ("vx_ratio_min", "vx_ratio_max", "max_stress_v"),
    "hotplug": ("det_lag_v", "pulse_rise_v", "peak_clamp_ma"),
}
LINE = re.compile(r"^(\w+) = (\S+)$")


class SpreadError(Exception):
    pass


def read_figures(log):
    figures = {}
    for line in Path(log).read_text().splitlines():
        match = LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def sample_folders(spec, bench):
    folders = sorted((Path(spec) / bench).glob("*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not folders:
        raise SpreadError(f"no mismatch samples under {Path(spec) / bench}")
    return folders


def spread(spec, bench, names):
    values = {name: [] for name in names}
    for folder in sample_folders(spec, bench):
        log = folder / "post.log"
        if not log.is_file():
            raise SpreadError(f"{log} is missing")
        figures = read_figures(log)
        for name in names:
            if name not in figures:
                raise SpreadError(f"{log} has no {name}")
            values[name].append(figures[name])
    return {name: np.array(found) for name, found in values.items()}


def table(spec):
    lines = ["| bench | figure | samples | min | mean | sigma | max |", "|---|---|---|---|---|---|---|"]
    for bench, names in FIGURES.items():
        for name, found in spread(spec, bench, names).items():
            lines.append(f"| {bench} | {name} | {found.size} | {found.min():.4g} | {found.mean():.4g} "
                         f"| {found.std(ddof=1):.3g} | {found.max():.4g} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bolsterclamp.spread")
    parser.add_argument("spec", nargs="?", default="build/signoff/bolsterclamp/spec")
    arguments = parser.parse_args(argv)
    try:
        print(table(arguments.spec))
    except (SpreadError, OSError, ValueError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
