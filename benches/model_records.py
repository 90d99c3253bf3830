"""Model records too long for CI: the transfer at every code, and the reading across the trim range."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import orthem  # noqa: E402
import model_parameters  # noqa: E402
import model as model_bench  # noqa: E402

CELLS = ["ot_bias", "ot_transducer", "ot_load", "ot_trim", "ot_tia", "ot_cmp", "ot_ladder", "ot_alpha", "ot_vtrim"]
CODES = range(-63, 64)
TRANSFER_SPAN_K = 20.0
TRANSFER_STEP_K = 1.0
READING_SPAN_K = 30.0
READING_STEP_K = 0.5


def setup(corner, folder):
    run = orthem.local_run(corner, Path(folder).resolve(), CELLS)
    details = {}
    params = model_parameters.block_parameters(run, details)
    model_parameters.write_parameters(params, run.folder / "parameters.txt")
    print(f"# corner {corner}; block simulations of the xschem netlists (ot_load and ot_trim not extracted)")
    print("# parameters: " + ", ".join(f"{name} = {value:.6g} {model_parameters.PARAMETERS[name]}"
                                       for name, value in params.items()))
    return run, params


def transfer(run, params):
    """VOUT - VREF of the model at every code and every TRANSFER_STEP_K across the span, as a
    summary per code on stdout and every point in transfer.csv."""
    offsets = np.arange(-TRANSFER_SPAN_K, TRANSFER_SPAN_K + 1e-9, TRANSFER_STEP_K)
    points = [(code, float(x)) for code in CODES for x in offsets]
    outputs = np.array(model_bench.model_points(run, params, points, "transfer")).reshape(len(CODES), len(offsets))
    table = run.folder / "transfer.csv"
    with open(table, "w") as csv:
        csv.write("code," + ",".join(f"{x:g}" for x in offsets) + "\n")
        for code, row in zip(CODES, outputs):
            csv.write(f"{code}," + ",".join(f"{1e3 * value:.4f}" for value in row) + "\n")

    half = params["vw"]
    if table.is_relative_to(orthem.ROOT):
        table = table.relative_to(orthem.ROOT)
    print(f"# VOUT - VREF of the model from {-TRANSFER_SPAN_K:g} to {TRANSFER_SPAN_K:g} K every "
          f"{TRANSFER_STEP_K:g} K at each code; every point (mV) in {table}")
    print("# null, window edges and slope where they lie inside the sweep; '-' where they do not")
    print(f"{'code':>5} {'null_k':>8} {'low_k':>8} {'high_k':>8} {'slope_mv_per_k':>15} "
          f"{'at_m20_mv':>10} {'at_0_mv':>9} {'at_p20_mv':>10}")
    intervals = {}
    middle = len(offsets) // 2
    for code, row in zip(CODES, outputs):
        null = first_rise(offsets, row, 0.0)
        low, high = first_rise(offsets, row, -half), first_rise(offsets, row, half)
        slope = "-"
        if null is not None:
            where = min(max(int(np.searchsorted(offsets, null)), 1), len(offsets) - 1)
            slope = f"{1e3 * (row[where] - row[where - 1]) / TRANSFER_STEP_K:.2f}"
        if low is not None and high is not None:
            intervals[code] = (low, high)
        print(f"{code:>5} {shown(null):>8} {shown(low):>8} {shown(high):>8} {slope:>15} "
              f"{1e3 * row[0]:>10.1f} {1e3 * row[middle]:>9.1f} {1e3 * row[-1]:>10.1f}")
    if not intervals:
        raise model_parameters.ModelError("no code holds its window inside the sweep")
    overlap, where = orthem.least_overlap(intervals)
    print(f"# codes with their whole window inside the sweep: {len(intervals)}; offsets nulled with no gap: "
          f"+-{orthem.null_range(intervals):.2f} K (limited by the sweep); least overlap of adjacent windows "
          f"{overlap:.3f} K at codes {where} and {where + 1}")


def first_rise(offsets, row, level):
    if len(offsets) < 2 or len(offsets) != len(row) or not np.all(np.isfinite(row)):
        raise model_parameters.ModelError("a transfer row needs at least two finite points, one for each offset")
    found = [x for x, sign in orthem.crossings(offsets, row, level) if sign > 0]
    return found[0] if found else None


def shown(value):
    return "-" if value is None else f"{value:.3f}"


def reading(run, params):
    """A search of the model at every READING_STEP_K across the trim range, and the model's
    reading from that code and the transistors' VOUT - VREF at the same code and offset."""
    offsets = [round(float(x), 4) for x in np.arange(-READING_SPAN_K, READING_SPAN_K + 1e-9, READING_STEP_K)]
    bench = run.folder / "reading_tb.sv"
    bench.write_text(model_bench.reading_bench(offsets, run.temp))
    text = model_parameters.run_model(run.folder, bench, params, sources=[model_bench.SEARCH], name="reading")
    searches = model_bench.parse_searches(text, offsets)
    fit_file, _ = run.fit_transducer()
    transistors = model_bench.transistor_points(run, fit_file, [(code, wanted) for wanted, code, _, _ in searches])

    print(f"# searches of the model with ot_search from {-READING_SPAN_K:g} to {READING_SPAN_K:g} K every "
          f"{READING_STEP_K:g} K; the reading inverts the model's transfer on the transistors' VOUT - VREF "
          f"at the same code and offset")
    print(f"{'offset_k':>9} {'code':>5} {'done':>5} {'model_mv':>9} {'transistor_mv':>14} {'reading_k':>10} "
          f"{'error_k':>8} {'linear_error_k':>15}")
    done_at, errors, linear = [], [], []
    for (wanted, code, done, error), transistor in zip(searches, transistors):
        if done:
            value = model_bench.reading(code, transistor, params)
            straight = model_bench.linear_reading(code, transistor, params)
            done_at.append(wanted)
            errors.append(value)
            linear.append(straight)
            print(f"{wanted:>9.2f} {code:>5} {int(done):>5} {1e3 * error:>9.2f} {1e3 * transistor:>14.2f} "
                  f"{value:>10.4f} {value - wanted:>8.4f} {straight - wanted:>15.4f}")
        else:
            print(f"{wanted:>9.2f} {code:>5} {int(done):>5} {1e3 * error:>9.2f} {1e3 * transistor:>14.2f} "
                  f"{'-':>10} {'-':>8} {'-':>15}")
    if not done_at:
        raise model_parameters.ModelError("no search reached DONE")
    inside = [(x, r) for x, r in zip(done_at, errors) if abs(x) <= 20.0]
    worst, where = model_bench.worst_error(done_at, errors)
    worst_inside, where_inside = model_bench.worst_error([x for x, _ in inside], [r for _, r in inside])
    worst_linear, where_linear = model_bench.worst_error(done_at, linear)
    print(f"# DONE at {len(done_at)} of {len(offsets)} offsets, from {min(done_at):g} to {max(done_at):g} K; "
          f"worst reading error {worst_inside:.3f} K at {where_inside:g} K over -20 to +20 K and {worst:.3f} K "
          f"at {where:g} K over all; with a straight-line transfer {worst_linear:.3f} K at {where_linear:g} K")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["transfer", "reading"])
    parser.add_argument("corner", choices=sorted(orthem.corners()))
    parser.add_argument("--out", help="run folder (default build/model-records/RECORD-CORNER)")
    options = parser.parse_args(argv)
    folder = options.out or orthem.ROOT / "build" / "model-records" / f"{options.record}-{options.corner}"
    run, params = setup(options.corner, folder)
    {"transfer": transfer, "reading": reading}[options.record](run, params)


if __name__ == "__main__":
    orthem.run_bench(main, "model records")
