"""For every trim code, the offsets that the window accepts; the null range and the overlaps."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import orthem  # noqa: E402

CODES = range(-63, 64)
COARSE_SPAN_K = 45.0
COARSE_STEP_K = 0.5
FINE_SPAN_K = 1.0
FINE_STEP_K = 0.005


def sweep_codes(run, fit_file, name, ranges, vectors):
    """One ngspice run: a DC sweep of the near offset for each code over its own range."""
    lines = [orthem.sensor(run, fit_file, static_code=0), "vtemp_n temp_n 0 0", "vtemp_r temp_r 0 0", ".control"]
    for code, (start, stop, step) in ranges.items():
        lines += orthem.set_code_commands(code, run.vdd)
        lines += [f"dc vtemp_n {start:.4f} {stop:.4f} {step:g}",
                  f"wrdata {name}_{code + 63}.txt {vectors}", "destroy all"]
    lines.append(".endc")
    run.ngspice(name, "\n".join(lines))
    out = {}
    for code in ranges:
        data = np.loadtxt(run.folder / f"{name}_{code + 63}.txt")
        out[code] = (data[:, 0], data[:, 1::2])
    return out


def main():
    run = orthem.Run()
    fit_file, _ = run.fit_transducer()

    # where each code nulls: VOUT crosses VREF
    coarse = sweep_codes(run, fit_file, "coarse", {c: (-COARSE_SPAN_K, COARSE_SPAN_K, COARSE_STEP_K) for c in CODES},
                         "v(vout) v(vref)")
    centres, slopes = {}, {}
    for code, (offset, columns) in coarse.items():
        found = [x for x, sign in orthem.crossings(offset, columns[:, 0] - columns[:, 1], 0.0) if sign > 0]
        if len(found) != 1:
            raise orthem.BenchError(f"code {code}: VOUT crosses VREF {len(found)} times over +-{COARSE_SPAN_K} K")
        centres[code] = found[0]
        near = np.abs(offset - found[0]) <= 1.01
        slopes[code] = np.polyfit(offset[near], columns[near, 0], 1)[0]

    # window edges, finely
    fine = sweep_codes(run, fit_file, "fine",
                       {c: (centres[c] - FINE_SPAN_K, centres[c] + FINE_SPAN_K, FINE_STEP_K) for c in CODES},
                       "v(above) v(below)")
    intervals = {code: orthem.window_intervals(offset, columns[:, 0], columns[:, 1], run.vdd / 2)
                 for code, (offset, columns) in fine.items()}

    overlap_k, where = orthem.least_overlap(intervals)
    steps = np.diff([centres[c] for c in CODES])
    widths = np.array([intervals[c][1] - intervals[c][0] for c in CODES])
    with open(run.folder / "intervals.csv", "w") as table:
        table.write("code,low_k,high_k,centre_k,slope_mv_per_k\n")
        for code in CODES:
            table.write(f"{code},{intervals[code][0]:.5f},{intervals[code][1]:.5f},{centres[code]:.5f},"
                        f"{1e3 * slopes[code]:.4f}\n")
    orthem.report(
        null_range_k=orthem.null_range(intervals),
        least_overlap_mv=1e3 * overlap_k * slopes[where],
        least_overlap_k=overlap_k,
        least_overlap_code=where,
        lsb_mean_k=float(steps.mean()),
        lsb_max_k=float(steps.max()),
        window_over_step_min=float((widths[:-1] / steps).min()),
        reach_positive_k=intervals[63][1],
        reach_negative_k=-intervals[-63][0],
    )


if __name__ == "__main__":
    try:
        main()
    except orthem.BenchError as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
