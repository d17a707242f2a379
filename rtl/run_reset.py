#!/usr/bin/env python3
"""Runs the Icarus reset test of the self-test logic and prints its count of unknown outputs."""
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = Path(__file__).resolve().parent
SOURCES = [RTL / "selftest.sv", RTL / "selftest_reset_tb.sv"]
FIGURE = re.compile(r"^unknown_outputs = (\d+)$")


def fail(message):
    print(f"run_reset: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError:
        fail(f"{command[0]} not found")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        fail(f"{command[0]} exited with {result.returncode}, log in {log}")
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or "build/rtl").resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / "selftest_reset.vvp"

    run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
        work / "selftest_reset.compile.log", work)
    output = run(["vvp", "-n", str(image)], work / "selftest_reset.log", work)

    figures = [match.group(0) for match in map(FIGURE.match, output.splitlines()) if match]
    if len(figures) != 1:
        fail(f"expected one unknown_outputs line, found {len(figures)}")
    print(figures[0])


if __name__ == "__main__":
    main()
