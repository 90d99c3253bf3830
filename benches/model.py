"""The real-number model against the transistors at one corner, and its reading after a search."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import orthem  # noqa: E402
import model_parameters  # noqa: E402

SPAN_K = 5.0
STEP_K = 0.5
CHECK_CODE = 8
SETTLE_TAUS = 40
READING_SPAN_K = 20.0
READING_STEP_K = 2.5
CARRY_UNITS = 31.5
CARRY_NEAR_K = 0.25
SEARCH = orthem.ROOT / "rtl" / "ot_search.sv"
SEARCH_CLOCKS = 400
HOLD_NS = 10000
KELVIN = 273.15

POINT = re.compile(r"^point (-?\d+) (\S+) (\S+) (\S+)$", re.M)
READING = re.compile(r"^reading (\S+) ([01]) (\d+) ([01x]) ([01x]) (\S+) (\S+)$", re.M)


# testbenches

def enables(code):
    """EN_N and EN_R of a signed code, as code_levels has them: c > 0 trims side R."""
    if not -63 <= code <= 63:
        raise model_parameters.ModelError(f"trim code {code} is outside -63..63")
    return (-code if code < 0 else 0), (code if code > 0 else 0)


def sweep_bench(points, params, temp):
    """A testbench that holds each (code, offset) until the output settles and prints it."""
    settle_ns = max(1000, int(math.ceil(SETTLE_TAUS * params["tau"] * 1e9)))
    lines = ["`timescale 1ns / 1ps", "module model_sweep;",
             "    real t_n, t_r, vout, vref, iref;", "    logic [5:0] en_n, en_r;", "    logic above, below, bias_ok;",
             "    orthem_model dut (.*);", "    initial begin", f"        t_r = {KELVIN + temp:.4f};",
             f"        iref = {orthem.IREF:g};"]
    for code, offset in points:
        side_n, side_r = enables(code)
        lines += [f"        en_n = 6'd{side_n}; en_r = 6'd{side_r}; t_n = t_r + {offset:.6f};",
                  f"        #{settle_ns};",
                  f"        $display(\"point {code} %.6f %.9f %.9f\", t_n - t_r, vout, vref);"]
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def model_points(run, params, points, name):
    """VOUT - VREF of the model in Icarus at each (code, offset), keyed the same way."""
    bench = run.folder / f"{name}_tb.sv"
    bench.write_text(sweep_bench(points, params, run.temp))
    text = model_parameters.run_model(run.folder, bench, params, name=name)
    found = {}
    for code, offset, output, reference in POINT.findall(text):
        found[(int(code), round(float(offset), 4))] = float(output) - float(reference)
    wanted = [(code, round(offset, 4)) for code, offset in points]
    missing = [key for key in wanted if key not in found]
    if missing or len(found) != len(set(wanted)):
        raise model_parameters.ModelError(f"the model printed {len(found)} of {len(set(wanted))} points")
    return [found[key] for key in wanted]


def search_ports():
    """The stored-code load ports tied off and BIAS_OK from the model, where ot_search has them."""
    if not SEARCH.is_file():
        raise model_parameters.ModelError(f"{SEARCH} is missing")
    text = SEARCH.read_text()
    header = re.search(r"module\s+ot_search\s*\((.*?)\);", text, re.S)
    if not header:
        raise model_parameters.ModelError(f"{SEARCH} declares no ot_search port list")
    ports = set(re.findall(r"\b(\w+)\s*(?:,|$)", header.group(1), re.M))
    tied = []
    if "load" in ports:
        tied.append(".load(1'b0)")
    if "code_in" in ports:
        tied.append(".code_in(7'd0)")
    if "bias_ok" in ports:
        tied.append(".bias_ok")
    return tied


def reading_bench(offsets, temp):
    """The model with ot_search at each offset: reset, START held four clocks, then the code and
    the output once DONE or SAT has been up for a while."""
    tied = "".join(", " + port for port in search_ports())
    lines = [
        "`timescale 1ns / 1ps", "module model_reading;",
        "    real t_n, t_r, vout, vref, iref;", "    logic [5:0] en_n, en_r;", "    logic above, below, bias_ok;",
        "    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;", "    logic [6:0] code;", "    logic done, sat;",
        "    orthem_model sensor (.*);",
        f"    ot_search search (.clk, .rst_n, .start, .above, .below, .en_n, .en_r, .code, .done, .sat{tied});",
        "    always #500 clk = ~clk;",
        "    task automatic search_at(input real offset);",
        "        t_n = t_r + offset;",
        "        rst_n = 1'b0;",
        "        repeat (3) @(negedge clk);",
        "        rst_n = 1'b1;",
        "        @(negedge clk) start = 1'b1;",
        "        repeat (4) @(negedge clk);",
        "        start = 1'b0;",
        f"        repeat ({SEARCH_CLOCKS}) begin",
        "            @(posedge clk);",
        "            if (done || sat) break;",
        "        end",
        f"        #{HOLD_NS};",
        "        $display(\"reading %.6f %b %0d %b %b %.9f %.9f\", offset, code[6], code[5:0], done, sat, vout, vref);",
        "    endtask",
        "    initial begin",
        f"        t_r = {KELVIN + temp:.4f};",
        f"        iref = {orthem.IREF:g};",
    ]
    lines += [f"        search_at({offset:.6f});" for offset in offsets]
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


# measurements

def relative_error_pct(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0:
        raise model_parameters.ModelError(f"a reference sensitivity of {reference} cannot be compared with")
    return 100 * abs(value - reference) / reference


def null_offset(offsets, output):
    """Where the best-fit line through VOUT - VREF crosses zero, which may lie outside the sweep."""
    slope, _ = orthem.line_fit(offsets, output)
    if slope <= 0:
        raise model_parameters.ModelError(f"VOUT falls with the offset ({1e3 * slope:.2f} mV/K)")
    return float(np.mean(offsets) - np.mean(output) / slope)


def gain(params):
    return (1 + params["k"]) / 2 * params["degeneration"]


def trim_units(code, params):
    """n_N - w_R * n_R of a signed code."""
    return -code if code < 0 else -params["trim_weight_r"] * code


def balance(code, error, params):
    """The pair's share of VOUT - VREF, in amperes, once the offset and trim currents are taken off."""
    return error / params["rf"] - params["i_os"] - params["i_u"] * trim_units(code, params)


def reading(code, error, params):
    """The offset temperature that the model's own transfer gives for a code and VOUT - VREF:
    the root of alpha*dT + alpha_curvature*dT^2/2 = 2*atanh(share) nearest the straight line."""
    share = balance(code, error, params) / (gain(params) * params["i_t"])
    if not abs(share) < 1:
        raise model_parameters.ModelError(f"code {code} and {1e3 * error:.1f} mV lie outside the transfer")
    exponent = 2 * math.atanh(share)
    alpha, curvature = params["alpha"], params["alpha_curvature"]
    root = alpha * alpha + 2 * curvature * exponent
    if root <= 0:
        raise model_parameters.ModelError(f"code {code} and {1e3 * error:.1f} mV lie past the transfer's turning point")
    return 2 * exponent / (alpha + math.sqrt(root))


def linear_reading(code, error, params):
    """The same reading with the transfer taken as a straight line."""
    return balance(code, error, params) / (gain(params) * params["i_t"] * params["alpha"] / 2)


def worst_error(offsets, readings):
    """The largest |reading - offset| and the offset where it falls."""
    if len(offsets) == 0 or len(offsets) != len(readings):
        raise model_parameters.ModelError("readings and offsets must pair up, at least one of each")
    errors = [(abs(r - x), x) for x, r in zip(offsets, readings)]
    if not all(math.isfinite(e) for e, _ in errors):
        raise model_parameters.ModelError("a reading is not a number")
    return max(errors)


def parse_searches(text, offsets):
    """(offset, code, ended with DONE alone, VOUT - VREF) of every search, in the order asked."""
    rows = READING.findall(text)
    if len(rows) != len(offsets):
        raise model_parameters.ModelError(f"{len(rows)} of {len(offsets)} searches printed a result")
    searches = []
    for (offset, sign, magnitude, done, sat, output, reference), wanted in zip(rows, offsets):
        if abs(float(offset) - wanted) > 1e-5:
            raise model_parameters.ModelError(f"a search at {offset} K came where {wanted} K was due")
        code = -int(magnitude) if sign == "1" else int(magnitude)
        searches.append((wanted, code, done == "1" and sat == "0", float(output) - float(reference)))
    return searches


def reading_offsets(params):
    """Every READING_STEP_K across the span, and each side of both carries of the code."""
    offsets = list(np.arange(-READING_SPAN_K, READING_SPAN_K + 1e-9, READING_STEP_K))
    for units in (CARRY_UNITS, -CARRY_UNITS):
        try:
            carry = reading(units, 0.0, params)
        except model_parameters.ModelError:
            carry = linear_reading(units, 0.0, params)
        offsets += [carry - CARRY_NEAR_K, carry, carry + CARRY_NEAR_K]
    return [round(float(x), 4) for x in offsets]


# the transistors

def transistor_sweep(run):
    """The whole sensor at code 0 over the span, and its output at codes +8 and -8 with no offset."""
    fit_file, _ = run.fit_transducer()
    lines = [orthem.sensor(run, fit_file, static_code=0), "vtemp_n temp_n 0 0", "vtemp_r temp_r 0 0",
             orthem.DC_OPTIONS, ".control", *orthem.continuation_commands(run),
             f"dc vtemp_n {-SPAN_K} {SPAN_K} {STEP_K}", "wrdata model_sens.txt v(vout) v(vref)"]
    names = []
    for code in (CHECK_CODE, -CHECK_CODE):
        name = f"trim_{'p' if code > 0 else 'm'}{abs(code)}"
        lines += [*orthem.set_code_commands(code, run.vdd), "op",
                  *model_parameters.print_lines([(name, "v(vout) - v(vref)")])]
        names.append(name)
    lines.append(".endc")
    log = run.ngspice("model_sens", "\n".join(lines))
    data = model_parameters.read_columns(run.folder / "model_sens.txt", 2)
    return data[:, 0], data[:, 1] - data[:, 3], model_parameters.printed(log, names), fit_file


def transistor_points(run, fit_file, points):
    """VOUT - VREF of the whole sensor at each (code, offset), one operating point each."""
    lines = [orthem.sensor(run, fit_file, static_code=0), "vtemp_n temp_n 0 0", "vtemp_r temp_r 0 0", ".control"]
    names = []
    for index, (code, offset) in enumerate(points):
        name = f"point{index}"
        lines += [*orthem.set_code_commands(code, run.vdd), f"alter vtemp_n dc = {offset:.6f}", "op",
                  *model_parameters.print_lines([(name, "v(vout) - v(vref)")])]
        names.append(name)
    lines.append(".endc")
    log = run.ngspice("model_reading_transistors", "\n".join(lines))
    found = model_parameters.printed(log, names)
    return [found[name] for name in names]


def reading_figures(run, params, fit_file):
    """The reading row's figures. The model's reading inverts its own transfer, so on the model's
    output it recovers the offset by construction, and the row applies it to the transistors'
    output at the code that the model's search found, at the same offset. A search that did
    not end with DONE alone, or an output that the transfer cannot read, leaves reading_error_k
    unprinted and counts in reading_failures, so that model_agreement still stands."""
    reading_at = reading_offsets(params)
    bench = run.folder / "model_reading_tb.sv"
    bench.write_text(reading_bench(reading_at, run.temp))
    text = model_parameters.run_model(run.folder, bench, params, sources=[SEARCH], name="model_reading")
    searches = parse_searches(text, reading_at)
    done = [(offset, code, error) for offset, code, ended, error in searches if ended]
    transistor_errors = transistor_points(run, fit_file, [(code, offset) for offset, code, _ in done]) if done else []

    rows = []
    for (offset, code, error), transistor in zip(done, transistor_errors):
        try:
            value = reading(code, transistor, params)
        except model_parameters.ModelError:
            value = math.nan
        rows.append((offset, code, error, transistor, value))
    with open(run.folder / "readings.csv", "w") as table:
        table.write("offset_k,code,model_mv,transistor_mv,reading_k\n")
        for offset, code, error, transistor, value in rows:
            table.write(f"{offset},{code},{1e3 * error:.4f},{1e3 * transistor:.4f},{value:.5f}\n")

    readable = [(offset, value) for offset, _, _, _, value in rows if math.isfinite(value)]
    figures = {"reading_searches": len(searches), "reading_failures": len(searches) - len(readable)}
    if readable and len(readable) == len(searches):
        worst, where = worst_error([x for x, _ in readable], [r for _, r in readable])
        figures.update({"reading_error_k": worst, "reading_worst_offset_k": where})
        figures["reading_model_only_error_k"], _ = worst_error(
            [x for x, _, _ in done], [reading(code, error, params) for _, code, error in done])
        figures["reading_linear_error_k"], _ = worst_error(
            [x for x, _, _ in done], [linear_reading(code, error, params) for _, code, error in done])
    return figures


def main():
    run = orthem.Run()
    details = {}
    params = model_parameters.block_parameters(run, details)
    model_parameters.write_parameters(params, run.folder / "parameters.txt")

    offsets = np.arange(-SPAN_K, SPAN_K + 1e-9, STEP_K)
    transistor_offsets, transistor_output, trim_outputs, fit_file = transistor_sweep(run)
    if len(transistor_offsets) != len(offsets) or np.abs(transistor_offsets - offsets).max() > 1e-6:
        raise model_parameters.ModelError("the transistor sweep did not land on the model's offsets")
    points = [(0, x) for x in offsets] + [(CHECK_CODE, 0.0), (-CHECK_CODE, 0.0)]
    outputs = model_points(run, params, points, "model_sweep")
    model_output = np.array(outputs[:len(offsets)])

    model_slope, model_deviation = orthem.line_fit(offsets, model_output)
    transistor_slope, transistor_deviation = orthem.line_fit(transistor_offsets, transistor_output)
    at_zero = float(np.interp(0.0, offsets, model_output))
    transistor_at_zero = float(np.interp(0.0, transistor_offsets, transistor_output))
    figures = {
        "sensitivity_error_pct": relative_error_pct(model_slope, transistor_slope),
        "model_sensitivity_mv_per_k": 1e3 * model_slope,
        "transistor_sensitivity_mv_per_k": 1e3 * transistor_slope,
        "model_offset_k": null_offset(offsets, model_output),
        "transistor_offset_k": null_offset(transistor_offsets, transistor_output),
        "model_nonlinearity_pct": 100 * model_deviation,
        "transistor_nonlinearity_pct": 100 * transistor_deviation,
        "model_trim_shift_p8_mv": 1e3 * (outputs[-2] - at_zero),
        "transistor_trim_shift_p8_mv": 1e3 * (trim_outputs["trim_p8"] - transistor_at_zero),
        "model_trim_shift_m8_mv": 1e3 * (outputs[-1] - at_zero),
        "transistor_trim_shift_m8_mv": 1e3 * (trim_outputs["trim_m8"] - transistor_at_zero),
    }
    figures["trim_shift_error_pct"] = max(
        relative_error_pct(abs(figures[f"model_trim_shift_{side}_mv"]), abs(figures[f"transistor_trim_shift_{side}_mv"]))
        for side in ("p8", "m8"))

    # reading after a search, from the code and the output alone
    figures.update(reading_figures(run, params, fit_file))

    figures.update({
        "alpha_pct_per_k": 100 * params["alpha"],
        "tail_current_ua": 1e6 * params["i_t"],
        "rf_kohm": 1e-3 * params["rf"],
        "load_ratio": params["k"],
        "load_ratio_dc": details["k_dc"],
        "degeneration": params["degeneration"],
        "offset_current_na": 1e9 * params["i_os"],
        "trim_unit_na": 1e9 * params["i_u"],
        "trim_weight_r": params["trim_weight_r"],
        "vref_v": params["vref"],
        "window_half_mv": 1e3 * params["vw"],
        "vout_min_v": params["vout_min"],
        "vout_max_v": params["vout_max"],
        "tau_us": 1e6 * params["tau"],
        "bias_trip_ua": 1e6 * params["i_trip"],
        "source_conductance_us": 1e6 * details["gs_s"],
        "drain_conductance_r_us": 1e6 * details["gds_r_s"],
        "diode_resistance_kohm": 1e-3 * details["r_diode_ohm"],
        "wire_resistance_ohm": details["r_wire_ohm"],
        "bare_trim_unit_na": 1e9 * details["i_unit_a"],
        "trim_weight_r_without_vref": details["trim_weight_r_without_vref"],
    })
    orthem.report(**figures)


if __name__ == "__main__":
    orthem.run_bench(main, "model")
