"""The whole sensor with its search logic: power-up, reset, START (or LOAD of a stored code),
the search with an offset temperature on the near transducer, then a +1 K step after DONE."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import orthem  # noqa: E402

CLOCK_START = 14e-6
RESET_RELEASE = 20e-6
START_AT = 24.6e-6
START_HELD = 3e-6
STEP_AT = 320e-6
STOP_AT = 350e-6
# Without IREF the window outputs rest wherever leakage leaves the unbiased comparators, so an
# ungated search either ends at once or starts stepping the code two step periods after START.
# 60 us after START is fifteen steps, at a quarter of the full run's cost.
STOP_WITHOUT_REFERENCE = START_AT + 60e-6
EDGE = 10e-9
SEARCH_COSIM = orthem.ROOT / "build" / "rtl" / "ot_search_cosim.vvp"

STORED = [f"code_in{k}" for k in reversed(range(7))]
OUTPUTS = [f"en_n{k}" for k in reversed(range(6))] + [f"en_r{k}" for k in reversed(range(6))]
READOUT = [f"code{k}" for k in reversed(range(7))] + ["done", "sat"]
COLUMNS = ["vout", "vref", *READOUT, "supply", "above", "below", "bias_ok"]
IDLE_WINDOW = (STOP_WITHOUT_REFERENCE - 40e-6, STOP_WITHOUT_REFERENCE - 0.5e-6)


def pin(name, source, resistance="1k", capacitance="1p"):
    """A tester input: the source, its output resistance and the pin's capacitance."""
    return [f"v{name} {name}_source 0 {source}", f"r{name} {name}_source {name}_pin {resistance}",
            f"c{name} {name}_pin 0 {capacitance}"]


def held(high, level):
    """A tester level held with START's timing: high from START_AT for START_HELD when level is set."""
    if not level:
        return "0"
    return (f"pwl(0 0 {START_AT} 0 {START_AT + EDGE:.6g} {high} {START_AT + START_HELD:.6g} {high} "
            f"{START_AT + START_HELD + EDGE:.6g} 0)")


def stored_bits(code):
    """CODE_IN levels of a signed code, sign first: sign-magnitude as ot_search takes it."""
    code = int(code)
    if not -63 <= code <= 63:
        raise orthem.BenchError(f"stored code {code} is outside -63..63")
    magnitude = abs(code)
    return [int(code < 0)] + [(magnitude >> k) & 1 for k in reversed(range(6))]


def late_reference(text, reference, at):
    """The sensor's text with IREF held at zero until `at` and ramped over 10 us from there."""
    source = re.compile(r"^iref vdd iref_pin .*$", re.M)
    if len(source.findall(text)) != 1:
        raise orthem.BenchError("the sensor has no single IREF source line to delay")
    return source.sub(f"iref vdd iref_pin pwl(0 0 {at:.6g} 0 {at + 10e-6:.6g} {reference:g})", text)


def deck(run, fit_file, offset, reference=orthem.IREF, load_code=None, reference_at=None):
    vdd = run.vdd
    high = f"{vdd:.4f}"
    stop = STOP_AT if reference > 0 else STOP_WITHOUT_REFERENCE
    sensor = orthem.sensor(run, fit_file, supply="ramp", reference=reference)
    if reference_at is not None:
        sensor = late_reference(sensor, reference, reference_at)
    lines = [sensor, "",
             "* offset temperature on the near transducer, then +1 K after DONE",
             f"vtemp_n temp_n 0 pwl(0 {offset} {STEP_AT} {offset} {STEP_AT + 1e-6:.6g} {offset + 1})",
             "vtemp_r temp_r 0 0", "", "* tester pins"]
    lines += pin("clk", f"pulse(0 {high} {CLOCK_START} {EDGE} {EDGE} {0.5e-6 - EDGE:.6g} 1u)", "100", "1p")
    lines += pin("rst", f"pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + EDGE:.6g} {high})")
    lines += pin("start", held(high, load_code is None))
    lines += pin("load", held(high, load_code is not None))
    bits = stored_bits(load_code) if load_code is not None else [0] * len(STORED)
    for name, bit in zip(STORED, bits):
        lines += pin(name, held(high, bit))
    inputs = ["clk", "rst", "start", "load", *STORED]
    lines += [
        "", "* search logic in Icarus; comparator and BIAS_OK outputs cross into logic at half the supply",
        "aadc [" + " ".join(f"{n}_pin" for n in inputs) + " above below bias_ok] ["
        + " ".join(f"d_{n}" for n in inputs) + " d_above d_below d_bias_ok] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1n fall_delay=1n",
        "cbias_ok bias_ok 0 5f",
        "asearch [" + " ".join(f"d_{n}" for n in inputs) + " d_above d_below d_bias_ok] ["
        + " ".join(f"d_{n}" for n in OUTPUTS + READOUT) + "] search",
        ".model search d_cosim simulation=\"ivlng\" sim_args=[\"./search.vvp\"]",
        "adac [" + " ".join(f"d_{n}" for n in OUTPUTS) + "] [" + " ".join(f"pre_{n}" for n in OUTPUTS) + "] to_pins",
        f".model to_pins dac_bridge out_low=0 out_high={high} t_rise=1n t_fall=1n",
        "aread [" + " ".join(f"d_{n}" for n in READOUT) + "] [" + " ".join(READOUT) + "] to_pins",
        "", "* trim pins through standard-cell buffers",
    ]
    lines += [f"xbuf_{n} pre_{n} 0 0 vdd vdd {n} sky130_fd_sc_hd__buf_2" for n in OUTPUTS]
    # Trim legs that are off leave stacked unit nodes within microvolts of VSS, where Newton
    # cannot meet the default 1 uV and each time point took 15 to 25 iterations. 100 uV is
    # below reltol's share on every node above 0.1 V, and the figures agree to five digits.
    lines += ["", ".option method=gear klu vntol=1e-4", ".control", f"tran 20n {stop} 0 100n",
              "wrdata wave.txt v(vout) v(vref) " + " ".join(f"v({n})" for n in READOUT)
              + " i(vsupply) v(above) v(below) v(bias_ok)",
              ".endc"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-reference", action="store_true",
                        help="run without IREF up to 60 us after START, and print whether DONE rose or the code moved")
    options = parser.parse_args(argv)
    run = orthem.Run()
    offset = run.param("toff", -17.5)
    reference = 0.0 if options.no_reference else run.param("iref", orthem.IREF)
    load_code = stored_code(os.environ.get("SIGNOFF_LOAD_CODE"))
    # IREF late: raised with START (iref_at = 0) or that many seconds after it
    late = os.environ.get("SIGNOFF_IREF_AT")
    reference_at = START_AT + float(late) if late is not None else None
    if not SEARCH_COSIM.is_file():
        raise orthem.BenchError(f"{SEARCH_COSIM} is missing: run make rtl")
    link = run.folder / "search.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(SEARCH_COSIM)
    fit_file, _ = run.fit_transducer()
    run.ngspice("main", deck(run, fit_file, offset, reference, load_code, reference_at))

    data = np.loadtxt(run.folder / "wave.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        raise orthem.BenchError(f"wave.txt holds {data.shape} values, not {len(COLUMNS)} columns")
    columns = {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}
    if reference > 0:
        orthem.report(**analyse(data[:, 0], columns, run.vdd, offset))
        return

    # without a reference DONE must never rise, and BIAS_OK must stay low
    orthem.report(**analyse_without_reference(data[:, 0], columns, run.vdd))


def stored_code(text):
    """The bench parameter load_code: absent for a search, else a whole code in -63..63."""
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        raise orthem.BenchError(f"load_code = {text!r} is not a number") from None
    if not (-63 <= value <= 63 and value == int(value)):
        raise orthem.BenchError(f"load_code = {text} is not a whole code in -63..63")
    return int(value)


def analyse(time, columns, vdd, offset):
    """The main bench's figures from its waveforms; DONE that never rises is a failure."""
    code_pins = [columns[f"code{k}"] for k in reversed(range(7))]
    done_at = orthem.first_rise(time, columns["done"], vdd / 2, after=START_AT)
    sat_at = orthem.first_rise(time, columns["sat"], vdd / 2, after=START_AT)
    if done_at is None:
        code = orthem.signed_code([np.interp(STEP_AT - 1e-6, time, p) for p in code_pins], vdd)
        raise orthem.BenchError(f"DONE never rose (SAT {'set' if sat_at else 'low'}, code {code}) at toff = {offset} K")
    if done_at > STEP_AT - 15e-6:
        raise orthem.BenchError(f"DONE rose at {done_at * 1e6:.1f} us, too close to the step at {STEP_AT * 1e6:.0f} us")

    search = orthem.code_trace(time, code_pins, vdd, START_AT, done_at + 1e-6, 0.5e-6)
    code_done = orthem.signed_code([np.interp(done_at + 1e-6, time, p) for p in code_pins], vdd)
    code_end = orthem.signed_code([np.interp(STOP_AT - 0.5e-6, time, p) for p in code_pins], vdd)

    settled = (STEP_AT - 10e-6, STEP_AT - 0.5e-6)
    stepped = (STOP_AT - 10e-6, STOP_AT - 0.5e-6)
    before = orthem.mean_between(time, columns["vout"] - columns["vref"], *settled)
    after = orthem.mean_between(time, columns["vout"] - columns["vref"], *stepped)
    sensitivity = after - before
    if sensitivity <= 0:
        raise orthem.BenchError(f"the +1 K step moved VOUT - VREF by {1e3 * sensitivity:.2f} mV")
    supply_current = -orthem.mean_between(time, columns["supply"], *settled)

    return {
        "null_error_k": abs(before) / sensitivity,
        "residual_mv": 1e3 * before,
        "step_sensitivity_mv_per_k": 1e3 * sensitivity,
        "power_uw": 1e6 * supply_current * vdd,
        "code": code_done,
        "code_change_across_step": code_end - code_done,
        "steps": orthem.changes(search),
        "done_us": 1e6 * (done_at - START_AT),
        "sat": float(sat_at is not None),
    }


def analyse_without_reference(time, columns, vdd):
    """A run without IREF: whether DONE ever rose after reset (0 when it never did), whether the
    code ever left 0 after reset (0 when it never did) and whether BIAS_OK ever left a clean low
    once the supply was up. Also each output pin's
    level late in the run, the number of pins that rest or move there between 30 % and 70 % of the
    supply, the longest time a pin spends there after START, DONE and SAT (1 unless cleanly low),
    the code where it reads, and the supply current."""
    time = np.asarray(time, float)
    inside = (time >= IDLE_WINDOW[0]) & (time <= IDLE_WINDOW[1])
    if inside.sum() < 10:
        raise orthem.BenchError("the run does not reach the idle window")
    watched = READOUT + ["above", "below"]
    missing = [name for name in watched + ["supply", "bias_ok"] if name not in columns]
    if missing:
        raise orthem.BenchError(f"no waveform for {', '.join(missing)}")
    figures, clean = {}, {}
    for name in watched + ["bias_ok"]:
        if not np.all(np.isfinite(np.asarray(columns[name], float))):
            raise orthem.BenchError(f"{name} holds values that are not numbers")

    released = time > RESET_RELEASE + 1e-6
    figures["done_rose"] = float(np.asarray(columns["done"], float)[released].max() > vdd / 2)
    figures["code_moved"] = float(max(np.asarray(columns[f"code{k}"], float)[released].max()
                                      for k in range(7)) > vdd / 2)
    figures["bias_ok_max_v"] = float(np.asarray(columns["bias_ok"], float)[released].max())
    figures["bias_ok_rose"] = float(figures["bias_ok_max_v"] > 0.3 * vdd)

    for name in watched:
        samples = np.asarray(columns[name], float)[inside]
        figures[f"{name}_v"] = float(samples.mean())
        if samples.max() <= 0.3 * vdd:
            clean[name] = 0
        elif samples.min() >= 0.7 * vdd:
            clean[name] = 1
    figures["mid_rail_pins"] = len(watched) - len(clean)
    transits = {name: orthem.longest_between(time, columns[name], 0.3 * vdd, 0.7 * vdd, after=START_AT)
                for name in watched}
    figures["above_mid_rail_us"] = 1e6 * transits["above"]
    figures["below_mid_rail_us"] = 1e6 * transits["below"]
    figures["longest_mid_rail_us"] = 1e6 * max(transits.values())
    done_at = orthem.first_rise(time, columns["done"], vdd / 2, after=START_AT)
    if done_at is not None:
        figures["done_us"] = 1e6 * (done_at - START_AT)
    figures["done"] = float(clean.get("done", 1))
    figures["sat"] = float(clean.get("sat", 1))
    code_pins = [f"code{k}" for k in reversed(range(7))]
    if all(name in clean for name in code_pins):
        figures["code"] = orthem.signed_code([figures[f"{name}_v"] for name in code_pins], vdd)
    figures["supply_current_ua"] = -1e6 * orthem.mean_between(time, columns["supply"], *IDLE_WINDOW)
    return figures


if __name__ == "__main__":
    orthem.run_bench(main, "main")
