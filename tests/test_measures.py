"""Known answers for the measurements that the benches make."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import orthem  # noqa: E402
import main as main_bench  # noqa: E402


# line fit (sens)

def test_line_fit_slope_and_deviation():
    x = np.linspace(-5, 5, 101)
    y = 0.065 * x + 0.01
    y[50] += 0.0065
    slope, deviation = orthem.line_fit(x, y)
    assert slope == pytest.approx(0.065, rel=1e-6)
    # the bump of 6.5 mV on a 650 mV span, less its share of the intercept
    assert deviation == pytest.approx(0.0065 * (1 - 1 / 101) / 0.65, rel=1e-6)


def test_line_fit_keeps_the_sign():
    x = np.linspace(-5, 5, 11)
    assert orthem.line_fit(x, -0.04 * x)[0] == pytest.approx(-0.04)


@pytest.mark.parametrize("x, y", [([0, 1], [0, 1]), ([0, 1, 2], [0, np.nan, 2]), ([0, 1, 2], [1, 1, 1])])
def test_line_fit_refuses_bad_input(x, y):
    with pytest.raises(orthem.BenchError):
        orthem.line_fit(x, y)


# crossings and window intervals (trim)

def test_crossings_interpolate_both_directions():
    x = np.linspace(0, 4, 41)
    y = np.where(x < 2, x, 4 - x)
    found = orthem.crossings(x, y, 0.55)
    assert [sign for _, sign in found] == [1, -1]
    assert found[0][0] == pytest.approx(0.55)
    assert found[1][0] == pytest.approx(3.45)


def line_rows(slope=0.064, null=1.1, half_window=0.025):
    offsets = np.array([0.7, 1.1, 1.5])
    reference = np.full(3, 0.97)
    output = reference + slope * (offsets - null)
    return offsets, output, reference, reference + half_window, reference - half_window


def test_window_interval_known_edges():
    offsets, output, reference, high, low = line_rows()
    (low_edge, high_edge), centre, slope = orthem.window_interval(offsets, output, reference, high, low, (0.0, 0.0))
    assert centre == pytest.approx(1.1)
    assert slope == pytest.approx(0.064)
    assert low_edge == pytest.approx(1.1 - 0.025 / 0.064)
    assert high_edge == pytest.approx(1.1 + 0.025 / 0.064)


@pytest.mark.parametrize("trips", [(0.002, -0.001), (-0.001, 0.002)])
def test_window_interval_moves_each_edge_by_its_own_trip(trips):
    offsets, output, reference, high, low = line_rows()
    (low_edge, high_edge), _, _ = orthem.window_interval(offsets, output, reference, high, low, trips)
    assert high_edge == pytest.approx(1.1 + (0.025 + trips[0]) / 0.064)
    assert low_edge == pytest.approx(1.1 + (-0.025 + trips[1]) / 0.064)


def test_window_interval_refuses_swapped_edges():
    offsets, output, reference, high, low = line_rows()
    with pytest.raises(orthem.BenchError):
        orthem.window_interval(offsets, output, reference, low, high, (0.0, 0.0))


def test_window_interval_refuses_a_falling_output_and_missing_points():
    offsets, output, reference, high, low = line_rows(slope=-0.064)
    with pytest.raises(orthem.BenchError):
        orthem.window_interval(offsets, output, reference, high, low, (0.0, 0.0))
    with pytest.raises(orthem.BenchError):
        orthem.window_interval(offsets[:2], output[:2], reference, high, low, (0.0, 0.0))


def ladder(step, half_width, codes=range(-5, 6)):
    return {c: (c * step - half_width, c * step + half_width) for c in codes}


def test_null_range_without_gap():
    intervals = ladder(0.45, 0.4)
    assert orthem.null_range(intervals) == pytest.approx(5 * 0.45 + 0.4)


@pytest.mark.parametrize("gap_code, expected", [(3, 2 * 0.45 + 0.4), (-2, 1 * 0.45 + 0.4)])
def test_null_range_stops_at_a_gap_on_either_side(gap_code, expected):
    intervals = ladder(0.45, 0.4)
    low, high = intervals[gap_code]
    shift = 0.5 if gap_code > 0 else -0.5
    intervals[gap_code] = (low + shift, high + shift)
    for code in [c for c in intervals if (c > gap_code if gap_code > 0 else c < gap_code)]:
        low, high = intervals[code]
        intervals[code] = (low + shift, high + shift)
    assert orthem.null_range(intervals) == pytest.approx(expected)


@pytest.mark.parametrize("shift", [1.1, -1.3])
def test_null_range_walks_from_the_code_that_holds_zero(shift):
    intervals = {c: (low + shift, high + shift) for c, (low, high) in ladder(0.45, 0.4).items()}
    assert orthem.null_range(intervals) == pytest.approx(5 * 0.45 + 0.4 - abs(shift))


def test_null_range_is_zero_when_no_code_holds_zero():
    intervals = {c: (low + 10, high + 10) for c, (low, high) in ladder(0.45, 0.4).items()}
    assert orthem.null_range(intervals) == 0.0


@pytest.mark.parametrize("narrow", [2, -3])
def test_least_overlap_picks_the_worst_pair(narrow):
    intervals = ladder(0.45, 0.4)
    low, high = intervals[narrow]
    intervals[narrow] = (low, high - 0.3)
    overlap, code = orthem.least_overlap(intervals)
    assert code == narrow
    assert overlap == pytest.approx(0.8 - 0.45 - 0.3)


# waveform helpers and the main bench's figures

def test_mean_between_and_first_rise():
    t = np.linspace(0, 10, 11)
    v = t.copy()
    assert orthem.mean_between(t, v, 2, 6) == pytest.approx(4.0)
    assert orthem.first_rise(t, v, 3.5, after=1) == pytest.approx(3.5)
    assert orthem.first_rise(t, v, 3.5, after=5) is None
    with pytest.raises(orthem.BenchError):
        orthem.mean_between(t, v, 8, 12)


def test_signed_code_reads_sign_and_magnitude():
    vdd = 1.8
    assert orthem.signed_code([0, 0, vdd, vdd, 0, 0, vdd], vdd) == 25
    assert orthem.signed_code([vdd, vdd, 0, 0, 0, 0, 0], vdd) == -32
    with pytest.raises(orthem.BenchError):
        orthem.signed_code([0, 0, 0.9, 0, 0, 0, 0], vdd)


def test_code_levels_enable_one_side():
    n, r = orthem.code_levels(5, 1.8)
    assert n == [0.0] * 6 and r == [0, 0, 0, 1.8, 0, 1.8]
    n, r = orthem.code_levels(-33, 1.8)
    assert r == [0.0] * 6 and n == [1.8, 0, 0, 0, 0, 1.8]
    with pytest.raises(orthem.BenchError):
        orthem.code_levels(64, 1.8)


def synthetic_main(vdd=1.8, code=-39, done_at=200e-6, residual=0.004, step=0.066, supply=60e-6):
    time = np.arange(0, main_bench.STOP_AT + 1e-9, 0.1e-6)
    vref = np.full_like(time, 0.99)
    vout = vref + residual + np.where(time > main_bench.STEP_AT + 1e-6, step, 0)
    magnitude = np.clip(((time - main_bench.START_AT) / 4e-6).astype(int), 0, abs(code))
    magnitude = np.where(time > main_bench.START_AT, magnitude, 0)
    columns = {"vout": vout, "vref": vref, "supply": np.full_like(time, -supply),
               "done": np.where(time > done_at, vdd, 0.0), "sat": np.zeros_like(time)}
    negative = code < 0 and True
    columns["code6"] = np.where((magnitude > 0) & negative, vdd, 0.0)
    for k in range(6):
        columns[f"code{k}"] = ((magnitude >> k) & 1) * vdd
    return time, columns


@pytest.mark.parametrize("residual", [0.004, -0.004])
def test_main_figures_known_answer(residual):
    time, columns = synthetic_main(residual=residual)
    figures = main_bench.analyse(time, columns, 1.8, -17.5)
    assert figures["null_error_k"] == pytest.approx(0.004 / 0.066, rel=1e-3)
    assert figures["residual_mv"] == pytest.approx(1e3 * residual, rel=1e-3)
    assert figures["step_sensitivity_mv_per_k"] == pytest.approx(66, rel=1e-3)
    assert figures["power_uw"] == pytest.approx(108, rel=1e-3)
    assert figures["code"] == -39
    assert figures["steps"] == 39
    assert figures["code_change_across_step"] == 0
    assert figures["done_us"] == pytest.approx(1e6 * (200e-6 - main_bench.START_AT), abs=0.2)


def test_main_fails_without_done():
    time, columns = synthetic_main()
    columns["done"] = np.zeros_like(time)
    with pytest.raises(orthem.BenchError, match="DONE never rose"):
        main_bench.analyse(time, columns, 1.8, -17.5)


def test_main_fails_on_a_step_of_the_wrong_sign():
    time, columns = synthetic_main(step=-0.066)
    with pytest.raises(orthem.BenchError):
        main_bench.analyse(time, columns, 1.8, -17.5)


# the transducer fit, on a device whose answer is known

def exponential_device(kappa, slope_factor=1.4, thermal=0.02585):
    """Id = I0 exp((VGS - VT + kappa*dT) / (n*UT)): the exact gate shift is kappa*dT."""
    def curves(offsets, vsb):
        vgs = np.linspace(0.3, 0.9, 301)
        threshold = 0.5 + 0.2 * vsb
        return [(vgs, 1e-7 * np.exp((vgs - threshold + kappa * d) / (slope_factor * thermal))) for d in offsets]
    return curves


@pytest.mark.parametrize("kappa", [1.1e-3, -0.7e-3])
def test_fit_shift_recovers_a_known_shift(kappa):
    offsets = np.linspace(-40, 40, 9)
    device = exponential_device(kappa)
    curves = {vsb: device(offsets, vsb) for vsb in (0.2, 0.4, 0.6)}
    fit = orthem.fit_shift(curves, offsets)
    for offset in (-37.0, 12.0, 40.0):
        for vgs, vsb in ((0.55, 0.3), (0.62, 0.5)):
            assert orthem.shift_of(fit, offset, vgs, vsb) == pytest.approx(kappa * offset, abs=2e-6)
    assert "dt_c100" in orthem.fit_params(fit)


def test_fit_shift_needs_the_corner_curve():
    offsets = np.linspace(-40, 40, 8)
    curves = {0.4: exponential_device(1e-3)(offsets, 0.4)}
    with pytest.raises(orthem.BenchError):
        orthem.fit_shift(curves, offsets)


def test_fit_shift_refuses_curves_outside_the_current_range():
    offsets = np.linspace(-40, 40, 9)
    curves = {0.4: [(v, i * 1e-6) for v, i in exponential_device(1e-3)(offsets, 0.4)]}
    with pytest.raises(orthem.BenchError):
        orthem.fit_shift(curves, offsets)


def test_split_sweeps_refuses_a_ragged_sweep():
    with pytest.raises(orthem.BenchError):
        orthem.split_sweeps(np.arange(10), np.arange(10), 3)


def test_edge_offset_lies_past_the_high_edge():
    import edge_offset
    rows = [{"code": "26", "high_k": "11.9", "slope_mv_per_k": "66"},
            {"code": "27", "high_k": "12.35", "slope_mv_per_k": "66"}]
    assert edge_offset.edge_offset(rows, 27, 0.2) == pytest.approx(12.35 + 0.2 / 66)
    with pytest.raises(ValueError):
        edge_offset.edge_offset(rows, 5, 0.2)


def test_at_null_reads_nodes_where_the_error_crosses():
    offset = np.linspace(-10, 10, 81)
    error = 0.06 * (offset - 2.5)
    node = 0.5 + 0.01 * offset
    assert orthem.at_null(offset, error, node)[0] == pytest.approx(0.525)
    with pytest.raises(orthem.BenchError):
        orthem.at_null(offset, -error, node)


# supply shift of the trimmed reading (sens)

def supply_sweeps(null=1.1, slope=0.065, low_mv=-18.0, high_mv=20.0):
    offset = np.linspace(-5, 5, 101)
    error = slope * (offset - null)
    coarse = np.linspace(-5, 5, 21)
    moved = {"low": (coarse, slope * (coarse - null) + 1e-3 * low_mv),
             "high": (coarse, slope * (coarse - null) + 1e-3 * high_mv)}
    return offset, error, slope, moved


def test_supply_shift_known_answer():
    offset, error, slope, moved = supply_sweeps()
    null, shifts, worst = orthem.supply_shift(offset, error, slope, moved)
    assert null == pytest.approx(1.1)
    assert shifts["low"] == pytest.approx(-0.018 / 0.065)
    assert shifts["high"] == pytest.approx(0.020 / 0.065)
    assert shifts["across"] == pytest.approx(0.038 / 0.065)
    assert worst == pytest.approx(0.038 / 0.065)


def test_supply_shift_takes_the_move_across_the_range():
    # each end alone moves 0.06 K or less, the reading moves 0.11 K from one end to the other
    offset, error, slope, moved = supply_sweeps(low_mv=-0.06 * 65, high_mv=0.05 * 65)
    _, shifts, worst = orthem.supply_shift(offset, error, slope, moved)
    assert max(abs(shifts["low"]), abs(shifts["high"])) == pytest.approx(0.06)
    assert shifts["across"] == pytest.approx(0.11)
    assert worst == pytest.approx(0.11)


@pytest.mark.parametrize("low_mv, high_mv", [(-30.0, 10.0), (10.0, -30.0)])
def test_supply_shift_across_keeps_its_sign_in_either_order(low_mv, high_mv):
    offset, error, slope, moved = supply_sweeps(low_mv=low_mv, high_mv=high_mv)
    _, shifts, worst = orthem.supply_shift(offset, error, slope, moved)
    assert worst == pytest.approx(0.040 / 0.065)
    assert shifts["across"] == pytest.approx((high_mv - low_mv) * 1e-3 / 0.065)


@pytest.mark.parametrize("low_mv, high_mv", [(5.0, 30.0), (30.0, 5.0)])
def test_supply_shift_takes_an_end_when_both_move_one_way(low_mv, high_mv):
    offset, error, slope, moved = supply_sweeps(low_mv=low_mv, high_mv=high_mv)
    _, shifts, worst = orthem.supply_shift(offset, error, slope, moved)
    assert worst == pytest.approx(0.030 / 0.065)
    assert abs(shifts["across"]) == pytest.approx(0.025 / 0.065)


def test_supply_shift_refuses_garbled_input():
    offset, error, slope, moved = supply_sweeps()
    with pytest.raises(orthem.BenchError):
        orthem.supply_shift(offset, -error, slope, moved)
    with pytest.raises(orthem.BenchError):
        orthem.supply_shift(offset, error, 0.0, moved)
    with pytest.raises(orthem.BenchError):
        orthem.supply_shift(offset, error, slope, {"low": (moved["low"][0][:12], moved["low"][1][:13]),
                                                   "high": moved["high"]})
    with pytest.raises(orthem.BenchError):
        orthem.supply_shift(offset, error, slope, {"low": (moved["low"][0], np.full(21, np.nan)), "high": moved["high"]})
    with pytest.raises(orthem.BenchError):
        orthem.supply_shift(offset, error, slope, {})
    with pytest.raises(orthem.BenchError):
        orthem.supply_shift(offset, error, slope, {"low": moved["low"]})
    with pytest.raises(orthem.BenchError):
        orthem.supply_shift(offset, error, slope, {"low": moved["low"], "middle": moved["high"]})


# the main bench without a reference current

def idle_columns(vdd=1.8, supply=2e-6, levels=None):
    time = np.arange(0, main_bench.STOP_WITHOUT_REFERENCE + 1e-9, 0.1e-6)
    columns = {name: np.zeros_like(time) for name in main_bench.READOUT + ["above", "below", "bias_ok"]}
    columns["supply"] = np.full_like(time, -supply)
    for name, level in (levels or {}).items():
        columns[name] = np.full_like(time, level)
    return time, columns


def test_without_reference_known_answer():
    time, columns = idle_columns(levels={"code6": 1.8, "code1": 1.8, "code0": 1.8})
    figures = main_bench.analyse_without_reference(time, columns, 1.8)
    assert figures["mid_rail_pins"] == 0
    assert figures["done"] == 0 and figures["sat"] == 0
    assert figures["code"] == -3
    assert figures["code6_v"] == pytest.approx(1.8)
    assert figures["supply_current_ua"] == pytest.approx(2.0)
    assert figures["done_rose"] == 0 and figures["bias_ok_rose"] == 0
    assert figures["code_moved"] == 1.0
    assert "power_uw" not in figures


def test_without_reference_code_moved():
    time, columns = idle_columns()
    assert main_bench.analyse_without_reference(time, columns, 1.8)["code_moved"] == 0.0
    # one step to +1 eight microseconds after START, back to 0 before the idle window
    columns["code0"] = np.where((time > main_bench.START_AT + 8e-6) & (time < main_bench.START_AT + 12e-6), 1.8, 0.0)
    figures = main_bench.analyse_without_reference(time, columns, 1.8)
    assert figures["code_moved"] == 1.0 and figures["code"] == 0
    # a sign bit held at 0.8 V never crosses half the supply
    time, columns = idle_columns(levels={"code6": 0.8})
    assert main_bench.analyse_without_reference(time, columns, 1.8)["code_moved"] == 0.0
    # unknown levels before reset release are not a move
    time, columns = idle_columns()
    columns["code5"] = np.where(time < main_bench.RESET_RELEASE, 1.8, 0.0)
    assert main_bench.analyse_without_reference(time, columns, 1.8)["code_moved"] == 0.0


@pytest.mark.parametrize("pin", ["above", "code3", "done"])
def test_without_reference_counts_a_pin_between_levels(pin):
    time, columns = idle_columns(levels={pin: 0.9})
    figures = main_bench.analyse_without_reference(time, columns, 1.8)
    assert figures["mid_rail_pins"] == 1
    assert ("code" in figures) == (pin != "code3")
    assert figures["done"] == (1.0 if pin == "done" else 0.0)


def test_without_reference_counts_a_pin_that_moves_between_levels():
    time, columns = idle_columns()
    columns["below"] = np.where(np.sin(2e6 * time) > 0, 1.8, 0.0)
    assert main_bench.analyse_without_reference(time, columns, 1.8)["mid_rail_pins"] == 1


def test_without_reference_reads_done_high():
    time, columns = idle_columns(levels={"done": 1.8})
    figures = main_bench.analyse_without_reference(time, columns, 1.8)
    assert figures["done"] == 1.0 and figures["mid_rail_pins"] == 0
    assert figures["done_rose"] == 1.0


def test_without_reference_sees_a_short_done_pulse_and_a_bias_ok_glitch():
    time, columns = idle_columns()
    # DONE high for 2 us after START and low again by the idle window
    columns["done"] = np.where((time > 40e-6) & (time < 42e-6), 1.8, 0.0)
    columns["bias_ok"] = np.where((time > 30e-6) & (time < 31e-6), 0.7, 0.0)
    figures = main_bench.analyse_without_reference(time, columns, 1.8)
    assert figures["done_rose"] == 1.0 and figures["done"] == 0.0
    assert figures["bias_ok_rose"] == 1.0 and figures["bias_ok_max_v"] == pytest.approx(0.7)


def test_without_reference_ignores_done_before_reset_release():
    time, columns = idle_columns()
    columns["done"] = np.where(time < main_bench.RESET_RELEASE, 0.9, 0.0)
    columns["bias_ok"] = np.where(time < main_bench.RESET_RELEASE, 0.9, 0.1)
    figures = main_bench.analyse_without_reference(time, columns, 1.8)
    assert figures["done_rose"] == 0.0 and figures["bias_ok_rose"] == 0.0


def test_without_reference_refuses_garbled_input():
    time, columns = idle_columns()
    del columns["below"]
    with pytest.raises(orthem.BenchError, match="below"):
        main_bench.analyse_without_reference(time, columns, 1.8)
    time, columns = idle_columns()
    columns["sat"][-100:] = np.nan
    with pytest.raises(orthem.BenchError):
        main_bench.analyse_without_reference(time, columns, 1.8)
    time, columns = idle_columns()
    del columns["bias_ok"]
    with pytest.raises(orthem.BenchError, match="bias_ok"):
        main_bench.analyse_without_reference(time, columns, 1.8)
    time, columns = idle_columns()
    short = time < 40e-6
    with pytest.raises(orthem.BenchError):
        main_bench.analyse_without_reference(time[short], {k: v[short] for k, v in columns.items()}, 1.8)


@pytest.mark.parametrize("first, second", [(3e-6, 7e-6), (7e-6, 3e-6)])
def test_longest_between_takes_the_longer_stretch_in_either_order(first, second):
    time = np.arange(0, 40e-6, 0.1e-6)
    value = np.zeros_like(time)
    value[(time >= 5e-6) & (time < 5e-6 + first)] = 0.9
    value[(time >= 20e-6) & (time < 20e-6 + second)] = 0.9
    assert orthem.longest_between(time, value, 0.54, 1.26) == pytest.approx(7e-6, abs=0.15e-6)
    assert orthem.longest_between(time, value, 0.54, 1.26, after=19e-6) == pytest.approx(second, abs=0.15e-6)


def test_longest_between_refuses_garbled_input():
    with pytest.raises(orthem.BenchError):
        orthem.longest_between([0, 1, 2], [0, np.nan, 0], 0.5, 1.3)
    with pytest.raises(orthem.BenchError):
        orthem.longest_between([0, 1, 2], [0, 1], 0.5, 1.3)


def test_without_reference_times_a_slow_comparator_output():
    time, columns = idle_columns()
    columns["below"] = np.interp(time, [0, 30e-6, 50e-6, 1], [1.8, 1.8, 0, 0])
    columns["done"] = np.where(time > 52e-6, 1.8, 0.0)
    figures = main_bench.analyse_without_reference(time, columns, 1.8)
    # 1.26 V down to 0.54 V on a 90 mV/us ramp
    assert figures["below_mid_rail_us"] == pytest.approx(8.0, abs=0.15)
    assert figures["above_mid_rail_us"] == 0
    assert figures["longest_mid_rail_us"] == pytest.approx(8.0, abs=0.15)
    assert figures["done_us"] == pytest.approx(1e6 * (52e-6 - main_bench.START_AT), abs=0.15)
    assert figures["done"] == 1.0


# the main bench's stored-code load

def test_stored_bits_known_answer():
    assert main_bench.stored_bits(-37) == [1, 1, 0, 0, 1, 0, 1]
    assert main_bench.stored_bits(5) == [0, 0, 0, 0, 1, 0, 1]
    assert main_bench.stored_bits(0) == [0] * 7
    assert main_bench.stored_bits(63) == [0] + [1] * 6


@pytest.mark.parametrize("code", [64, -64, 100])
def test_stored_bits_refuse_a_code_out_of_range(code):
    with pytest.raises(orthem.BenchError):
        main_bench.stored_bits(code)


def test_stored_code_reads_the_parameter():
    assert main_bench.stored_code(None) is None
    assert main_bench.stored_code("-12") == -12
    assert main_bench.stored_code("12.0") == 12


@pytest.mark.parametrize("text", ["", "twelve", "2.5", "64", "nan"])
def test_stored_code_refuses_garbled_input(text):
    with pytest.raises(orthem.BenchError):
        main_bench.stored_code(text)


def test_main_refuses_an_unknown_option():
    with pytest.raises(SystemExit):
        main_bench.main(["--without-bias"])


def test_late_reference_delays_the_one_iref_source():
    text = "vsupply a 0 1\niref vdd iref_pin pwl(0 0 1u 0 11u 5e-06)\nriref vdd iref_pin 100meg\n"
    late = main_bench.late_reference(text, 5e-6, 24.6e-6)
    assert "iref vdd iref_pin pwl(0 0 2.46e-05 0 3.46e-05 5e-06)\n" in late
    assert late.count("\niref vdd iref_pin") == 1 and "riref vdd iref_pin 100meg" in late
    with pytest.raises(orthem.BenchError):
        main_bench.late_reference("riref vdd iref_pin 100meg\n", 5e-6, 24.6e-6)
    with pytest.raises(orthem.BenchError):
        main_bench.late_reference(text + text, 5e-6, 24.6e-6)
