"""Self-test bench: the model with the logic, on-times inside, outside and at the window's edges."""

import math
import os
import re
import sys
from pathlib import Path

from .measure import MeasureError, pulse_width
from .model_bench import CLOCK_PERIOD, BenchError, compile_logic, compile_model, self_test
from .model_fit import FitError
from .rawfile import RawFileError

VDD = 3.3
VCORE = 1.8
START = 12e-6
READ_AT = 22e-6
STOP = 23e-6

# a second TEST inside the kick interval, and a third once it has passed
HOLDOFF_STARTS = ((12e-6, 13e-6), (112e-6, 113e-6), (330e-6, 331e-6))
HOLDOFF_READ_AT = 340e-6
HOLDOFF_STOP = 341e-6

# tau_on sets the sense pulse: it decays from about 1 to the half-way trip
WIDTH_PER_TAU = math.log(2)

PARAMETER = re.compile(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)")


def window(rtl):
    values = dict((name, int(value)) for name, value in PARAMETER.findall(Path(rtl).read_text()))
    try:
        return values["WINDOW_LO"], values["WINDOW_HI"]
    except KeyError as missing:
        raise BenchError(f"{rtl}: no {missing} parameter") from None


class Bench:
    def __init__(self, folder, root):
        self.folder = Path(folder)
        self.root = root
        self.osdi = compile_model(self.folder, root)
        self.vvp = compile_logic(self.folder, root)
        self.runs = 0
        self.failures = []

    def run(self, model, starts=((START, START + 1e-6),), read_at=READ_AT, stop=STOP):
        self.runs += 1
        result = self_test(self.folder / f"run_{self.runs}", self.osdi, self.vvp, self.root, VDD, VCORE,
                           model, starts, read_at, stop)
        waves = result["waves"]
        try:
            _, width = pulse_width(waves.time, waves["v(sense)"], 0.5 * VCORE, START)
        except MeasureError:
            width = 0.0
        result["width"] = width
        return result

    def check(self, case, condition, text):
        line = f"{case}: {'ok' if condition else 'FAIL'} {text}"
        print(line)
        if not condition:
            self.failures.append(line)


def sense_model(width, base):
    return {"tau_on": max(width - base, 10e-9) / WIDTH_PER_TAU}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/selftest_bench")).resolve()
    root = Path.cwd()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        low, high = window(root / "rtl" / "selftest.sv")
        bench = Bench(folder, root)

        # calibration: the sense width that the model gives over its decay
        probe = bench.run(sense_model(2.0e-6, 0.0))
        if probe["width"] <= 0:
            raise BenchError("the model's sense never rose in the calibration run")
        base = probe["width"] - 2.0e-6 * 1.0

        def landed(case, target, expect):
            """Sense width steered until the count lands on target, then pass checked."""
            width = (target + 0.5) * CLOCK_PERIOD
            for _ in range(4):
                result = bench.run(sense_model(width, base))
                if result["count"] == target:
                    break
                width += (target - result["count"]) * CLOCK_PERIOD
            else:
                bench.check(case, False, f"count {result['count']} never landed on {target}")
                return
            bench.check(case, result["pass"] == expect, f"count {target}, pass {result['pass']}, expected {expect}")

        def widths(case, width, expect):
            result = bench.run(sense_model(width, base))
            count = result["count"]
            measured = result["width"]
            bench.check(case, abs(count * CLOCK_PERIOD - measured) <= 1.5 * CLOCK_PERIOD,
                        f"count {count} for a {measured * 1e6:.4f} us sense pulse")
            bench.check(case, result["pass"] == expect, f"pass {result['pass']}, expected {expect}")
            bench.check(case, result["kicks"] == 1, f"{result['kicks']} kicks")

        # inside, and outside on both sides
        widths("inside", 2.0e-6, 1)
        widths("short", 0.8e-6, 0)
        widths("long", 3.4e-6, 0)

        # both edges of the window, and one count past each
        landed("low_edge", low, 1)
        landed("below_low_edge", low - 1, 0)
        landed("high_edge", high, 1)
        landed("above_high_edge", high + 1, 0)

        # no injection: the sense never rises, the time-out ends the test
        dead = bench.run(dict(sense_model(2.0e-6, base), tau_kick_width=1e-12))
        bench.check("dead", dead["count"] == 0 and dead["pass"] == 0,
                    f"count {dead['count']}, pass {dead['pass']}, expected 0 and 0")

        # TEST held high: one kick only
        held = bench.run(sense_model(2.0e-6, base), starts=((START, STOP + 1e-6),))
        bench.check("held", held["kicks"] == 1 and held["pass"] == 1,
                    f"{held['kicks']} kicks, pass {held['pass']}")

        # a start inside the kick interval is refused, the next one after it is taken
        holdoff = bench.run(sense_model(2.0e-6, base), starts=HOLDOFF_STARTS, read_at=HOLDOFF_READ_AT,
                            stop=HOLDOFF_STOP)
        bench.check("holdoff", holdoff["kicks"] == 2 and holdoff["pass"] == 1,
                    f"{holdoff['kicks']} kicks for three starts, pass {holdoff['pass']}")
    except (BenchError, FitError, MeasureError, RawFileError, OSError) as error:
        print(f"selftest_bench: {error}", file=sys.stderr)
        return 1

    print(f"window: {low} to {high} counts, {bench.runs} runs")
    print(f"failures = {len(bench.failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
