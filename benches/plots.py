"""Datasheet plots, from the run folders of a sign-off run of signoff/orthem.toml."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "orthem" / "spec"
CORNERS = ("tt_27C_1v80", "ss_0C_1v71", "ff_85C_1v89")
VIEW = "schematic, drawn blocks extracted"


class PlotError(RuntimeError):
    pass


def find(roots, relative):
    """The first of the run roots that holds `relative`."""
    for root in roots:
        path = Path(root) / relative
        if path.exists():
            return path
    raise PlotError(f"no run holds {relative} (looked in {', '.join(str(r) for r in roots)})")


def transfer(roots, out):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        data = np.loadtxt(find(roots, f"sens/{corner}/sweep.txt"))
        axis.plot(data[:, 0], 1e3 * (data[:, 1] - data[:, 3]), label=corner)
    axis.set_xlabel("temperature difference T_N - T_R (K)")
    axis.set_ylabel("VOUT - VREF (mV)")
    axis.set_title(f"sens, code 0, {VIEW}", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def read_intervals(path):
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise PlotError(f"{path} holds no codes")
    try:
        codes = np.array([int(row["code"]) for row in rows])
        low = np.array([float(row["low_k"]) for row in rows])
        high = np.array([float(row["high_k"]) for row in rows])
    except (KeyError, TypeError, ValueError) as error:
        raise PlotError(f"{path}: unreadable row ({error})") from None
    return codes, low, high


def trim_intervals(roots, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.6), dpi=100, sharex=True)
    shown = 0
    for offset, corner in zip((-0.25, 0.0, 0.25), CORNERS):
        try:
            path = find(roots, f"trim/{corner}/intervals.csv")
        except PlotError:
            if corner == CORNERS[0]:
                raise
            continue
        codes, low, high = read_intervals(path)
        colour = f"C{CORNERS.index(corner)}"
        top.vlines(codes + offset, low, high, lw=1.2, label=corner, color=colour)
        # about the straight line through the centres, so that the overlaps show
        slope, intercept = np.polyfit(codes, (low + high) / 2, 1)
        line = slope * codes + intercept
        bottom.vlines(codes + offset, low - line, high - line, lw=1.2, color=colour)
        shown += 1
    top.set_ylabel("offset nulled (K)")
    top.set_title(f"trim, window intervals, {VIEW}", fontsize=9)
    top.legend(fontsize=8)
    bottom.set_ylabel("about the fitted line (K)")
    bottom.set_xlabel("trim code")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return shown


def search(roots, out):
    folder = find(roots, "main/tt_27C_1v80_toff_-17.5")
    data = np.loadtxt(folder / "wave.txt")
    time = 1e6 * data[:, 0]
    bits = [data[:, 2 * k + 1] > 0.9 for k in range(2, 9)]
    magnitude = sum(bit.astype(int) << (5 - k) for k, bit in enumerate(bits[1:]))
    code = np.where(bits[0], -magnitude, magnitude)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    top.plot(time, 1e3 * (data[:, 1] - data[:, 3]))
    top.set_ylim(-200, 200)
    top.set_ylabel("VOUT - VREF (mV)")
    top.set_title(f"main, tt_27C_1v80, toff = -17.5 K, {VIEW}", fontsize=8)
    bottom.step(time, code, where="post")
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("target", type=Path, help="folder for the PNG files")
    parser.add_argument("runs", type=Path, nargs="*", default=[RUNS],
                        help="spec folders of sign-off runs, searched in order")
    args = parser.parse_args(argv)
    transfer(args.runs, args.target / "transfer.png")
    trim_intervals(args.runs, args.target / "trim_intervals.png")
    search(args.runs, args.target / "search_tt.png")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plots: {error}")
