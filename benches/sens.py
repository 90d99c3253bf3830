"""Sensitivity, linearity and headroom of the sensor at mid code."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import orthem  # noqa: E402

SPAN_K = 5.0
STEP_K = 0.1
CODES = (0, 63, -63)
# tail and bias sinks, the TIA's output sink, the trim reference's feed and the alpha replica's
# sources and sinks: VDS over VDSAT (D5)
SINKS = {
    "itail_mirror": ("xbias.xm4", "nfet_01v8"), "itail_cascode": ("xbias.xm3", "nfet_01v8"),
    "tia_tail": ("xbias.xm5", "nfet_01v8"), "cmph_tail": ("xbias.xm6", "nfet_01v8"),
    "cmpl_tail": ("xbias.xm7", "nfet_01v8"), "vref_feed_mirror": ("xbias.xm9", "nfet_01v8"),
    "vref_feed_cascode": ("xbias.xm8", "nfet_01v8"), "tia_output_sink": ("xtia.xm7", "nfet_01v8"),
    "vref_sink": ("xladder.xm7", "nfet_01v8"), "bias_feed_mirror": ("xbias.xm11", "nfet_01v8"),
    "trim_source": ("xbias.xm13", "pfet_01v8_lvt"), "trim_source_cascode": ("xbias.xm29", "pfet_01v8_lvt"),
    "trim_cascode_bias": ("xbias.xm32", "nfet_01v8"),
    "window_source": ("xbias.xm33", "pfet_01v8_lvt"), "window_source_cascode": ("xbias.xm34", "pfet_01v8_lvt"),
    "window_mirror": ("xbias.xm36", "nfet_01v8"), "window_cascode": ("xbias.xm37", "nfet_01v8"),
    "replica_tail": ("xbias.xm38", "nfet_01v8"), "replica_mirror": ("xalpha.xmp2", "pfet_01v8_lvt"),
    "dv0_sink": ("xbias.xm41", "nfet_01v8"), "dv0_source_low": ("xbias.xm39", "pfet_01v8_lvt"),
    "dv0_source_high": ("xbias.xm40", "pfet_01v8_lvt"),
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
# each code's null is bracketed on a coarse grid, and its margins are read on the fine grid around it
COARSE_STEP_K = 2.5
FINE_HALF_SPAN_K = 1.0


def core_cells():
    """Instance name to cell name of the blocks that spice/orthem_core.spice places."""
    text = (orthem.ROOT / "spice" / "orthem_core.spice").read_text().replace("\n+", " ")
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].startswith("ot_"):
            cells[words[0].lower()] = words[-1]
    return cells


def probe_path(run, path, cells):
    """A schematic device path (xcore.xtia.xm7) as the same device in this run's netlist,
    schematic or extracted, and its model."""
    *instances, device = path.split(".")
    cell = "ot_transducer" if instances[-1] == "x1" else cells.get(instances[-1])
    if cell is None:
        raise orthem.BenchError(f"no cell for {path}")
    name, model = orthem.device_like(run.netlist, cell, device, orthem.ROOT / "build" / "cells" / f"{cell}.spice")
    return ".".join([*instances, name]), model


def main():
    run = orthem.Run()
    fit_file, _ = run.fit_transducer()
    lines = [orthem.sensor(run, fit_file, static_code=0),
             "vtemp_n temp_n 0 0", "vtemp_r temp_r 0 0", orthem.DC_OPTIONS, ".control",
             *orthem.continuation_commands(run),
             f"dc vtemp_n {-SPAN_K} {SPAN_K} {STEP_K}",
             "wrdata sweep.txt v(vout) v(vref)"]
    for name, level in SUPPLY_ENDS.items():
        lines += [f"alter vsupply dc = {level}", f"dc vtemp_n {-SPAN_K} {SPAN_K} {SUPPLY_STEP_K}",
                  f"wrdata supply_{name}.txt v(vout) v(vref)"]
    lines += [f"alter vsupply dc = {run.vdd:.4f}", "op"]
    cells = core_cells()
    for name, (device, _) in SINKS.items():
        path, model = probe_path(run, f"xcore.{device}", cells)
        vector = f"@m.{path}.msky130_fd_pr__{model}"
        lines += [f"let margin = abs({vector}[vds]) - abs({vector}[vdsat])", f"echo \"sink {name}: $&margin\""]
    stack = {name: probe_path(run, path, cells) for name, (path, _) in STACK.items()}
    for role, (name, model) in orthem.load_devices(run.netlist).items():
        stack[f"load_{role}"] = (f"xcore.xload.{name}", model)
    for code in CODES:
        lines += orthem.set_code_commands(code, run.vdd)
        lines += [f"dc vtemp_n {-NULL_SPAN_K} {NULL_SPAN_K} {COARSE_STEP_K}", f"wrdata coarse{code + 63}.txt v(vout)-v(vref)"]
    lines += [".endc"]
    log = run.ngspice("sens", "\n".join(lines))

    # margins at each code's null, from a fine sweep around the null that the coarse one brackets
    windows = {}
    for code in CODES:
        data = np.loadtxt(run.folder / f"coarse{code + 63}.txt", ndmin=2)
        windows[code] = fine_window(orthem.at_null(data[:, 0], data[:, 1], data[:, 0])[0])
    parameters = [f"@m.{path}.msky130_fd_pr__{model}[{key}]" for path, model in stack.values() for key in ("vds", "vdsat")]
    lines = [orthem.sensor(run, fit_file, static_code=0), "vtemp_n temp_n 0 0", "vtemp_r temp_r 0 0",
             orthem.DC_OPTIONS, ".control", *orthem.continuation_commands(run),
             "save v(vout) v(vref) v(tdr) v(tsr) v(tdn) v(tsn) " + " ".join(parameters)]
    for code in CODES:
        lines += orthem.set_code_commands(code, run.vdd)
        lines += [f"dc vtemp_n {windows[code][0]:.4f} {windows[code][1]:.4f} {NULL_STEP_K}",
                  f"wrdata headroom{code + 63}.txt v(vout)-v(vref) v(tdr)-v(tsr) v(tdn)-v(tsn) " + " ".join(parameters),
                  "destroy all"]
    lines += [".endc"]
    run.ngspice("sens_headroom", "\n".join(lines))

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
    for code in CODES:
        data = np.loadtxt(run.folder / f"headroom{code + 63}.txt", ndmin=2)
        drain_r, drain_n = orthem.at_null(data[:, 0], data[:, 1], data[:, 3], data[:, 5])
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
    orthem.report(**figures)


def fine_window(null):
    """First and last offset of the fine sweep around a null: the points of the NULL_STEP_K grid
    from -NULL_SPAN_K that cover FINE_HALF_SPAN_K either side of it. The grid is the whole
    span's, so the interpolation at the null uses the same two points as a sweep over it."""
    if not -NULL_SPAN_K < null < NULL_SPAN_K:
        raise orthem.BenchError(f"a null at {null} K lies outside the swept +-{NULL_SPAN_K} K")
    first = math.floor((null - FINE_HALF_SPAN_K + NULL_SPAN_K) / NULL_STEP_K)
    last = math.ceil((null + FINE_HALF_SPAN_K + NULL_SPAN_K) / NULL_STEP_K)
    count = int(round(2 * NULL_SPAN_K / NULL_STEP_K))
    return -NULL_SPAN_K + NULL_STEP_K * max(first, 0), -NULL_SPAN_K + NULL_STEP_K * min(last, count)


if __name__ == "__main__":
    orthem.run_bench(main, "sens")
