"""Datasheet plots from recorded runs: python3 tools/plots.py KIND RUN_FOLDER LABEL NAME.

KIND is mod_dc; RUN_FOLDER is the folder of one signoff run (it holds the
deck's record); LABEL names that run in the plot's title, and NAME is the PNG file's name in
doc/plots. The files are committed with this generator.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from quivra import bitstream, wrdata  # noqa: E402

OUT = os.path.join(os.path.dirname(__file__), "..", "doc", "plots")


def mod_dc(folder, label):
    data = wrdata.read(os.path.join(folder, "mod_dc.txt"))
    time = data["time"]
    vdd = float(np.max(data["v(vdda_s)"]))
    release = bitstream.crossings(time, data["v(rst_n)"], vdd / 2, True)[0]
    edges, bits = bitstream.sample_bits(time, data["v(clk)"], data["v(dout)"], vdd, after=release)

    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    shown = time > release - 0.2e-6
    micro = time[shown] * 1e6
    for stage, axis in zip(("v1", "v2"), axes[:2]):
        plus = data[f"v(xdut.{stage}p)"][shown]
        minus = data[f"v(xdut.{stage}n)"][shown]
        axis.plot(micro, plus - minus, lw=0.6, label="differential")
        axis.plot(micro, (plus + minus) / 2, lw=0.6, label="common mode")
        axis.set_ylabel(f"{stage} (V)")
        axis.legend(loc="upper right", fontsize=7)
        axis.grid(alpha=0.3)

    running = np.cumsum(2 * bits - 1) / np.arange(1, bits.size + 1)
    axes[2].step(edges * 1e6, bits, where="post", lw=0.5, label="dout")
    axes[2].plot(edges * 1e6, running, lw=1.0, label="running mean")
    axes[2].axhline(0.25, color="k", lw=0.5, ls="--")
    axes[2].set_ylabel("bitstream")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="lower right", fontsize=7)
    axes[2].grid(alpha=0.3)
    figure.suptitle(f"Whole modulator, 0.125 V differential DC input ({label})", fontsize=9)
    figure.tight_layout()
    return figure


def main():
    if len(sys.argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    kind, folder, label, name = sys.argv[1:]
    makers = {"mod_dc": mod_dc}
    if kind not in makers:
        print(f"unknown kind {kind}", file=sys.stderr)
        return 2
    figure = makers[kind](folder, label)
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, name)
    figure.savefig(path, dpi=80)
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
