"""CDM study of the clamp and the pad at every corner: python3 -m bolsterclamp.cdm [post]."""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .configs import ConfigError, read_toml
from .measure import MeasureError, crossing
from .rawfile import RawFileError, read_raw
from .stress import NetlistError, max_stress, mos_instances

CONFIG = Path("signoff/cdm.toml")
LIMITS = Path("signoff/bolsterclamp.limits.toml")
OUT = Path("build/signoff/cdm")
SMALL_OUT = Path("build/signoff/cdm_small")
LOG = Path("build/signoff/cdm.log")
SMALL_LOG = Path("build/signoff/cdm_small.log")
BENCHES = ("cdm_vddio", "cdm_pad")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")
VOLTAGES = (-500, -250, 250, 500)
JOBS = 2
STRESS_BAR = 3.0
PLOTS = (Path("doc/cdm_worst.png"),)

PIN_CURRENT = "i(vpin)"
CLAMP_CURRENT = "i(@m.xdut.xclamp.xml.msky130_fd_pr__nfet_01v8[id])"
TRACES = {
    "current": PIN_CURRENT,
    "clamp": CLAMP_CURRENT,
    "vddio": "v(vddio)",
    "pad": "v(pad)",
    "ghi": "v(xdut.ghi)",
    "glow": "v(xdut.glow)",
    "vx": "v(xdut.vx)",
    "vmid": "v(xdut.vmid)",
    "inner": "v(xrx.inner)",
}

# device groups for the stress figures, by instance path
GROUPS = {
    "clamp": "xdut.",
    "rx_pass": "xrx.xnp",
    "rx_gate": ("xrx.xpi", "xrx.xni"),
}


class CdmError(Exception):
    pass


# figures of one run

def extreme(values):
    """The sample farthest from zero, with its sign."""
    return float(values[int(np.argmax(np.abs(values)))])


def rise_time(t, current):
    """10 to 90% of the first peak of the pin current, whichever its sign."""
    magnitude = np.abs(current)
    top = int(np.argmax(magnitude))
    low = crossing(t[:top + 1], magnitude[:top + 1], 0.1 * magnitude[top])
    high = crossing(t[:top + 1], magnitude[:top + 1], 0.9 * magnitude[top])
    return high - low


def figures(folder, root):
    waves = read_raw(Path(folder) / "cdm.raw")
    t = waves.time
    current = waves[PIN_CURRENT]
    clamp = waves[CLAMP_CURRENT]
    top = int(np.argmax(np.abs(current)))

    vddio = waves["v(vddio)"]
    pad = waves["v(pad)"]
    result = {
        "peak_current_a": float(current[top]),
        "current_rise_ps": rise_time(t, current) * 1e12,
        "peak_vddio_v": float(np.max(vddio)),
        "low_vddio_v": float(np.min(vddio)),
        "vddio_peak_ps": float(t[int(np.argmax(vddio))]) * 1e12,
        "peak_pad_v": float(np.max(pad)),
        "low_pad_v": float(np.min(pad)),
        "peak_ghi_v": float(np.max(waves["v(xdut.ghi)"])),
        "peak_glow_v": float(np.max(waves["v(xdut.glow)"])),
        "glow_at_peak_v": float(waves["v(xdut.glow)"][top]),
        "peak_clamp_a": extreme(clamp),
        "clamp_at_peak_a": float(clamp[top]),
    }

    # when the clamp's channel first carries half of what the pin brings in
    inward = -current
    takeover = np.flatnonzero((inward > 0.1 * abs(current[top])) & (clamp >= 0.5 * inward))
    if takeover.size:
        result["clamp_half_ps"] = float(t[takeover[0]]) * 1e12

    # stress by group, with the worst device of each
    devices = mos_instances(folder, root)
    worst = {}
    for group, prefix in GROUPS.items():
        members = [device for device in devices if device.path.startswith(prefix)]
        if not members:
            continue
        value, path, kind = max_stress(waves, members)
        result[f"stress_{group}_v"] = value
        worst[group] = f"{path} {kind}"

    traces = {"time": t, **{name: waves[vector] for name, vector in TRACES.items() if vector in waves}}
    np.savez_compressed(Path(folder) / "traces.npz", **traces)
    return result, worst


def post():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result, worst = figures(folder, Path.cwd())
    except (RawFileError, NetlistError, MeasureError, KeyError) as error:
        print(f"cdm post: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value!r}")
    for group, where in worst.items():
        print(f"worst {group} device: {where}")

    record = {
        "bench": Path(folder).parent.name,
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "vcdm": float(os.environ.get("SIGNOFF_VCDM", "nan")),
        "figures": result,
        "worst": worst,
    }
    (folder / "figures.json").write_text(json.dumps(record, indent=1))
    return 0


# the whole study

def check_corners():
    """The study's corners are the sign-off corners, read from the limits that the configuration includes."""
    corners = [corner["name"] for corner in read_toml(LIMITS).get("corner", [])]
    if tuple(corners) != CORNERS:
        raise CdmError(f"{LIMITS} has corners {', '.join(corners)}, the study expects {', '.join(CORNERS)}")


def command(benches, out, schematic, voltages=()):
    words = ["signoff", "sim", str(CONFIG), *benches, "--corner", ",".join(CORNERS), "--samples", "0",
             "-j", str(JOBS), "--out", str(out)]
    if voltages:
        words += ["--at", "vcdm=" + ",".join(f"{value:g}" for value in voltages)]
    return words + (["--schematic"] if schematic else [])


def simulate(words, log):
    print(" ".join(words), flush=True)
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    process = subprocess.run(words, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(process.stdout)
    print(f"signoff sim exited with {process.returncode} after {time.monotonic() - start:.0f} s", flush=True)
    return process.stdout


# a run's line as signoff sim prints it: BENCH CORNER: NAME=VALUE, ...
RESULT_LINE = re.compile(r"^(\w+) (\w+): (\w+=\S+(?:, \w+=\S+)*)$")


def printed(text):
    """Figures by bench and corner from what signoff sim printed."""
    results = {}
    for line in text.splitlines():
        if match := RESULT_LINE.match(line):
            bench, corner, items = match.groups()
            results[bench, corner] = {name: float(value) for name, value in
                                      (item.split("=", 1) for item in items.split(", "))}
    return results


def collect():
    records = []
    for path in sorted(OUT.glob("spec/*/*/figures.json")):
        record = json.loads(path.read_text())
        record["folder"] = str(path.parent)
        records.append(record)
    missing = len(BENCHES) * len(CORNERS) * len(VOLTAGES) - len(records)
    if missing:
        raise CdmError(f"{missing} runs left no figures under {OUT} (see {LOG})")
    order = {name: index for index, name in enumerate(CORNERS)}
    records.sort(key=lambda record: (BENCHES.index(record["bench"]), order[record["corner"]], record["vcdm"]))
    return records


COLUMNS = [
    ("peak_current_a", "Pin current (A)", "{:+.2f}"),
    ("peak_vddio_v", "VDDIO max (V)", "{:+.2f}"),
    ("vddio_peak_ps", "VDDIO max at (ps)", "{:.0f}"),
    ("low_vddio_v", "VDDIO min (V)", "{:+.2f}"),
    ("peak_pad_v", "PAD max (V)", "{:+.2f}"),
    ("low_pad_v", "PAD min (V)", "{:+.2f}"),
    ("peak_ghi_v", "GHI max (V)", "{:.2f}"),
    ("peak_glow_v", "GLOW max (V)", "{:.2f}"),
    ("clamp_half_ps", "Clamp takes half (ps)", "{:.0f}"),
    ("clamp_at_peak_a", "Clamp at peak (A)", "{:+.2f}"),
    ("stress_clamp_v", "Macro stress (V)", "{:.2f}"),
    ("stress_rx_pass_v", "Pass device (V)", "{:.2f}"),
    ("stress_rx_gate_v", "First gate (V)", "{:.2f}"),
]


def short(where):
    """xdut.xclamp.xmu vds as xmu vds"""
    path, _, kind = where.partition(" ")
    return f"{path.rsplit('.', 1)[-1]} {kind}"


def table(records):
    present = [column for column in COLUMNS if any(column[0] in record["figures"] for record in records)]
    titles = ["Pin", "Corner", "Charge (V)", *[title for _, title, _ in present], "Worst macro device"]
    lines = ["| " + " | ".join(titles) + " |", "|" + "---|" * len(titles)]
    for record in records:
        cells = []
        for name, _, form in present:
            value = record["figures"].get(name)
            text = "" if value is None else form.format(value)
            if name.startswith("stress_") and value is not None and value > STRESS_BAR:
                text = f"**{text}**"
            cells.append(text)
        cells.append(short(record["worst"].get("clamp", "")))
        pin = record["bench"].removeprefix("cdm_").upper()
        lines.append(f"| {pin} | {record['corner']} | {record['vcdm']:+g} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def write_csv(records, path):
    names = ["current_rise_ps", "glow_at_peak_v", "peak_clamp_a", *[name for name, _, _ in COLUMNS]]
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "vcdm", *names, "worst_clamp_device", "worst_pass_device"])
        for record in records:
            figures = record["figures"]
            writer.writerow([record["bench"], record["corner"], f"{record['vcdm']:g}",
                             *[f"{figures[name]:.5g}" if name in figures else "" for name in names],
                             record["worst"].get("clamp", ""), record["worst"].get("rx_pass", "")])


def worst_run(records):
    """The run with the largest stress on any device, clamp or receiver."""
    def stress(record):
        return max(value for name, value in record["figures"].items() if name.startswith("stress_"))
    return max(records, key=stress)


def plot(record, out, core):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    traces = np.load(Path(record["folder"]) / "traces.npz")
    t = traces["time"] * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.4), sharex=True)

    # rails and gates
    for name, label in [("vddio", "VDDIO"), ("pad", "PAD"), ("ghi", "GHI"), ("vx", "VX"), ("glow", "GLOW"),
                        ("inner", "receiver INNER")]:
        if name in traces:
            top.plot(t, traces[name], label=label)
    top.set_ylabel("V against VSS")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)

    # currents
    bottom.plot(t, traces["current"], color="black", label="pin, out of the die")
    bottom.plot(t, traces["clamp"], color="tab:red", label="clamp channel (lower device)")
    bottom.set_ylabel("A")
    bottom.set_xlabel("time (ns)")
    bottom.set_xlim(0, 4)
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(alpha=0.3)

    pin = record["bench"].removeprefix("cdm_").upper()
    figure.suptitle(f"CDM {record['vcdm']:+g} V through {pin}, {record['corner']}, {core} core "
                    f"(bench {record['bench']})", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def drop_raws(records):
    """The raws hold every node; traces.npz keeps what the plots need."""
    for record in records:
        raw = Path(record["folder"]) / "cdm.raw"
        if raw.is_file():
            raw.unlink()


def small_table(results):
    lines = ["| Corner | VDDIO to VSS at 1 MHz (pF) | VDDIO to VSS at 1 GHz (pF) | PAD at 1 MHz (pF) | "
             "Source peak at 500 V (A) | Scaled to 2 kV (A) | Rise (ps) | Width (ps) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        cap = results.get(("cdm_cap", corner), {})
        source = results.get(("cdm_source", corner), {})
        values = [cap.get("vddio_cap_1mhz_pf"), cap.get("vddio_cap_1ghz_pf"), cap.get("pad_cap_1mhz_pf"),
                  source.get("source_peak_a"), source.get("source_peak_2kv_a"), source.get("source_rise_ps"),
                  source.get("source_width_ps")]
        forms = ["{:.1f}", "{:.1f}", "{:.2f}", "{:.2f}", "{:.1f}", "{:.0f}", "{:.0f}"]
        cells = ["none" if value is None else form.format(value) for value, form in zip(values, forms)]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def study(arguments):
    check_corners()
    small = ["cdm_source", "cdm_cap"]
    if arguments.table_only:
        small_text = SMALL_LOG.read_text()
    else:
        small_text = simulate(command(small, SMALL_OUT, arguments.schematic), SMALL_LOG)
        simulate(command(BENCHES, OUT, arguments.schematic, VOLTAGES), LOG)
    records = collect()

    # signoff sim's last line names the cells that it ran as schematics
    core = "schematic" if re.search(r"Schematic of [^;]*trigger_core", LOG.read_text()) else "extracted"

    text = (f"CDM study, {core} trigger core\n\n" + small_table(printed(small_text)) + "\n" + table(records))
    (OUT / "table.md").write_text(text)
    write_csv(records, OUT / "table.csv")
    sys.stdout.write(text)

    worst = worst_run(records)
    for out in PLOTS:
        plot(worst, out, core)
        print(f"wrote {out} from {worst['folder']}")
    over = [record for record in records
            if any(value > STRESS_BAR for name, value in record["figures"].items() if name.startswith("stress_"))]
    print(f"{len(over)} of {len(records)} runs put more than {STRESS_BAR:g} V across a device")
    if not arguments.keep_raw:
        drop_raws(records)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", nargs="?", choices=["study", "post"], default="study")
    parser.add_argument("--schematic", action="store_true", help="the schematic trigger core, no extraction")
    parser.add_argument("--table-only", action="store_true", help="tables and plots from the last run")
    parser.add_argument("--keep-raw", action="store_true", help="keep each run's raw file")
    arguments = parser.parse_args(argv)

    if arguments.mode == "post":
        return post()
    try:
        study(arguments)
    except (CdmError, ConfigError, OSError, ValueError) as error:
        print(f"cdm: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
