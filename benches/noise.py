"""Input-referred noise of the sensor, 10 Hz to 10 kHz, estimated from .noise at code 0, at the
codes that the search reaches for the main bench's offsets, and at both end codes."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import orthem  # noqa: E402

SEARCH_OFFSETS_K = {"toff_m17p5": -17.5, "toff_p12p5": 12.5}
END_CODES = {"codep63": 63, "codem63": -63}
UNIT_K = 0.47
NULL_MV = 1.0
NULL_STEP_K = 1.0
NULL_MOVE_K = 5.0
NULL_TRIES = 12
TOTALS = re.compile(r"^noise (\S+): (.*)$")


def find_null(error, guess, step=NULL_STEP_K, tolerance=NULL_MV * 1e-3, tries=NULL_TRIES):
    """The offset at which error(offset), VOUT less VREF rising with the offset, is within
    tolerance of zero, by secant steps of at most NULL_MOVE_K. Where the output is flat or
    falls (saturated) it steps toward the null instead."""
    before, error_before = guess, error(guess)
    now = guess + (-step if error_before > 0 else step)
    error_now = error(now)
    for attempt in range(tries + 1):
        if not (math.isfinite(error_before) and math.isfinite(error_now)):
            raise orthem.BenchError(f"VOUT - VREF is no number near {now:.3f} K")
        if abs(error_now) < tolerance:
            return now
        if attempt == tries:
            break
        slope = (error_now - error_before) / (now - before)
        if slope > 0:
            move = max(-NULL_MOVE_K, min(NULL_MOVE_K, -error_now / slope))
        else:
            move = -math.copysign(2 * step, error_now)
        before, error_before = now, error_now
        now = now + move
        error_now = error(now)
    raise orthem.BenchError(f"VOUT did not come within {1e3 * tolerance:g} mV of VREF in {tries} steps "
                            f"(last {now:.3f} K, {1e3 * error_now:.2f} mV)")


def end_code_null(run, fit_file, code):
    body = "\n".join([orthem.sensor(run, fit_file, static_code=code), "vtemp_n temp_n 0 0", "vtemp_r temp_r 0 0",
                      orthem.DC_OPTIONS])
    with orthem.Session(run, f"null_code{code + 63}", body) as session:
        def error(offset):
            output, reference = session.ask([f"alter vtemp_n dc = {offset:.6f}", "op"], ["v(vout)", "v(vref)"])
            return output - reference
        return find_null(error, UNIT_K * code)


def noise_totals(log, labels):
    """Input noise (mK) and output noise (uV) for each label, from 'noise LABEL: input output'
    lines that each appear once."""
    found = {}
    for line in log.splitlines():
        match = TOTALS.match(line.strip())
        if not match:
            continue
        label, words = match[1], match[2].split()
        if label in found:
            raise orthem.BenchError(f"the noise totals at {label} were printed twice")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise orthem.BenchError(f"the noise totals at {label} read '{match[2]}'") from None
        if len(values) != 2 or not all(math.isfinite(v) and v > 0 for v in values):
            raise orthem.BenchError(f"the noise totals at {label} read '{match[2]}'")
        found[label] = tuple(values)
    missing = [label for label in labels if label not in found]
    if missing or len(found) != len(labels):
        raise orthem.BenchError(f"noise totals printed for {sorted(found)}, wanted {sorted(labels)}")
    return found


def noise_figures(totals, points):
    """Each point's figures and the worst input noise with its code. points maps a label to
    (code, offset)."""
    figures = {}
    for label, (code, offset) in points.items():
        figures[f"noise_mk_{label}"] = totals[label][0]
        figures[f"output_noise_uv_{label}"] = totals[label][1]
    worst = max(points, key=lambda label: totals[label][0])
    figures["noise_mk"] = totals[worst][0]
    figures["output_noise_uv"] = totals[worst][1]
    figures["noise_worst_code"] = points[worst][0]
    figures["noise_worst_offset_k"] = points[worst][1]
    return figures


def main():
    run = orthem.Run()
    fit_file, _ = run.fit_transducer()

    # where the sensor is read: code 0 at zero offset, the search's codes at their offsets,
    # the end codes at their own nulls
    points = {"code0": (0, 0.0)}
    for label, offset in SEARCH_OFFSETS_K.items():
        code, _ = orthem.search_code(run, fit_file, offset)
        points[label] = (code, offset)
    for label, code in END_CODES.items():
        points[label] = (code, end_code_null(run, fit_file, code))

    lines = [orthem.sensor(run, fit_file, static_code=0),
             "vtemp_n temp_n 0 dc 0 ac 1", "vtemp_r temp_r 0 0", ".control"]
    for label, (code, offset) in points.items():
        lines += orthem.set_code_commands(code, run.vdd)
        lines += [f"alter vtemp_n dc = {offset:.6f}",
                  "noise v(vout,vref) vtemp_n dec 20 10 10k",
                  "setplot noise2",
                  "let input_mk = 1000 * inoise_total",
                  "let output_uv = 1e6 * onoise_total",
                  f"echo \"noise {label}: $&input_mk $&output_uv\"",
                  "destroy all"]
    lines += [".endc"]
    log = run.ngspice("noise", "\n".join(lines))

    figures = noise_figures(noise_totals(log, list(points)), points)
    for label in SEARCH_OFFSETS_K:
        figures[f"search_code_{label}"] = points[label][0]
    for label in END_CODES:
        figures[f"null_offset_{label}_k"] = points[label][1]
    orthem.report(**figures)


if __name__ == "__main__":
    orthem.run_bench(main, "noise")
