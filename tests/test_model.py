"""The real-number model in Icarus, its parameter file and the model bench's measurements."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import orthem  # noqa: E402
import model_parameters  # noqa: E402
import model as model_bench  # noqa: E402
import model_records  # noqa: E402

ModelError = model_parameters.ModelError
PARAMS = model_parameters.read_parameters(CASES / "model_parameters.txt")
PROBE = re.compile(r"^probe (\w+) (\S+) ([01x]) ([01x])$", re.M)
BIAS = re.compile(r"^bias (\w+) ([01x]) ([01x]) ([01x])$", re.M)


@pytest.fixture(scope="module")
def probes(tmp_path_factory):
    text = model_parameters.run_model(tmp_path_factory.mktemp("probe"), CASES / "model_probe_tb.sv", PARAMS,
                                      name="probe")
    found = {name: (float(value), above, below) for name, value, above, below in PROBE.findall(text)}
    found.update({name: (ok, above, below) for name, ok, above, below in BIAS.findall(text)})
    assert len(found) == 17, text
    return found


# the model in Icarus

def test_sensitivity_at_mid_code(probes):
    # 400 kOhm * 10 uA * 3 %/K / 2 = 60 mV/K with g = 1
    slope = (probes["plus"][0] - probes["minus"][0]) / 0.2
    assert slope == pytest.approx(0.060, rel=1e-4)


def test_positive_code_trims_side_r_down(probes):
    # EN_R pulls VOUT down by Rf * I_u * w_R per unit, EN_N pushes it up by Rf * I_u
    assert probes["trim_r8"][0] == pytest.approx(-400e3 * 5e-8 * 0.9 * 8, rel=1e-6)
    assert probes["trim_n8"][0] == pytest.approx(400e3 * 5e-8 * 8, rel=1e-6)


def test_window_thresholds(probes):
    # 0.40 K gives 24 mV, inside VW = 25 mV; 0.45 K gives 27 mV, outside
    assert probes["inside_high"][1:] == ("0", "0")
    assert probes["outside_high"][1:] == ("1", "0")
    assert probes["inside_low"][1:] == ("0", "0")
    assert probes["outside_low"][1:] == ("0", "1")


def test_output_clips_to_its_swing(probes):
    assert probes["clip_high"][0] == pytest.approx(1.79 - 0.9, abs=1e-6)
    assert probes["clip_low"][0] == pytest.approx(0.005 - 0.9, abs=1e-6)


def test_settles_with_its_time_constant(probes):
    change = probes["after_step"][0] - probes["before_step"][0]
    assert change == pytest.approx(0.060, rel=1e-3)
    share = (probes["one_tau"][0] - probes["before_step"][0]) / change
    assert 0.60 < share < 0.65


def test_bias_ok_follows_the_trip_current(probes):
    # +1 K is 60 mV, above the window: ABOVE only while the bias is there
    assert probes["above_trip"] == ("1", "1", "0")
    assert probes["below_trip"] == ("0", "0", "0")
    assert probes["absent"] == ("0", "0", "0")


def test_unknown_enable_gives_unknown_window(probes):
    assert probes["unknown"][1:] == ("x", "x")


def test_sweep_bench_gives_known_sensitivity(tmp_path):
    run = type("Run", (), {"folder": tmp_path, "temp": 27.0})()
    points = [(0, x) for x in (-1.0, -0.5, 0.0, 0.5, 1.0)] + [(8, 0.0), (-8, 0.0)]
    outputs = model_bench.model_points(run, PARAMS, points, "sweep")
    slope, _ = orthem.line_fit([x for _, x in points[:5]], outputs[:5])
    assert slope == pytest.approx(0.060, rel=1e-3)
    assert outputs[5] == pytest.approx(-0.144, rel=1e-6)
    assert outputs[6] == pytest.approx(0.160, rel=1e-6)


def test_search_reading_recovers_the_offset(tmp_path):
    offsets = [-12.5, 3.0, 17.5]
    bench = tmp_path / "reading_tb.sv"
    bench.write_text(model_bench.reading_bench(offsets, 27.0))
    text = model_parameters.run_model(tmp_path, bench, PARAMS, sources=[model_bench.SEARCH], name="reading")
    searches = model_bench.parse_searches(text, offsets)
    assert all(ended for _, _, ended, _ in searches)
    results = [(offset, code, error) for offset, code, _, error in searches]
    # +17.5 K needs a positive code (side R) near I_T * tanh(alpha dT / 2) / (I_u w_R) = 57,
    # and the search stops at the first code whose window holds the offset
    assert results[2][1] == pytest.approx(1e-5 * math.tanh(0.2625) / (5e-8 * 0.9), abs=2)
    assert results[0][1] < 0
    readings = [model_bench.reading(code, error, PARAMS) for _, code, error in results]
    assert model_bench.worst_error(offsets, readings)[0] < 1e-3


def test_load_ratio_degeneration_and_offset_current(tmp_path):
    # g = (1 + 0.9) / 2 * 0.8 = 0.76 of 60 mV/K, and -100 nA through 400 kOhm at no offset
    run = type("Run", (), {"folder": tmp_path, "temp": 27.0})()
    params = dict(PARAMS, k=0.9, degeneration=0.8, i_os=-1e-7)
    outputs = model_bench.model_points(run, params, [(0, -0.1), (0, 0.0), (0, 0.1)], "gain")
    assert (outputs[2] - outputs[0]) / 0.2 == pytest.approx(0.0456, rel=1e-4)
    assert outputs[1] == pytest.approx(-0.040, rel=1e-6)


@pytest.mark.parametrize("drop", ["tau", "trim_weight_r", "i_trip"])
def test_missing_plusarg_stops_the_model(tmp_path, drop):
    image = compile_probe(tmp_path)
    arguments = [a for a in model_parameters.plusargs(PARAMS) if not a.startswith(f"+{drop}=")]
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert f"+{drop}=VALUE is missing" in done.stdout + done.stderr


@pytest.mark.parametrize("value", ["abc", "", "3e-7x", "-1e-7"])
def test_garbled_or_impossible_plusarg_stops_the_model(tmp_path, value):
    image = compile_probe(tmp_path)
    arguments = [a if not a.startswith("+tau=") else f"+tau={value}" for a in model_parameters.plusargs(PARAMS)]
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr


def test_run_model_raises_on_a_bad_testbench(tmp_path):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text("module broken_tb; orthem_model dut (.nonsense(1'b0)); endmodule\n")
    with pytest.raises(ModelError):
        model_parameters.run_model(tmp_path, bench, PARAMS, name="broken")


def compile_probe(folder):
    assert shutil.which("iverilog") and shutil.which("vvp")
    image = folder / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(model_parameters.MODEL),
                    str(CASES / "model_probe_tb.sv")], check=True)
    return image


# parameter file

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    model_parameters.write_parameters(PARAMS, path)
    assert model_parameters.read_parameters(path) == PARAMS
    assert model_parameters.plusargs(PARAMS)[0] == "+alpha=0.03"


@pytest.mark.parametrize("case", ["missing", "garbled", "unknown", "unit"])
def test_bad_parameter_file_fails(case):
    with pytest.raises(ModelError):
        model_parameters.read_parameters(CASES / f"model_parameters_{case}.txt")


def test_absent_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model_parameters.read_parameters(tmp_path / "nothing.txt")


def test_plusargs_refuse_incomplete_or_infinite_parameters():
    with pytest.raises(ModelError):
        model_parameters.plusargs({name: value for name, value in PARAMS.items() if name != "rf"})
    with pytest.raises(ModelError):
        model_parameters.plusargs(dict(PARAMS, i_os=math.nan))


# measurements of the block simulations

def test_printed_values():
    log = "Note: something\nalpha_cold = 4.799013902e-06\nwarm = 5.085e-06\nother = 1\n"
    assert model_parameters.printed(log, ["alpha_cold", "warm"]) == {"alpha_cold": 4.799013902e-06, "warm": 5.085e-06}


@pytest.mark.parametrize("log", ["warm = 1\n", "cold = 1\nwarm = nan\n", "cold = 1\nwarm = 2\nwarm = 3\n",
                                 "cold = 1\nwarm = 1.2.3\n"])
def test_printed_values_refuse_missing_or_garbled(log):
    with pytest.raises(ModelError):
        model_parameters.printed(log, ["cold", "warm"])


@pytest.mark.parametrize("direction", [1, -1])
def test_time_constant_known_answer(direction):
    time = np.linspace(0, 4e-6, 4001)
    value = 0.9 + direction * 0.05 * np.where(time > 1e-6, 1 - np.exp(-(time - 1e-6) / 0.3e-6), 0)
    assert model_parameters.time_constant(time, value, 1e-6) == pytest.approx(0.3e-6, rel=1e-2)


def test_time_constant_refuses_unsettled_or_flat_response():
    time = np.linspace(0, 4e-6, 401)
    ramp = 0.9 + 0.05 * np.clip(time - 1e-6, 0, None) / 3e-6
    with pytest.raises(ModelError):
        model_parameters.time_constant(time, ramp, 1e-6)
    with pytest.raises(ModelError):
        model_parameters.time_constant(time, np.full_like(time, 0.9), 1e-6)
    with pytest.raises(ModelError):
        model_parameters.time_constant(time, ramp, 5e-6)


def test_wire_resistance_of_the_core():
    assert model_parameters.wire_resistance(model_parameters.CORE.read_text()) == 210


@pytest.mark.parametrize("case", ["two_resistors", "no_wire"])
def test_wire_resistance_refuses_other_netlists(case):
    with pytest.raises(ModelError):
        model_parameters.wire_resistance((CASES / f"model_core_{case}.spice").read_text())


def test_degeneration_known_answer():
    # 160 uS * 210 ohm = 0.0336 and 1 uS * 25 kOhm / 2 = 0.0125
    assert model_parameters.degeneration(160e-6, 210, 1e-6, 25e3) == pytest.approx(1 / 1.0461)
    assert model_parameters.degeneration(160e-6, 0, 0, 25e3) == 1
    with pytest.raises(ModelError):
        model_parameters.degeneration(-160e-6, 210, 1e-6, 25e3)


def test_trim_weight_known_answer():
    assert model_parameters.trim_weight_r(1.0, 0.95, 1e-6, 25e3) == pytest.approx(1 - 0.95 * 0.025)
    with pytest.raises(ModelError):
        model_parameters.trim_weight_r(1.0, 0.95, math.nan, 25e3)


# the model bench's own measurements

def test_relative_error():
    assert model_bench.relative_error_pct(66.0, 60.0) == pytest.approx(10.0)
    assert model_bench.relative_error_pct(30.0, 60.0) == pytest.approx(50.0)
    with pytest.raises(ModelError):
        model_bench.relative_error_pct(60.0, -60.0)
    with pytest.raises(ModelError):
        model_bench.relative_error_pct(math.nan, 60.0)


def test_null_offset_outside_the_sweep():
    offsets = np.linspace(-5, 5, 21)
    assert model_bench.null_offset(offsets, 0.05 * (offsets - 6.5)) == pytest.approx(6.5)
    with pytest.raises(ModelError):
        model_bench.null_offset(offsets, -0.05 * offsets)


def test_reading_inverts_the_transfer():
    params = dict(PARAMS, i_os=-1.5e-7, k=0.98, degeneration=0.95)
    gain = (1 + 0.98) / 2 * 0.95
    for code, offset in ((20, 9.3), (-12, -6.1), (0, 0.4)):
        units = -code if code < 0 else -0.9 * code
        error = 4e5 * (gain * 1e-5 * math.tanh(0.03 * offset / 2) - 1.5e-7 + 5e-8 * units)
        assert model_bench.reading(code, error, params) == pytest.approx(offset, abs=1e-9)
    # a positive code cancels a positive offset: with VOUT at VREF it reads warm
    assert model_bench.reading(10, 0.0, PARAMS) > 0
    assert model_bench.linear_reading(10, 0.0, PARAMS) == pytest.approx(10 * 0.9 * 5e-8 / (1e-5 * 0.015))


def test_reading_refuses_what_the_transfer_cannot_give():
    with pytest.raises(ModelError):
        model_bench.reading(63, 3.0, PARAMS)
    with pytest.raises(ModelError):
        model_bench.reading(-63, -3.0, PARAMS)


@pytest.mark.parametrize("readings, worst", [([0.1, -0.02, 0.05], (0.1, -10.0)),
                                             ([0.05, -0.02, -0.1], (0.1, 10.0))])
def test_worst_error_in_either_order(readings, worst):
    offsets = [-10.0, 0.0, 10.0]
    shifted = [x + r for x, r in zip(offsets, readings)]
    found = model_bench.worst_error(offsets, shifted)
    assert found[0] == pytest.approx(worst[0]) and found[1] == worst[1]


def test_worst_error_refuses_unpaired_input():
    with pytest.raises(ModelError):
        model_bench.worst_error([1.0, 2.0], [1.0])
    with pytest.raises(ModelError):
        model_bench.worst_error([], [])


def test_parse_searches():
    text = ("reading -12.500000 1 28 1 0 0.956190233 0.968871045\n"
            "reading 2.500000 0 3 1 0 0.968757636 0.968871045\n")
    searches = model_bench.parse_searches(text, [-12.5, 2.5])
    assert searches[0][:3] == (-12.5, -28, True) and searches[1][:3] == (2.5, 3, True)
    assert searches[0][3] == pytest.approx(0.956190233 - 0.968871045)


def test_parse_searches_marks_a_saturated_search():
    text = "reading -12.500000 1 63 0 1 0.5 0.968871045\nreading 2.500000 0 3 1 0 0.9 0.968871045\n"
    searches = model_bench.parse_searches(text, [-12.5, 2.5])
    assert [ended for _, _, ended, _ in searches] == [False, True]
    assert searches[0][1] == -63


@pytest.mark.parametrize("text", [
    "reading -12.500000 1 28 1 0 0.956190233 0.968871045\n",
    "reading -12.500000 1 28 1 0 0.956190233 0.968871045\nreading 5.000000 0 3 1 0 0.9 0.968871045\n",
])
def test_parse_searches_refuses_missing_or_misplaced(text):
    with pytest.raises(ModelError):
        model_bench.parse_searches(text, [-12.5, 2.5])


def test_enables_follow_the_code_levels():
    assert model_bench.enables(5) == (0, 5)
    assert model_bench.enables(-63) == (63, 0)
    levels_n, levels_r = orthem.code_levels(5, 1.0)
    assert sum(level * 2 ** (5 - k) for k, level in enumerate(levels_r)) == 5 and not any(levels_n)
    with pytest.raises(ModelError):
        model_bench.enables(64)


def test_search_ports_tie_off_the_stored_code_load(tmp_path, monkeypatch):
    with_load = tmp_path / "with_load.sv"
    with_load.write_text("module ot_search (\n    input  logic       clk,\n    input  logic       load,\n"
                         "    input  logic [6:0] code_in,\n    output logic       sat\n);\nendmodule\n")
    without = tmp_path / "without.sv"
    without.write_text("module ot_search (\n    input  logic clk,\n    output logic sat\n);\nendmodule\n")
    monkeypatch.setattr(model_bench, "SEARCH", with_load)
    assert model_bench.search_ports() == [".load(1'b0)", ".code_in(7'd0)"]
    with_bias = tmp_path / "with_bias.sv"
    with_bias.write_text(with_load.read_text().replace("    output logic       sat", "    input  logic       bias_ok,\n"
                                                       "    output logic       sat"))
    monkeypatch.setattr(model_bench, "SEARCH", with_bias)
    assert model_bench.search_ports() == [".load(1'b0)", ".code_in(7'd0)", ".bias_ok"]
    monkeypatch.setattr(model_bench, "SEARCH", without)
    assert model_bench.search_ports() == []
    monkeypatch.setattr(model_bench, "SEARCH", tmp_path / "none.sv")
    with pytest.raises(ModelError):
        model_bench.search_ports()


# the records

def test_first_rise_takes_the_rising_crossing_only():
    offsets = np.arange(-3.0, 3.5, 1.0)
    row = np.array([0.2, 0.1, -0.1, -0.05, 0.05, 0.15, 0.25])
    assert model_records.first_rise(offsets, row, 0.0) == pytest.approx(0.5)
    assert model_records.first_rise(offsets, row, 0.3) is None
    with pytest.raises(ModelError):
        model_records.first_rise(offsets, row[:3], 0.0)
    with pytest.raises(ModelError):
        model_records.first_rise(offsets, np.where(row > 0.2, np.nan, row), 0.0)


def test_curvature_bends_the_transfer(tmp_path):
    # a = 0.03 * 10 - 1e-4 * 100 / 2 = 0.295 at +10 K and -0.305 at -10 K
    bent = dict(PARAMS, alpha_curvature=-1e-4)
    run = type("Run", (), {"folder": tmp_path, "temp": 27.0})()
    warm, cold = model_bench.model_points(run, bent, [(0, 10.0), (0, -10.0)], "bent")
    assert warm == pytest.approx(400e3 * 1e-5 * math.tanh(0.295 / 2), rel=1e-4)
    assert cold == pytest.approx(400e3 * 1e-5 * math.tanh(-0.305 / 2), rel=1e-4)


def test_reading_inverts_the_bent_transfer():
    bent = dict(PARAMS, alpha_curvature=-1e-4)
    for offset in (-15.0, -2.0, 3.0, 18.0):
        exponent = 0.03 * offset - 1e-4 * offset ** 2 / 2
        error = 400e3 * (1e-5 * math.tanh(exponent / 2) + 5e-8 * model_bench.trim_units(-5, bent))
        assert model_bench.reading(-5, error, bent) == pytest.approx(offset, abs=1e-9)


# the trip current of BIAS_OK

def trip_sweep(trip=2e-6, vdd=1.8, falling=False):
    current = np.arange(0, 6e-6 + 1e-12, 0.01e-6)
    level = vdd / (1 + np.exp(-(current - trip) / 0.02e-6))
    return current, (vdd - level if falling else level)


@pytest.mark.parametrize("trip", [1.5e-6, 2.6e-6])
def test_trip_current_known_answer(trip):
    current, level = trip_sweep(trip)
    assert model_parameters.trip_current(current, level, 1.8) == pytest.approx(trip, abs=1e-9)


def test_trip_current_refuses_garbled_input():
    current, level = trip_sweep()
    with pytest.raises(ModelError):
        model_parameters.trip_current(*trip_sweep(falling=True), 1.8)
    with pytest.raises(ModelError):
        model_parameters.trip_current(current, np.zeros_like(level), 1.8)
    with pytest.raises(ModelError):
        model_parameters.trip_current(current, np.full_like(level, 1.8), 1.8)
    with pytest.raises(ModelError):
        model_parameters.trip_current(current[::-1], level[::-1], 1.8)
    with pytest.raises(ModelError):
        model_parameters.trip_current(current[:2], level[:2], 1.8)
    bouncing = level.copy()
    bouncing[(current > 3e-6) & (current < 3.1e-6)] = 0.0
    with pytest.raises(ModelError):
        model_parameters.trip_current(current, bouncing, 1.8)
    with pytest.raises(ModelError):
        model_parameters.trip_current(current, np.where(current > 5e-6, np.nan, level), 1.8)


def test_bias_trip_of_the_cell_at_typical(tmp_path):
    # the cell's own sweep at typical rises at about 1.95 uA, well inside 0 to the 4.5 uA low end of IREF
    run = orthem.local_run("tt_27C_1v80", tmp_path, ["ot_bias"])
    assert 1.6e-6 < model_parameters.bias_trip(run) < 2.3e-6


def test_unit_weights_known_answer():
    # 8 units: side N raises the holder by 416 nA, side R lowers it by 424 nA
    side_n, side_r = model_parameters.unit_weights(1.0e-6, 1.416e-6, 0.576e-6, 8)
    assert side_n == pytest.approx(52e-9)
    assert side_r == pytest.approx(53e-9)


def test_unit_weights_sides_are_not_swapped():
    side_n, side_r = model_parameters.unit_weights(0.0, 400e-9, -480e-9, 8)
    assert (side_n, side_r) == (pytest.approx(50e-9), pytest.approx(60e-9))
    with pytest.raises(model_parameters.ModelError, match="opposite"):
        model_parameters.unit_weights(0.0, -480e-9, 400e-9, 8)


@pytest.mark.parametrize("values", [(math.nan, 1e-6, 0.0), (0.0, 1e-6, math.inf), (0.0, 0.0, -1e-6)])
def test_unit_weights_refuses_garbled_currents(values):
    with pytest.raises(model_parameters.ModelError):
        model_parameters.unit_weights(*values, 8)
