"""Sensitivity, linearity and headroom of the sensor at mid code."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import orthem  # noqa: E402

SPAN_K = 5.0
STEP_K = 0.1
CODES = (0, 63, -63)


def main():
    run = orthem.Run()
    fit_file, _ = run.fit_transducer()
    lines = [orthem.sensor(run, fit_file, static_code=0),
             "vtemp_n temp_n 0 0", "vtemp_r temp_r 0 0", ".control",
             f"dc vtemp_n {-SPAN_K} {SPAN_K} {STEP_K}",
             "wrdata sweep.txt v(vout) v(vref)"]
    for code in CODES:
        lines += orthem.set_code_commands(code, run.vdd)
        lines += ["op",
                  f"print v(tdr)-v(tsr) v(tdn)-v(tsn) v(tsn) v(vout)",
                  f"let dr_margin = v(tdr) - v(tsr) - 0.2",
                  f"let dn_margin = v(tdn) - v(tsn) - 0.2",
                  f"echo \"headroom code {code}: $&dr_margin $&dn_margin\""]
    lines += [".endc"]
    log = run.ngspice("sens", "\n".join(lines))

    data = np.loadtxt(run.folder / "sweep.txt")
    offset, output = data[:, 0], data[:, 1] - data[:, 3]
    slope, deviation = orthem.line_fit(offset, output)

    figures = {"sensitivity_mv_per_k": 1e3 * slope, "nonlinearity_pct": 100 * deviation}
    margins = {}
    for line in log.splitlines():
        if line.startswith("headroom code"):
            words = line.replace(":", "").split()
            margins[int(words[2])] = (float(words[3]), float(words[4]))
    if sorted(margins) != sorted(CODES):
        raise orthem.BenchError(f"headroom printed for codes {sorted(margins)}, wanted {sorted(CODES)}")
    for code, (dr, dn) in margins.items():
        tag = {0: "0", 63: "p63", -63: "m63"}[code]
        figures[f"dr_headroom_margin_code{tag}_v"] = dr
        figures[f"dn_headroom_margin_code{tag}_v"] = dn
    orthem.report(**figures)


if __name__ == "__main__":
    try:
        main()
    except orthem.BenchError as error:
        print(f"sens bench failed: {error}", file=sys.stderr)
        sys.exit(1)
