"""Sensitivity, linearity and headroom of the sensor at mid code."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import orthem  # noqa: E402

SPAN_K = 5.0
STEP_K = 0.1
CODES = (0, 63, -63)
NULL_SPAN_K = 45.0
NULL_STEP_K = 0.25
HEADROOM_V = 0.2


def main():
    run = orthem.Run()
    fit_file, _ = run.fit_transducer()
    lines = [orthem.sensor(run, fit_file, static_code=0),
             "vtemp_n temp_n 0 0", "vtemp_r temp_r 0 0", ".control",
             f"dc vtemp_n {-SPAN_K} {SPAN_K} {STEP_K}",
             "wrdata sweep.txt v(vout) v(vref)"]
    for code in CODES:
        lines += orthem.set_code_commands(code, run.vdd)
        lines += [f"dc vtemp_n {-NULL_SPAN_K} {NULL_SPAN_K} {NULL_STEP_K}",
                  f"wrdata headroom{code + 63}.txt v(vout)-v(vref) v(tdr)-v(tsr) v(tdn)-v(tsn)", "destroy all"]
    lines += [".endc"]
    run.ngspice("sens", "\n".join(lines))

    data = np.loadtxt(run.folder / "sweep.txt")
    offset, output = data[:, 0], data[:, 1] - data[:, 3]
    slope, deviation = orthem.line_fit(offset, output)

    figures = {"sensitivity_mv_per_k": 1e3 * slope, "nonlinearity_pct": 100 * deviation}
    for code in CODES:
        data = np.loadtxt(run.folder / f"headroom{code + 63}.txt")
        drain_r, drain_n = orthem.at_null(data[:, 0], data[:, 1], data[:, 3], data[:, 5])
        tag = {0: "0", 63: "p63", -63: "m63"}[code]
        figures[f"dr_headroom_margin_code{tag}_v"] = drain_r - HEADROOM_V
        figures[f"dn_headroom_margin_code{tag}_v"] = drain_n - HEADROOM_V
    orthem.report(**figures)


if __name__ == "__main__":
    try:
        main()
    except orthem.BenchError as error:
        print(f"sens bench failed: {error}", file=sys.stderr)
        sys.exit(1)
