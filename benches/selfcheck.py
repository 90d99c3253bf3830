"""Self-checking bench: ot_search around the real-number model in Icarus, with the model's
parameters from this run's own block simulations."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import orthem  # noqa: E402
import model_parameters  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model as model_bench  # noqa: E402

RTL = orthem.ROOT / "rtl" / "ot_search.sv"
TESTBENCH = orthem.ROOT / "benches" / "selfcheck_tb.sv"
FULL_SCALE = 63

SWEEP_K = [step * 2.5 for step in range(-8, 9)]
SATURATE_K = 35.0
SATURATE_BEYOND_K = 5.0
NAMED_K = {"step_positive": 12.5, "step_negative": -17.5, "after_load": 7.5, "restart": -12.5,
           "after_reset": 17.5, "bias_late": -7.5, "bias_dip": 10.0, "bias_pause": 15.0}

# A code counts as allowed up to this far outside its window's edge, because the model's
# comparators decide on a settled output that can sit on the edge itself.
EDGE_K = 0.01

# the testbench's own checks besides one for each null: SAT 3, +1 K steps 4, stored code 4,
# LOAD in a search 1, START after LOAD 4, LOAD with START 1, CODE_IN hold 4, restart 2,
# reset 2, BIAS_OK late with START 2, LOAD before BIAS_OK 2, BIAS_OK dip 2, BIAS_OK dips in a
# search 2, monitors 3
SEQUENCE_CHECKS = 36

LINE = re.compile(r"selfcheck: (?:(pass|fail): ([^|]+?)(?: \| .*)?|summary (\d+) run, (\d+) passed|"
                  r"(both sides enabled at .*|side changed without a clock at zero at .*))")


# where the model says each code nulls, from the model bench's own inverse transfer

def window_edge(params, code, error):
    """The offset at which a code puts VOUT - VREF at `error`, or an infinity of the right sign
    where the pair's tanh cannot reach it."""
    try:
        return model_bench.reading(code, error, params)
    except model_parameters.ModelError:
        share = model_bench.balance(code, error, params) / (model_bench.gain(params) * params["i_t"])
        return math.copysign(math.inf, share)


def window_edges(params, code):
    """The offsets between which the model holds a code's output inside the window."""
    return window_edge(params, code, -params["vw"]), window_edge(params, code, params["vw"])


def allowed_codes(params, offset):
    """The lowest and highest code whose window holds the offset; lowest > highest when none does."""
    codes = []
    for code in range(-FULL_SCALE, FULL_SCALE + 1):
        low, high = window_edges(params, code)
        if low - EDGE_K <= offset <= high + EDGE_K:
            codes.append(code)
    return (min(codes), max(codes)) if codes else (1, 0)


def carry_offsets(params, sign):
    """The nulls of codes 31 and 32 on one side, and the middle of their windows' overlap."""
    try:
        inner = model_bench.reading(sign * 31, 0.0, params)
        outer = model_bench.reading(sign * 32, 0.0, params)
    except model_parameters.ModelError:
        raise orthem.BenchError(f"the model cannot reach code {sign * 32:+d}, so the carry is not tested") from None
    edges_31, edges_32 = window_edges(params, sign * 31), window_edges(params, sign * 32)
    inner_edge, outer_edge = (edges_31[1], edges_32[0]) if sign > 0 else (edges_31[0], edges_32[1])
    return {31: inner, 31.5: (inner_edge + outer_edge) / 2, 32: outer}


def plan_cases(params, temp):
    """The testbench's cases as (kind, name, offset, lowest code, highest code)."""
    cases = [("ambient", "ambient", model_bench.KELVIN + temp, 0, 0)]
    for offset in SWEEP_K:
        cases.append(("null", f"sweep_{offset:+.1f}K", offset, *allowed_codes(params, offset)))

    for sign, label in ((1, "+"), (-1, "-")):
        for units, offset in carry_offsets(params, sign).items():
            cases.append(("null", f"carry_{label}{units:g}", offset, *allowed_codes(params, offset)))

    # beyond the last code's window on each side; where the pair cannot get past it, SAT is
    # still tested at SATURATE_K and will fail
    for sign, name in ((1, "saturate_positive"), (-1, "saturate_negative")):
        reach = abs(window_edges(params, sign * FULL_SCALE)[1 if sign > 0 else 0])
        offset = sign * (max(SATURATE_K, reach + SATURATE_BEYOND_K) if math.isfinite(reach) else SATURATE_K)
        cases.append(("saturate", name, offset, sign * FULL_SCALE, sign * FULL_SCALE))

    for name, offset in NAMED_K.items():
        cases.append(("point", name, offset, *allowed_codes(params, offset)))
    return cases


def write_cases(cases, path):
    Path(path).write_text("".join(f"{kind} {name} {offset:.6f} {low} {high}\n"
                                  for kind, name, offset, low, high in cases))


def expected_checks(cases):
    return sum(1 for case in cases if case[0] == "null") + SEQUENCE_CHECKS


# the testbench's report

def count_failures(log, expected):
    """Failures as checks expected less checks passed, from the testbench's output; also the
    checks passed and run. Lines of other sources are skipped, but every selfcheck line must
    parse, each check may appear once, and the summary must agree with the lines."""
    passed, failed = set(), set()
    summary = None
    for number, line in enumerate(log.splitlines(), 1):
        line = line.strip()
        if not line.startswith("selfcheck:"):
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise orthem.BenchError(f"line {number} does not parse: {line!r}")
        verdict, name, run, good, _ = match.groups()
        if verdict:
            if name in passed or name in failed:
                raise orthem.BenchError(f"check {name!r} is reported twice")
            (passed if verdict == "pass" else failed).add(name)
        elif run is not None:
            if summary is not None:
                raise orthem.BenchError("the testbench printed two summaries")
            summary = (int(run), int(good))

    if summary is None:
        raise orthem.BenchError("the testbench printed no summary, so it did not finish")
    if summary != (len(passed) + len(failed), len(passed)):
        raise orthem.BenchError(f"the summary says {summary[0]} run and {summary[1]} passed, the lines "
                                f"{len(passed) + len(failed)} and {len(passed)}")
    if len(passed) + len(failed) > expected:
        raise orthem.BenchError(f"{len(passed) + len(failed)} checks ran where {expected} were expected")
    return expected - len(passed), len(passed), len(passed) + len(failed)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="search logic to check (default: the product's)")
    parser.add_argument("--parameters", type=Path, help="a parameter file in place of the block simulations")
    parser.add_argument("--temp", type=float, default=27.0, help="corner temperature in C, with --parameters")
    parser.add_argument("--out", type=Path, help="run folder, with --parameters")
    options = parser.parse_args(argv)

    if options.parameters:
        if options.out is None:
            raise orthem.BenchError("--parameters needs --out")
        folder, temp = options.out.resolve(), options.temp
        folder.mkdir(parents=True, exist_ok=True)
        params = model_parameters.read_parameters(options.parameters)
    else:
        run = orthem.Run()
        folder, temp = run.folder.resolve(), run.temp
        params = model_parameters.block_parameters(run)
    model_parameters.write_parameters(params, folder / "model_parameters.txt")

    cases = plan_cases(params, temp)
    write_cases(cases, folder / "selfcheck_cases.txt")
    text = model_parameters.run_model(folder, TESTBENCH, params, sources=[options.rtl.resolve()], name="selfcheck")
    expected = expected_checks(cases)
    failures, passed, run_count = count_failures(text, expected)
    for line in text.splitlines():
        if line.startswith(("selfcheck: fail", "selfcheck: both", "selfcheck: side")):
            print(line, file=sys.stderr)
    carry = next(offset for _, name, offset, _, _ in cases if name == "carry_+31.5")
    orthem.report(failures=failures, checks_expected=expected, checks_passed=passed, checks_run=run_count,
                  carry_offset_k=carry)


if __name__ == "__main__":
    orthem.run_bench(main, "selfcheck")
