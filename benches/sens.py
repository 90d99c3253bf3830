"""Sensitivity, linearity and headroom of the sensor at mid code."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import orthem  # noqa: E402

SPAN_K = 5.0
STEP_K = 0.1
CODES = (0, 63, -63)
# tail and bias sinks, the TIA's output sink and the trim reference's feed: VDS over VDSAT (D5)
SINKS = {
    "itail_mirror": ("xbias.xm4", "nfet_01v8"), "itail_cascode": ("xbias.xm3", "nfet_01v8"),
    "tia_tail": ("xbias.xm5", "nfet_01v8"), "cmph_tail": ("xbias.xm6", "nfet_01v8"),
    "cmpl_tail": ("xbias.xm7", "nfet_01v8"), "window_mirror": ("xbias.xm9", "nfet_01v8"),
    "window_cascode": ("xbias.xm8", "nfet_01v8"), "tia_output_sink": ("xtia.xm7", "nfet_01v8"),
    "vref_sink": ("xladder.xm7", "nfet_01v8"),
    "trim_feed_mirror": ("xbias.xm25", "nfet_01v8"), "trim_feed_cascode": ("xbias.xm26", "nfet_01v8_lvt"),
    "trim_source": ("xbias.xm13", "pfet_01v8_lvt"), "trim_source_cascode": ("xbias.xm29", "pfet_01v8_lvt"),
}
# the stack from VDD to VSS, the VREF replica beside it and both comparators' pairs and mirror
# diodes, whose inputs sit at VREF: VDS over VDSAT at each code's null (D15). The comparators'
# output-side mirror devices are left out, because at the null each stage has decided and its
# output sits near VDD. The load is found by its nets, because its extraction names its fingers
# afresh.
STACK = {
    "transducer_n": ("xtransducer_n.x1.xm1", "nfet_01v8"), "transducer_r": ("xtransducer_r.x1.xm1", "nfet_01v8"),
    "tail_cascode": ("xcore.xbias.xm3", "nfet_01v8"), "tail_mirror": ("xcore.xbias.xm4", "nfet_01v8"),
    "vref_replica": ("xcore.xladder.xm6", "pfet_01v8_lvt"), "vref_sink": ("xcore.xladder.xm7", "nfet_01v8"),
    "cmph_pair_inp": ("xcore.xcmp_h.xm1", "nfet_01v8"), "cmph_pair_inn": ("xcore.xcmp_h.xm2", "nfet_01v8"),
    "cmph_mirror": ("xcore.xcmp_h.xm4", "pfet_01v8_lvt"),
    "cmpl_pair_inp": ("xcore.xcmp_l.xm1", "nfet_01v8"), "cmpl_pair_inn": ("xcore.xcmp_l.xm2", "nfet_01v8"),
    "cmpl_mirror": ("xcore.xcmp_l.xm4", "pfet_01v8_lvt"),
}
NULL_SPAN_K = 45.0
NULL_STEP_K = 0.25
HEADROOM_V = 0.2
SUPPLY_ENDS = {"low": 1.71, "high": 1.89}
SUPPLY_STEP_K = 0.5
# the main bench's offsets, read at the codes that the search reaches for them
TRIMMED_OFFSETS_K = {"toff_m17p5": -17.5, "toff_p12p5": 12.5}
TRIMMED_STEP_K = 0.25
# the supply shift at the trimmed codes and at both end codes, each a short sweep around its null
SHIFT_POINTS = ("m17p5", "p12p5", "codep63", "codem63")
SHIFT_SPAN_K = 1.0
SHIFT_STEP_K = 0.5


def main():
    run = orthem.Run()
    fit_file, _ = run.fit_transducer()
    lines = [orthem.sensor(run, fit_file, static_code=0),
             "vtemp_n temp_n 0 0", "vtemp_r temp_r 0 0", ".control",
             f"dc vtemp_n {-SPAN_K} {SPAN_K} {STEP_K}",
             "wrdata sweep.txt v(vout) v(vref)"]
    for name, level in SUPPLY_ENDS.items():
        lines += [f"alter vsupply dc = {level}", f"dc vtemp_n {-SPAN_K} {SPAN_K} {SUPPLY_STEP_K}",
                  f"wrdata supply_{name}.txt v(vout) v(vref)"]
    lines += [f"alter vsupply dc = {run.vdd:.4f}", "op"]
    for name, (device, model) in SINKS.items():
        vector = f"@m.xcore.{device}.msky130_fd_pr__{model}"
        lines += [f"let margin = abs({vector}[vds]) - abs({vector}[vdsat])", f"echo \"sink {name}: $&margin\""]
    stack = dict(STACK)
    for role, (name, model) in orthem.load_devices(run.netlist).items():
        stack[f"load_{role}"] = (f"xcore.xload.{name}", model)
    parameters = [f"@m.{path}.msky130_fd_pr__{model}[{key}]" for path, model in stack.values() for key in ("vds", "vdsat")]
    lines.append("save v(vout) v(vref) v(tdr) v(tsr) v(tdn) v(tsn) " + " ".join(parameters))
    for code in CODES:
        lines += orthem.set_code_commands(code, run.vdd)
        lines += [f"dc vtemp_n {-NULL_SPAN_K} {NULL_SPAN_K} {NULL_STEP_K}",
                  f"wrdata headroom{code + 63}.txt v(vout)-v(vref) v(tdr)-v(tsr) v(tdn)-v(tsn) " + " ".join(parameters),
                  "destroy all"]
    # later analyses save every node again
    lines += ["save all", ".endc"]
    log = run.ngspice("sens", "\n".join(lines))

    data = np.loadtxt(run.folder / "sweep.txt")
    offset, output = data[:, 0], data[:, 1] - data[:, 3]
    slope, deviation = orthem.line_fit(offset, output)

    figures = {"sensitivity_mv_per_k": 1e3 * slope, "nonlinearity_pct": 100 * deviation}

    # reading after trim at either end of the supply range, at code 0's null
    moved = {}
    for name in SUPPLY_ENDS:
        data = np.loadtxt(run.folder / f"supply_{name}.txt")
        moved[name] = (data[:, 0], data[:, 1] - data[:, 3])
    null, shifts, worst = orthem.supply_shift(offset, output, slope, moved)
    figures["code0_offset_k"] = null
    for name, shift in shifts.items():
        figures[f"supply_shift_{name}_k"] = shift
    figures["supply_shift_k"] = worst
    end_nulls = {}
    for code in CODES:
        data = np.loadtxt(run.folder / f"headroom{code + 63}.txt")
        drain_r, drain_n, end_nulls[code] = orthem.at_null(data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 0])
        tag = {0: "0", 63: "p63", -63: "m63"}[code]
        figures[f"dr_headroom_margin_code{tag}_v"] = drain_r - HEADROOM_V
        figures[f"dn_headroom_margin_code{tag}_v"] = drain_n - HEADROOM_V
        columns = [data[:, 7 + 2 * k] for k in range(2 * len(stack))]
        values = orthem.at_null(data[:, 0], data[:, 1], *columns)
        for k, name in enumerate(stack):
            figures[f"stack_margin_{name}_code{tag}_v"] = abs(values[2 * k]) - abs(values[2 * k + 1])
    sinks = {line.split()[1].rstrip(":"): float(line.split()[2]) for line in log.splitlines() if line.startswith("sink ")}
    if sorted(sinks) != sorted(SINKS):
        raise orthem.BenchError(f"sink margins printed for {sorted(sinks)}, wanted {sorted(SINKS)}")
    for name, margin in sinks.items():
        figures[f"sink_margin_{name}_v"] = margin
    figures["dr_headroom_margin_v"] = min(v for k, v in figures.items() if k.startswith("dr_headroom_margin_code"))
    figures["dn_headroom_margin_v"] = min(v for k, v in figures.items() if k.startswith("dn_headroom_margin_code"))
    figures["sink_margin_v"] = min(sinks.values())
    figures["stack_margin_v"] = min(v for k, v in figures.items() if k.startswith("stack_margin_"))
    trimmed, trimmed_nulls = trimmed_linearity(run, fit_file)
    figures.update(trimmed)
    points = {"m17p5": (trimmed["search_code_toff_m17p5"], trimmed_nulls["toff_m17p5"]),
              "p12p5": (trimmed["search_code_toff_p12p5"], trimmed_nulls["toff_p12p5"]),
              "codep63": (63, end_nulls[63]), "codem63": (-63, end_nulls[-63])}
    figures.update(trimmed_supply_shift(run, fit_file, points))
    orthem.report(**figures)


def trimmed_linearity(run, fit_file):
    """Sensitivity and nonlinearity over +-SPAN_K around each of the main bench's offsets, at
    the code that the search reaches for it."""
    step = run.param("trimmed_step", TRIMMED_STEP_K)
    codes = {label: orthem.search_code(run, fit_file, offset)[0] for label, offset in TRIMMED_OFFSETS_K.items()}
    lines = [orthem.sensor(run, fit_file, static_code=0), "vtemp_n temp_n 0 0", "vtemp_r temp_r 0 0", ".control"]
    for label, offset in TRIMMED_OFFSETS_K.items():
        lines += orthem.set_code_commands(codes[label], run.vdd)
        lines += [f"dc vtemp_n {offset - SPAN_K} {offset + SPAN_K} {step}",
                  f"wrdata trimmed_{label}.txt v(vout) v(vref)", "destroy all"]
    lines += [".endc"]
    run.ngspice("sens_trimmed", "\n".join(lines))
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
    lines = [orthem.sensor(run, fit_file, static_code=0), "vtemp_n temp_n 0 0", "vtemp_r temp_r 0 0", ".control"]
    for label, (code, null) in points.items():
        start, stop = shift_sweep_ends(null)
        for name, level in supplies.items():
            # the trim pins are logic, so they follow the supply
            lines += [f"alter vsupply dc = {level:.4f}", *orthem.set_code_commands(code, level),
                      f"dc vtemp_n {start:.4f} {stop:.4f} {SHIFT_STEP_K}",
                      f"wrdata shift_{label}_{name}.txt v(vout) v(vref)", "destroy all"]
    lines += [".endc"]
    run.ngspice("sens_supply_shift", "\n".join(lines))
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
    orthem.run_bench(main, "sens")
