"""Plots for the documents, from the run folders of the last whole sign-off run."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "orthem" / "spec"


def sensitivity(out):
    data = np.loadtxt(RUNS / "sens" / "tt_27C_1v80" / "sweep.txt")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(data[:, 0], 1e3 * (data[:, 1] - data[:, 3]))
    axis.set_xlabel("temperature difference T_N - T_R (K)")
    axis.set_ylabel("VOUT - VREF (mV)")
    axis.set_title("sens, tt_27C_1v80, code 0, schematic")
    axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(out)


def search(out):
    folder = next(p for p in (RUNS / "main").iterdir() if p.name == "tt_27C_1v80_toff_-17.5")
    data = np.loadtxt(folder / "wave.txt")
    time = 1e6 * data[:, 0]
    bits = [data[:, 2 * k + 1] > 0.9 for k in range(2, 9)]
    magnitude = sum(bit.astype(int) << (5 - k) for k, bit in enumerate(bits[1:]))
    code = np.where(bits[0], -magnitude, magnitude)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    top.plot(time, 1e3 * (data[:, 1] - data[:, 3]))
    top.set_ylim(-200, 200)
    top.set_ylabel("VOUT - VREF (mV)")
    top.set_title("main, tt_27C_1v80, toff = -17.5 K, schematic")
    bottom.step(time, code, where="post")
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "doc")
    sensitivity(target / "sens_tt.png")
    search(target / "search_tt.png")
