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


PLOTS = {"hbm": hbm, "ontime": ontime}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] not in PLOTS:
        print("usage: python3 -m bolsterclamp.plots {hbm|ontime} RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    PLOTS[argv[0]](argv[1], argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
