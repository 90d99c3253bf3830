"""For every trim code, the offsets that the window accepts; the null range and the overlaps.

A DC point of the whole sensor costs about a second, because ngspice needs gmin stepping at
each one, so we do not sweep every code. The comparators' trip points are swept once at code
0, and each code's VOUT is solved from three points around its null, where VOUT is linear in
the offset. One ngspice session serves every point, which saves loading the kit at each code."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import orthem  # noqa: E402

CODES = range(-63, 64)
FIRST_LSB_K = 0.45
PROBE_K = 0.4
TRIP_SPAN_K = 0.2
TRIP_STEP_K = 0.004
LINEAR_MV = 150.0


def session(run, fit_file):
    reference = run.param("iref", orthem.IREF)
    body = "\n".join([orthem.sensor(run, fit_file, static_code=0, reference=reference), "vtemp_n temp_n 0 0",
                      "vtemp_r temp_r 0 0", orthem.DC_OPTIONS])
    ngspice = orthem.Session(run, "trim", body, seconds=1800)
    ngspice.ask(orthem.continuation_commands(run), [])
    return ngspice


def probe(ngspice, run, code, guess):
    """VOUT, VREF, VH and VL at three offsets around a guess of the code's null, from one short
    sweep, so that only its first point is solved cold. The sweep ends half a step past the
    last point, which ngspice would drop a rounding error beyond the stop value."""
    points = np.array([guess - PROBE_K, guess, guess + PROBE_K])
    table = run.folder / "probe.txt"
    table.unlink(missing_ok=True)
    ngspice.ask([*orthem.set_code_commands(code, run.vdd),
                 f"dc vtemp_n {points[0]:.9g} {points[-1] + PROBE_K / 2:.9g} {PROBE_K:.9g}",
                 f"wrdata {table.name} v(vout) v(vref) v(xcore.vh) v(xcore.vl)"], [])
    data = np.loadtxt(table, ndmin=2)
    if data.shape != (3, 8) or np.abs(data[:, 0] - points).max() > 1e-4:
        raise orthem.BenchError(f"code {code}: the probe sweep printed {data.shape} values, not three points "
                                f"from {points[0]:.3f} to {points[-1]:.3f} K")
    return data[:, 0], data[:, 1::2]


def code_interval(ngspice, run, code, guess, trips):
    """The interval of offsets in the window for one code; retried where the guess was off."""
    for _ in range(4):
        offsets, rows = probe(ngspice, run, code, guess)
        error = rows[:, 0] - rows[:, 1]
        if np.abs(error).max() < LINEAR_MV * 1e-3:
            break
        slope = (error[2] - error[0]) / (offsets[2] - offsets[0])
        guess = guess - error[1] / slope if slope > 0 else guess + np.sign(-error[1]) * 2.0
    else:
        raise orthem.BenchError(f"code {code}: VOUT did not come within {LINEAR_MV} mV of VREF near {guess:.2f} K")
    return orthem.window_interval(offsets, rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3], trips)


def comparator_trips(ngspice, run):
    """Where each comparator switches, as VOUT less its window edge, from fine sweeps at code 0
    around the edges that VOUT's line through three points predicts."""
    offsets, rows = probe(ngspice, run, 0, 0.0)
    slope, intercept = np.polyfit(offsets, rows[:, 0], 1)
    trips = {}
    for name, level, output_column, edge_column, switch_column in (
            ("high", rows[:, 2].mean(), 1, 3, 7), ("low", rows[:, 3].mean(), 1, 5, 9)):
        guess = (level - intercept) / slope
        table = run.folder / f"trip_{name}.txt"
        table.unlink(missing_ok=True)
        ngspice.ask([*orthem.set_code_commands(0, run.vdd),
                     f"dc vtemp_n {guess - TRIP_SPAN_K:.4f} {guess + TRIP_SPAN_K:.4f} {TRIP_STEP_K}",
                     f"wrdata {table.name} v(vout) v(xcore.vh) v(xcore.vl) v(above) v(below)"], [])
        data = np.loadtxt(table)
        found = orthem.crossings(data[:, 0], data[:, switch_column], run.vdd / 2)
        if len(found) != 1:
            raise orthem.BenchError(f"the {name} comparator switches {len(found)} times within "
                                    f"{TRIP_SPAN_K} K of its predicted edge")
        at = found[0][0]
        trips[name] = float(np.interp(at, data[:, 0], data[:, output_column])
                            - np.interp(at, data[:, 0], data[:, edge_column]))
    return trips["high"], trips["low"]


def main():
    run = orthem.Run()
    fit_file, _ = run.fit_transducer()
    intervals, centres, slopes = {}, {}, {}
    with session(run, fit_file) as ngspice:
        trips = comparator_trips(ngspice, run)

        # walk out from code 0, each guess extrapolated from the two codes before it
        for direction in (1, -1):
            for magnitude in range(0 if direction > 0 else 1, 64):
                code = direction * magnitude
                if magnitude < 2:
                    guess = centres.get(0, 0.0) + code * FIRST_LSB_K
                else:
                    guess = 2 * centres[code - direction] - centres[code - 2 * direction]
                intervals[code], centres[code], slopes[code] = code_interval(ngspice, run, code, guess, trips)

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
        trip_high_mv=1e3 * trips[0],
        trip_low_mv=1e3 * trips[1],
    )


if __name__ == "__main__":
    orthem.run_bench(main, "trim")
