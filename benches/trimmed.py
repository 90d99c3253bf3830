"""Sensitivity, linearity and supply shift of the sensor at the codes that a search leaves."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import orthem  # noqa: E402

SPAN_K = 5.0
SUPPLY_ENDS = {"low": 1.71, "high": 1.89}
# the main bench's offsets, read at the codes that the search reaches for them
TRIMMED_OFFSETS_K = {"toff_m17p5": -17.5, "toff_p12p5": 12.5}
TRIMMED_STEP_K = 0.25
# the supply shift at the trimmed codes and at both end codes, each a short sweep around its null
SHIFT_POINTS = ("m17p5", "p12p5", "codep63", "codem63")
SHIFT_SPAN_K = 1.0
SHIFT_STEP_K = 0.5
# the end codes' nulls only centre their shift sweeps, so a coarse grid finds them
END_CODES = (63, -63)
END_SPAN_K = 45.0
END_STEP_K = 2.5


def main():
    run = orthem.Run()
    fit_file, _ = run.fit_transducer()
    figures, nulls = trimmed_linearity(run, fit_file)
    ends = end_nulls(run, fit_file)
    points = {"m17p5": (figures["search_code_toff_m17p5"], nulls["toff_m17p5"]),
              "p12p5": (figures["search_code_toff_p12p5"], nulls["toff_p12p5"]),
              "codep63": (63, ends[63]), "codem63": (-63, ends[-63])}
    figures.update(trimmed_supply_shift(run, fit_file, points))
    orthem.report(**figures)


def end_nulls(run, fit_file):
    """Where VOUT crosses VREF at codes +63 and -63, from coarse sweeps over the whole range."""
    lines = [orthem.sensor(run, fit_file, static_code=0), "vtemp_n temp_n 0 0", "vtemp_r temp_r 0 0",
             orthem.DC_OPTIONS, ".control", *orthem.continuation_commands(run)]
    for code in END_CODES:
        lines += orthem.set_code_commands(code, run.vdd)
        lines += [f"dc vtemp_n {-END_SPAN_K} {END_SPAN_K} {END_STEP_K}", f"wrdata end{code + 63}.txt v(vout)-v(vref)"]
    lines += [".endc"]
    run.ngspice("trimmed_end_nulls", "\n".join(lines))
    nulls = {}
    for code in END_CODES:
        data = np.loadtxt(run.folder / f"end{code + 63}.txt", ndmin=2)
        nulls[code] = orthem.at_null(data[:, 0], data[:, 1], data[:, 0])[0]
    return nulls


def trimmed_linearity(run, fit_file):
    """Sensitivity and nonlinearity over +-SPAN_K around each of the main bench's offsets, at
    the code that the search reaches for it."""
    step = run.param("trimmed_step", TRIMMED_STEP_K)
    codes = {label: orthem.search_code(run, fit_file, offset)[0] for label, offset in TRIMMED_OFFSETS_K.items()}
    lines = [orthem.sensor(run, fit_file, static_code=0), "vtemp_n temp_n 0 0", "vtemp_r temp_r 0 0",
             orthem.DC_OPTIONS, ".control", *orthem.continuation_commands(run)]
    for label, offset in TRIMMED_OFFSETS_K.items():
        lines += orthem.set_code_commands(codes[label], run.vdd)
        lines += [f"dc vtemp_n {offset - SPAN_K} {offset + SPAN_K} {step}",
                  f"wrdata trimmed_{label}.txt v(vout) v(vref)", "destroy all"]
    lines += [".endc"]
    run.ngspice("trimmed_sweeps", "\n".join(lines))
    sweeps = {label: np.loadtxt(run.folder / f"trimmed_{label}.txt", ndmin=2) for label in TRIMMED_OFFSETS_K}
    figures = trimmed_figures(codes, sweeps, step)
    nulls = {label: orthem.at_null(data[:, 0], data[:, 1] - data[:, 3], data[:, 0])[0] for label, data in sweeps.items()}
    return figures, nulls


def trimmed_figures(codes, sweeps, step):
    """Each offset's search code, sensitivity and nonlinearity from its wrdata sweep (offset,
    VOUT, offset, VREF), and the worse of each over the offsets."""
    figures = {}
    for label, offset in TRIMMED_OFFSETS_K.items():
        data = sweeps[label]
        points = int(round(2 * SPAN_K / step)) + 1
        if data.shape != (points, 4) or abs(data[0, 0] - (offset - SPAN_K)) > 1e-6 or abs(data[-1, 0] - (offset + SPAN_K)) > 1e-6:
            raise orthem.BenchError(f"the sweep at {label} holds {data.shape} values, not {points} points "
                                    f"from {offset - SPAN_K} to {offset + SPAN_K} K")
        slope, deviation = orthem.line_fit(data[:, 0], data[:, 1] - data[:, 3])
        if slope <= 0:
            raise orthem.BenchError(f"VOUT falls with the offset at {label} ({1e3 * slope:.2f} mV/K)")
        figures[f"search_code_{label}"] = codes[label]
        figures[f"sensitivity_trimmed_{label}_mv_per_k"] = 1e3 * slope
        figures[f"nonlinearity_trimmed_{label}_pct"] = 100 * deviation
    figures["sensitivity_trimmed_mv_per_k"] = min(figures[f"sensitivity_trimmed_{label}_mv_per_k"] for label in TRIMMED_OFFSETS_K)
    figures["nonlinearity_trimmed_pct"] = max(figures[f"nonlinearity_trimmed_{label}_pct"] for label in TRIMMED_OFFSETS_K)
    return figures


def trimmed_supply_shift(run, fit_file, points):
    """The supply shift at each of points (label: code and its null at this corner's supply),
    from sweeps of SHIFT_SPAN_K either side of the null at this supply and at both ends."""
    supplies = {"nominal": run.vdd, **SUPPLY_ENDS}
    lines = [orthem.sensor(run, fit_file, static_code=0), "vtemp_n temp_n 0 0", "vtemp_r temp_r 0 0",
             orthem.DC_OPTIONS, ".control", *orthem.continuation_commands(run)]
    for label, (code, null) in points.items():
        start, stop = shift_sweep_ends(null)
        for name, level in supplies.items():
            # the trim pins are logic, so they follow the supply
            lines += [f"alter vsupply dc = {level:.4f}", *orthem.set_code_commands(code, level),
                      f"dc vtemp_n {start:.4f} {stop:.4f} {SHIFT_STEP_K}",
                      f"wrdata shift_{label}_{name}.txt v(vout) v(vref)", "destroy all"]
    lines += [".endc"]
    run.ngspice("trimmed_supply_shift", "\n".join(lines))
    sweeps = {label: {name: np.loadtxt(run.folder / f"shift_{label}_{name}.txt", ndmin=2) for name in supplies}
              for label in points}
    return supply_shift_figures(points, sweeps)


def shift_sweep_ends(null):
    """First and last offset of a supply-shift sweep around a null, on a 1 mK grid."""
    return round(null - SHIFT_SPAN_K, 3), round(null + SHIFT_SPAN_K, 3)


def supply_shift_figures(points, sweeps):
    """Each point's signed shift at either supply end and across the range, and the largest
    magnitude of the three, the worse of the two trimmed points (supply_shift_trimmed_k) and the worst of all (supply_shift_ends_k).
    sweeps maps a label to the wrdata sweeps (offset, VOUT, offset, VREF) at nominal, low and
    high supply; the sensitivity is the nominal sweep's own slope at the null."""
    if sorted(points) != sorted(SHIFT_POINTS) or sorted(sweeps) != sorted(SHIFT_POINTS):
        raise orthem.BenchError(f"supply shift wanted at {sorted(SHIFT_POINTS)}, got points {sorted(points)} "
                                f"and sweeps {sorted(sweeps)}")
    count = int(round(2 * SHIFT_SPAN_K / SHIFT_STEP_K)) + 1
    figures = {}
    for label in SHIFT_POINTS:
        start, stop = shift_sweep_ends(points[label][1])
        if sorted(sweeps[label]) != sorted(["nominal", *SUPPLY_ENDS]):
            raise orthem.BenchError(f"supply shift at {label}: sweeps at {sorted(sweeps[label])}")
        reading = {}
        for name, data in sweeps[label].items():
            data = np.asarray(data, float)
            if (data.shape != (count, 4) or not np.all(np.isfinite(data)) or abs(data[0, 0] - start) > 1e-6
                    or abs(data[-1, 0] - stop) > 1e-6):
                raise orthem.BenchError(f"supply shift at {label}, {name} supply: the sweep holds {data.shape} values, "
                                        f"not {count} points from {start} to {stop} K")
            reading[name] = (data[:, 0], data[:, 1] - data[:, 3])
        offset, error = reading.pop("nominal")
        slope, _ = orthem.line_fit(offset, error)
        null, shifts, worst = orthem.supply_shift(offset, error, slope, reading)
        figures[f"supply_shift_trimmed_{label}_null_k"] = null
        for name, shift in shifts.items():
            figures[f"supply_shift_trimmed_{label}_{name}_k"] = shift
        figures[f"supply_shift_trimmed_{label}_k"] = worst
    figures["supply_shift_trimmed_k"] = max(figures["supply_shift_trimmed_m17p5_k"], figures["supply_shift_trimmed_p12p5_k"])
    figures["supply_shift_ends_k"] = max(figures[f"supply_shift_trimmed_{label}_k"] for label in SHIFT_POINTS)
    return figures


if __name__ == "__main__":
    orthem.run_bench(main, "trimmed")
