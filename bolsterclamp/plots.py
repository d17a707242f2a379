"""Datasheet plots from a bench's raw file."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from bolsterclamp.rawfile import read_raw


def hbm(folder, out):
    waves = read_raw(Path(folder) / "hbm.raw")
    t = waves.time * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)

    # rail and gates
    for name, label in [("v(vddio)", "VDDIO"), ("v(xdut.ghi)", "GHI"), ("v(xdut.vmid)", "VMID"),
                        ("v(xdut.vx)", "VX"), ("v(xdut.glow)", "GLOW")]:
        top.plot(t, waves[name], label=label)
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)

    # clamp current
    bottom.plot(t, waves["i(vpin)"], color="black")
    bottom.set_ylabel("clamp current (A)")
    bottom.set_xlabel("time (ns)")
    bottom.set_xlim(0, 60)
    bottom.grid(alpha=0.3)

    figure.suptitle("2 kV HBM zap, extracted core, tt (bench hbm2k)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def ontime(folder, out):
    waves = read_raw(Path(folder) / "ontime.raw")
    t = waves.time * 1e6
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for name, label in [("v(vddio)", "VDDIO"), ("v(xdut.ghi)", "GHI"), ("v(xdut.glow)", "GLOW"),
                        ("v(xdut.xcore.xont_tset)", "TSET")]:
        axis.plot(t, waves[name], label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    axis.set_title("On-time after a 10 ns rail edge, extracted core, tt (bench ontime)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def printed(path, name):
    """The value a bench printed as 'name = value' in its log."""
    path = Path(path)
    values = [line.split("=", 1)[1] for line in path.read_text().splitlines()
              if line.split("=", 1)[0].strip() == name and "=" in line]
    if len(values) != 1:
        raise ValueError(f"{path}: {len(values)} lines give {name}")
    return float(values[0])


def corners(folder, out):
    folder = Path(folder)
    on_time = [printed(folder / "ontime" / corner / "post.log", "on_time_us") for corner in CORNERS]
    kick = [printed(folder / "kick" / corner / "post.log", "on_time_us") for corner in CORNERS]
    count = [printed(folder / "model" / corner / "command.log", "count") * 0.02 for corner in CORNERS]

    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    x = range(len(CORNERS))
    axis.axhspan(1.0, 3.0, color="green", alpha=0.08, label="specification, 1 to 3 us")
    axis.plot(x, on_time, "o", label="GLOW after a 10 ns edge (ontime, extracted)")
    axis.plot(x, kick, "s", label="GLOW after a test kick (kick, extracted)")
    axis.plot(x, count, "x", markersize=9, label="self-test count x 20 ns (model with the logic)")
    axis.set_xticks(list(x), CORNERS)
    axis.set_ylim(0, 3.5)
    axis.set_ylabel("on-time (us)")
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    axis.set_title("On-time over corners (whole sign-off run)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


PLOTS = {"hbm": hbm, "ontime": ontime, "corners": corners}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] not in PLOTS:
        print("usage: python3 -m bolsterclamp.plots {hbm|ontime|corners} RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    PLOTS[argv[0]](argv[1], argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
