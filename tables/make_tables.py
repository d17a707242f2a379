#!/usr/bin/env python3
"""Build the device sizing tables for bolsterclamp from ngspice runs on the SKY130 models."""

import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

SCRIPT = "tables/make_tables.py"
KIT = "sky130A"
MAX_JOBS = 3

# corner: fet process, res/cap parameter set, rescap set, temperature
CORNERS = {
    "tt": ("tt", "nom", "typical", 27),
    "ss_cold": ("ss", "high", "high", -40),
    "ss_hot": ("ss", "high", "high", 125),
    "ff_hot": ("ff", "low", "low", 125),
}

# device: polarity, lengths (um)
MOS = {
    "nfet_01v8": ("n", [0.15, 0.5, 1.0, 4.0]),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0, 4.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1.0, 4.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 4.0]),
}

GMID_W = 5.0
GMID_VDS = 0.9
GMID_VDS_STEP = 0.025
VTH_VDS = 0.05
GMID_BIASES = {"sat": GMID_VDS, "lo": GMID_VDS - GMID_VDS_STEP,
               "hi": GMID_VDS + GMID_VDS_STEP, "lin": VTH_VDS}
VTH_CURRENT = 100e-9
VGS_STEP = 0.001
VGS_TOP = 1.85
TABLE_VGS = np.round(np.arange(0.2, 1.8001, 0.05), 3)

CLAMP_W = 100.0
CLAMP_L = 0.15
CLAMP_VGS = 1.8
CLAMP_BIAS = [1.5, 1.8, 2.0, 2.25, 2.5, 3.0]

SUPPLIES = [1.0, 1.2, 1.5, 1.8, 2.25]
INVERTERS = {
    "svt": ("nfet_01v8", 0.15, "pfet_01v8", 0.15),
    "lvt": ("nfet_01v8_lvt", 0.15, "pfet_01v8_lvt", 0.35),
}
TRAN_EDGE = 1e-9
TRAN_WIDTH = 10e-9
TRAN_STOP = 22e-9

RES_WIDTHS = [0.35, 1.41]
RES_LENGTH = 100.0
RES_BIAS = 1.0
CAP_SIDE = 10.0
CAP_VGS = [0.0, 0.5, 1.0, 1.5, 1.8]
CAP_FREQ = 1e6

DIFFUSION_EXTENT = 0.29
BOLTZMANN_EV = 8.617333e-5


def fail(message):
    print(f"make_tables: {message}", file=sys.stderr)
    sys.exit(1)


def mos_line(name, drain, gate, source, body, device, w, l):
    area = w * DIFFUSION_EXTENT
    perimeter = 2 * (w + DIFFUSION_EXTENT)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} "
            f"w={w:g} l={l:g} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def internal(name, device, quantity):
    return f"@m.x{name}.msky130_fd_pr__{device}[{quantity}]"


def model_header(corner):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    combined = Path(pdk_root) / KIT / "libs.tech" / "combined"
    if not combined.is_dir():
        fail(f"no model folder at {combined}")
    fet, rescap_param, rescap, temp = CORNERS[corner]
    files = [
        f"continuous/parameters_fet_{fet}.spice",
        f"continuous/parameters_res_{rescap_param}.spice",
        f"continuous/parameters_cap_{rescap_param}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{fet}.spice",
        f"rescap/res_{rescap}__cap_{rescap}.spice",
        f"rescap/res_{rescap}__cap_{rescap}__lin.spice",
    ]
    lines = [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
        ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [f".include {combined / name}" for name in files]
    lines.append(f".temp {temp}")
    return lines


# deck pieces

def gmid_circuit():
    """Four biased copies of every device and length, all gates on one swept source."""
    lines = ["vgs gsweep 0 0", "egneg gneg 0 gsweep 0 -1"]
    saves = []
    for device, (polarity, lengths) in MOS.items():
        sign = 1 if polarity == "n" else -1
        gate = "gsweep" if polarity == "n" else "gneg"
        for index, length in enumerate(lengths):
            for bias, vds in GMID_BIASES.items():
                name = f"{device}_{index}_{bias}"
                drain = f"d_{name}"
                lines.append(f"vd_{name} {drain} 0 {sign * vds:g}")
                lines.append(mos_line(name, drain, gate, "0", "0", device, GMID_W, length))
                saves.append(internal(name, device, "id"))
    return lines, saves


def clamp_circuit():
    lines = [
        f"vclamp clamp 0 {CLAMP_BIAS[0]}",
        f"vclamp_gate clamp_gate 0 {CLAMP_VGS}",
        "vm_diode clamp d_diode 0",
        "vm_fixed clamp d_fixed 0",
        mos_line("clamp_diode", "d_diode", "d_diode", "0", "0", "nfet_01v8", CLAMP_W, CLAMP_L),
        mos_line("clamp_fixed", "d_fixed", "clamp_gate", "0", "0", "nfet_01v8", CLAMP_W, CLAMP_L),
    ]
    return lines


def passive_circuit():
    lines = []
    for index, width in enumerate(RES_WIDTHS):
        lines.append(f"vres_{index} res_{index} 0 {RES_BIAS}")
        lines.append(f"XRhpo_{index} res_{index} 0 0 sky130_fd_pr__res_high_po w={width:g} l={RES_LENGTH:g}")
    for polarity, device in (("n", "nfet_01v8"), ("p", "pfet_01v8")):
        sign = 1 if polarity == "n" else -1
        for index, vgs in enumerate(CAP_VGS):
            node = f"cg_{polarity}_{index}"
            lines.append(f"vcap_{polarity}_{index} {node} 0 dc {sign * vgs:g} ac 1")
            lines.append(mos_line(f"cap_{polarity}_{index}", "0", node, "0", "0", device, CAP_SIDE, CAP_SIDE))
    return lines


def inverter_subcircuits():
    lines = []
    for flavor, (nfet, nfet_l, pfet, pfet_l) in INVERTERS.items():
        lines += [
            f".subckt inv_{flavor} in out vdd",
            mos_line("n", "out", "in", "0", "0", nfet, 1.0, nfet_l),
            mos_line("p", "out", "in", "vdd", "vdd", pfet, 2.0, pfet_l),
            ".ends",
        ]
    return lines


def chain(flavor, index, supply):
    """Shaper, FO4 predecessor, FO4 stage under test, and its loads, each load in turn loaded by four.

    The loads are separate instances because m= on an X line is not passed into the
    kit's subcircuits (the kit's own mult parameter is not used by its MOS lines).
    """
    tag = f"{flavor}_{index}"
    vdd = f"vdd_{tag}"
    cell = f"inv_{flavor}"
    rise = 50e-12
    lines = [
        f"v{vdd} {vdd} 0 {supply:g}",
        f"vin_{tag} in_{tag} 0 pulse(0 {supply:g} {TRAN_EDGE:g} {rise:g} {rise:g} {TRAN_WIDTH:g} {2 * TRAN_WIDTH:g})",
        f"Xshape_{tag} in_{tag} a_{tag} {vdd} {cell}",
        f"Xpre_{tag} a_{tag} b_{tag} {vdd} {cell}",
    ]
    lines += [f"Xside{k}_{tag} b_{tag} side{k}_{tag} {vdd} {cell}" for k in range(3)]
    lines.append(f"Xdut_{tag} b_{tag} c_{tag} {vdd} {cell}")
    for k in range(4):
        lines.append(f"Xload{k}_{tag} c_{tag} l{k}_{tag} {vdd} {cell}")
        lines += [f"Xfar{k}{j}_{tag} l{k}_{tag} f{k}{j}_{tag} {vdd} {cell}" for j in range(4)]
    return lines


def deck_header(corner, part):
    return [f"* bolsterclamp sizing tables, {part} runs, corner {corner}"] + model_header(corner)


def dc_deck(corner):
    gmid_lines, gmid_saves = gmid_circuit()
    lines = deck_header(corner, "dc")
    lines += gmid_lines + clamp_circuit() + passive_circuit()
    vgs_top = round(VGS_TOP / VGS_STEP) * VGS_STEP
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "option reltol=1e-6 abstol=1e-18 vntol=1e-9 gmin=1e-18",
        "save all " + " ".join(gmid_saves),
        f"dc vgs 0 {vgs_top:.4f} {VGS_STEP:g}",
        "write gmid.raw all",
        f"dc vclamp {CLAMP_BIAS[0]} {CLAMP_BIAS[-1]} 0.05",
        "write clamp.raw all",
        "op",
        "write op.raw all",
        f"ac lin 1 {CAP_FREQ:g} {CAP_FREQ:g}",
        "write ac.raw all",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tran_deck(corner):
    lines = deck_header(corner, "transient") + inverter_subcircuits()
    for flavor in INVERTERS:
        for index, supply in enumerate(SUPPLIES):
            lines += chain(flavor, index, supply)
    saves = [f"v({node}_{flavor}_{index})" for flavor in INVERTERS
             for index in range(len(SUPPLIES)) for node in ("b", "c")]
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save " + " ".join(saves),
        f"tran 1p {TRAN_STOP:g} 0 2p",
        "write tran.raw all",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ngspice raw files

def read_raw(path):
    """Read one plot from an ngspice binary raw file into a dict of arrays."""
    if not path.exists():
        fail(f"ngspice wrote no {path.name}")
    data = path.read_bytes()
    marker = b"Binary:\n"
    split = data.find(marker)
    if split < 0:
        fail(f"{path.name} is not a binary raw file")
    header = data[:split].decode("ascii", "replace").splitlines()
    complex_data = False
    names = []
    points = 0
    in_variables = False
    for line in header:
        if line.startswith("Flags:"):
            complex_data = "complex" in line
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables:
            fields = line.split()
            if len(fields) >= 3:
                names.append(fields[1].lower())
    count = len(names)
    values = np.frombuffer(data[split + len(marker):], dtype=np.float64)
    width = 2 if complex_data else 1
    if values.size < points * count * width:
        fail(f"{path.name} is truncated")
    values = values[:points * count * width].reshape(points, count * width)
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    vectors = {}
    for index, name in enumerate(names):
        if name.endswith("#branch"):
            name = f"i({name[:-len('#branch')]})"
        elif name[1:3] == "(@" or name == "v(v-sweep)":
            name = name[2:-1]
        vectors[name] = values[:, index]
    return vectors


def vector(vectors, name, source):
    key = name.lower()
    if key not in vectors:
        fail(f"{source}: vector {name} missing")
    result = vectors[key]
    if not np.all(np.isfinite(result)):
        fail(f"{source}: vector {name} is not finite")
    return result


# extraction

def crossing(time_axis, signal, level, rising, after):
    """First time after 'after' that signal crosses level in the given direction."""
    start = np.searchsorted(time_axis, after)
    above = signal[start:] > level
    steps = np.flatnonzero(above[1:] != above[:-1]) + start
    for step in steps:
        if (signal[step + 1] > signal[step]) == rising:
            t0, t1 = time_axis[step], time_axis[step + 1]
            v0, v1 = signal[step], signal[step + 1]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def gmid_tables(vectors, corner):
    vgs = vector(vectors, "v-sweep", "gmid.raw")
    # gm/Id above q/kT means leakage or solver noise got into the extraction
    limit = 1.02 / (BOLTZMANN_EV * (CORNERS[corner][3] + 273.15))
    tables = {}
    for device, (polarity, lengths) in MOS.items():
        rows = []
        for index, length in enumerate(lengths):
            current = {bias: np.abs(vector(vectors, internal(f"{device}_{index}_{bias}", device, "id"), "gmid.raw"))
                       for bias in GMID_BIASES}
            target = VTH_CURRENT * GMID_W / length
            linear = current["lin"]
            above = np.flatnonzero(linear >= target)
            if above.size == 0 or above[0] == 0:
                fail(f"{device} L={length}: constant-current threshold outside the sweep")
            k = above[0]
            vth = np.interp(math.log(target), np.log(linear[k - 1:k + 1]), vgs[k - 1:k + 1])
            gm = np.gradient(current["sat"], vgs)
            gds = (current["hi"] - current["lo"]) / (2 * GMID_VDS_STEP)
            for point in TABLE_VGS:
                j = int(round(point / VGS_STEP))
                if abs(vgs[j] - point) > 1e-9:
                    fail("gate sweep grid does not hit the table points")
                if current["sat"][j] <= 0 or gds[j] <= 0:
                    fail(f"{device} L={length} Vgs={point}: non-positive current or output conductance")
                if not 0 < gm[j] / current["sat"][j] < limit:
                    fail(f"{device} L={length} Vgs={point}: gm/Id outside 0 to q/kT")
                rows.append((length, point, current["sat"][j] / GMID_W,
                             gm[j] / current["sat"][j], gm[j] / gds[j], vth))
        tables[device] = rows
    return tables


def clamp_table(vectors):
    bias = vector(vectors, "v-sweep", "clamp.raw")
    diode = np.abs(vector(vectors, "i(vm_diode)", "clamp.raw"))
    fixed = np.abs(vector(vectors, "i(vm_fixed)", "clamp.raw"))
    width_mm = CLAMP_W * 1e-3
    rows = []
    for point in CLAMP_BIAS:
        j = int(np.argmin(np.abs(bias - point)))
        if abs(bias[j] - point) > 1e-6:
            fail(f"clamp sweep misses {point} V")
        rows.append((point, diode[j] / width_mm, fixed[j] / width_mm))
    return rows


def passive_table(op_vectors, ac_vectors):
    rows = []
    for index, width in enumerate(RES_WIDTHS):
        current = abs(float(vector(op_vectors, f"i(vres_{index})", "op.raw")[0]))
        if current <= 0:
            fail(f"no current in res_high_po w={width}")
        sheet = RES_BIAS / current * width / RES_LENGTH
        rows.append(("res_high_po_sheet", "res_high_po", width, RES_LENGTH, "", sheet, "ohm_per_sq"))
    omega = 2 * math.pi * CAP_FREQ
    area = CAP_SIDE * CAP_SIDE
    for polarity, device in (("n", "nfet_01v8"), ("p", "pfet_01v8")):
        for index, vgs in enumerate(CAP_VGS):
            current = complex(vector(ac_vectors, f"i(vcap_{polarity}_{index})", "ac.raw")[0])
            density = abs(current.imag) / omega / area * 1e15
            if not density > 0:
                fail(f"{device} gate capacitance at {vgs} V is not positive")
            rows.append(("gate_cap_density", device, CAP_SIDE, CAP_SIDE, vgs, density, "fF_per_um2"))
    return rows


def delay_tables(vectors):
    time_axis = vector(vectors, "time", "tran.raw")
    tables = {}
    for flavor in INVERTERS:
        rows = []
        for index, supply in enumerate(SUPPLIES):
            tag = f"{flavor}_{index}"
            stage_in = vector(vectors, f"v(b_{tag})", "tran.raw")
            stage_out = vector(vectors, f"v(c_{tag})", "tran.raw")
            half = supply / 2
            # both edges must settle to the rails before the next one
            for edge_end in (TRAN_EDGE + TRAN_WIDTH, TRAN_EDGE + 2 * TRAN_WIDTH):
                j = np.searchsorted(time_axis, edge_end) - 1
                if min(abs(stage_out[j]), abs(stage_out[j] - supply)) > 0.02 * supply:
                    fail(f"inverter {tag} output did not settle before {edge_end:g} s")
            in_rise = crossing(time_axis, stage_in, half, True, TRAN_EDGE)
            out_fall = crossing(time_axis, stage_out, half, False, TRAN_EDGE)
            second = TRAN_EDGE + TRAN_WIDTH
            in_fall = crossing(time_axis, stage_in, half, False, second)
            out_rise = crossing(time_axis, stage_out, half, True, second)
            if None in (in_rise, out_fall, in_fall, out_rise):
                fail(f"inverter {tag} at {supply} V: an edge did not cross half supply")
            rows.append((supply, (out_rise - in_fall) * 1e12, (out_fall - in_rise) * 1e12))
        tables[flavor] = rows
    return tables


# running

def run_deck(folder, text, outputs):
    folder.mkdir()
    (folder / "deck.sp").write_text(text)
    started = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - started
    log_text = (folder / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0:
        fail(f"ngspice failed in {folder.name} (exit {result.returncode}):\n{log_text[-3000:]}")
    errors = [line for line in log_text.splitlines() if line.lower().startswith("error")]
    if errors:
        fail(f"ngspice reported errors in {folder.name}:\n" + "\n".join(errors[:20]))
    return {name: read_raw(folder / f"{name}.raw") for name in outputs}, elapsed


def write_csv(path, corner, columns, rows):
    with open(path, "w") as handle:
        handle.write(f"# generated by {SCRIPT} from ngspice runs on the {KIT} models, corner {corner}; do not edit\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(cell if isinstance(cell, str) else f"{cell:.6g}" for cell in row) + "\n")


def summary(corner, seconds, gmid, passives, delays):
    print(f"{corner}: ngspice {seconds:.1f} s")
    for device, rows in gmid.items():
        values = [f"L={row[0]:g} {row[5]:.3f} V" for row in rows if row[1] == TABLE_VGS[0]]
        print(f"  vth {device}: " + ", ".join(values))
    for row in passives:
        if row[0] == "res_high_po_sheet":
            print(f"  res_high_po sheet w={row[2]:g}: {row[5]:.1f} ohm/sq")
        elif row[4] == CAP_VGS[-1]:
            print(f"  {row[1]} gate cap at |Vgs|={row[4]:g} V: {row[5]:.2f} fF/um2")
    for flavor, rows in delays.items():
        rise, fall = next(row[1:] for row in rows if row[0] == 1.8)
        print(f"  FO4 {flavor} at 1.8 V: rise {rise:.1f} ps, fall {fall:.1f} ps")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent),
                        help="folder for the CSV files")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    started = time.monotonic()

    jobs = {}
    with tempfile.TemporaryDirectory(prefix="bolsterclamp_tables_") as scratch:
        work = Path(scratch)
        with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
            for corner in CORNERS:
                jobs[corner, "dc"] = pool.submit(run_deck, work / f"{corner}_dc", dc_deck(corner),
                                                 ["gmid", "clamp", "op", "ac"])
                jobs[corner, "tran"] = pool.submit(run_deck, work / f"{corner}_tran",
                                                   tran_deck(corner), ["tran"])
            try:
                finished = {key: job.result() for key, job in jobs.items()}
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise

    # extract every corner before writing, so a failure leaves the old tables whole
    files = {}
    for corner in CORNERS:
        dc, dc_seconds = finished[corner, "dc"]
        tran, tran_seconds = finished[corner, "tran"]
        gmid = gmid_tables(dc["gmid"], corner)
        passives = passive_table(dc["op"], dc["ac"])
        delays = delay_tables(tran["tran"])
        for device, rows in gmid.items():
            files[f"gmid_{device}_{corner}.csv"] = (
                corner, ["l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "vth_const_current"], rows)
        files[f"clamp_id_{corner}.csv"] = (
            corner, ["vds", "id_per_mm_vgs_eq_vds", "id_per_mm_vgs_1p8"], clamp_table(dc["clamp"]))
        files[f"passives_{corner}.csv"] = (
            corner, ["quantity", "device", "w_um", "l_um", "vgs", "value", "unit"], passives)
        files[f"inverter_delay_{corner}.csv"] = (corner, ["supply_v", "tpd_rise_ps", "tpd_fall_ps"], delays["svt"])
        files[f"inverter_delay_lvt_{corner}.csv"] = (corner, ["supply_v", "tpd_rise_ps", "tpd_fall_ps"], delays["lvt"])
        summary(corner, dc_seconds + tran_seconds, gmid, passives, delays)

    out.mkdir(parents=True, exist_ok=True)
    for name, (corner, columns, rows) in files.items():
        write_csv(out / name, corner, columns, rows)
    print(f"wrote {len(files)} tables to {out} in {time.monotonic() - started:.1f} s")


if __name__ == "__main__":
    main()
