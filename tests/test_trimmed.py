"""Known answers for the search's code at DC and the benches that read the sensor at it."""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import orthem  # noqa: E402
import noise as noise_bench  # noqa: E402
import trimmed as trimmed_bench  # noqa: E402

VDD = 1.8


def window_transfer(offset, unit=0.5, window=0.3, vdd=VDD):
    """A made-up sensor: the error in kelvin is offset - unit * code, and the window is +-window K."""
    def read(code):
        error = offset - unit * code
        return (vdd if error > window else 0.0, vdd if error < -window else 0.0)
    return read


# the search's walk

@pytest.mark.parametrize("offset, expected", [(-17.5, -35), (12.2, 24), (0.1, 0)])
def test_walk_known_answer_both_signs(offset, expected):
    code, visited = orthem.walk_code(window_transfer(offset), VDD)
    assert code == expected
    step = 1 if expected >= 0 else -1
    assert visited == list(range(0, expected + step, step))


@pytest.mark.parametrize("offset, expected", [(16.0, 32), (-16.0, -32)])
def test_walk_crosses_the_carry(offset, expected):
    code, visited = orthem.walk_code(window_transfer(offset), VDD)
    assert code == expected
    assert visited[-2:] == [expected - (1 if expected > 0 else -1), expected]


@pytest.mark.parametrize("offset", [32.0, -32.0])
def test_walk_fails_past_the_end_codes(offset):
    with pytest.raises(orthem.BenchError, match="walks past code"):
        orthem.walk_code(window_transfer(offset), VDD)


def test_walk_reaches_an_end_code_when_it_is_in_the_window():
    assert orthem.walk_code(window_transfer(31.5), VDD)[0] == 63
    assert orthem.walk_code(window_transfer(-31.5), VDD)[0] == -63


@pytest.mark.parametrize("offset, inner", [(15.0, 8.0), (-20.0, -15.0), (8.0, 0.4)])
def test_walk_from_a_smaller_offsets_code_ends_where_the_walk_from_0_does(offset, inner):
    start = orthem.walk_code(window_transfer(inner), VDD)[0]
    code, visited = orthem.walk_code(window_transfer(offset), VDD, start=start)
    assert code == orthem.walk_code(window_transfer(offset), VDD)[0]
    assert visited[0] == start


@pytest.mark.parametrize("offset, start", [(8.0, 30), (-8.0, -30)])
def test_walk_from_a_start_past_the_window_fails(offset, start):
    with pytest.raises(orthem.BenchError, match="turns back"):
        orthem.walk_code(window_transfer(offset), VDD, start=start)


def test_walk_fails_when_it_comes_back():
    # a window narrower than a step: ABOVE at 2, BELOW at 3
    with pytest.raises(orthem.BenchError, match="comes back"):
        orthem.walk_code(window_transfer(1.2, window=0.1), VDD)


@pytest.mark.parametrize("levels", [(VDD, VDD), (0.9, 0.0), (0.0, math.nan), (0.0,), None, ("high", 0.0)])
def test_walk_fails_on_garbled_levels(levels):
    with pytest.raises(orthem.BenchError):
        orthem.walk_code(lambda code: levels, VDD)


def test_logic_level_edges():
    assert orthem.logic_level(0.3 * VDD, VDD) == 0
    assert orthem.logic_level(0.7 * VDD, VDD) == 1
    with pytest.raises(orthem.BenchError):
        orthem.logic_level(0.31 * VDD, VDD)


# the pipe-mode session, on a divider

def divider_run(folder):
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* empty\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    return SimpleNamespace(folder=folder, header=folder / "header.spice", netlist=folder / "cells.spice", corner="none")


def test_session_answers_each_point(tmp_path):
    body = "vin a 0 1\nr1 a b 3k\nr2 b 0 1k"
    with orthem.Session(divider_run(tmp_path), "divider", body, seconds=30) as session:
        assert session.ask(["op"], ["v(b)"]) == pytest.approx([0.25])
        assert session.ask(["alter vin dc = 2", "op"], ["v(a)", "v(b)"]) == pytest.approx([2.0, 0.5])


def test_session_fails_on_an_ngspice_error(tmp_path):
    with orthem.Session(divider_run(tmp_path), "divider", "vin a 0 1\nr1 a 0 1k", seconds=30) as session:
        with pytest.raises(orthem.BenchError):
            session.ask(["op", "nosuchcommand"], ["v(a)"])


def test_session_fails_on_a_missing_vector(tmp_path):
    with orthem.Session(divider_run(tmp_path), "divider", "vin a 0 1\nr1 a 0 1k", seconds=30) as session:
        with pytest.raises(orthem.BenchError):
            session.ask(["op"], ["v(nowhere)"])


# noise at the trimmed and end codes

def test_noise_totals_known_answer():
    totals = noise_bench.noise_totals((CASES / "noise_totals.log").read_text(), ["code0", "toff_m17p5", "codep63"])
    assert totals["toff_m17p5"] == (6.27731, 400.021)
    assert totals["codep63"] == (9.94741, 494.692)


@pytest.mark.parametrize("case, labels", [
    ("noise_totals.log", ["code0", "toff_m17p5", "codep63", "codem63"]),
    ("noise_totals.log", ["code0", "toff_m17p5"]),
    ("noise_totals_garbled.log", ["code0", "toff_m17p5", "codep63"]),
    ("noise_totals_twice.log", ["code0", "toff_m17p5", "codep63"]),
])
def test_noise_totals_refuse_missing_extra_and_garbled_lines(case, labels):
    with pytest.raises(orthem.BenchError):
        noise_bench.noise_totals((CASES / case).read_text(), labels)


@pytest.mark.parametrize("first, second", [(6.3, 9.9), (9.9, 6.3)])
def test_noise_worst_in_either_order(first, second):
    points = {"toff_m17p5": (-39, -17.5), "codep63": (63, 33.4)}
    totals = {"toff_m17p5": (first, 400.0), "codep63": (second, 500.0)}
    figures = noise_bench.noise_figures(totals, points)
    worst = "toff_m17p5" if first > second else "codep63"
    assert figures["noise_mk"] == max(first, second)
    assert figures["noise_worst_code"] == points[worst][0]
    assert figures["noise_worst_offset_k"] == points[worst][1]
    assert figures["output_noise_uv"] == totals[worst][1]
    assert figures["noise_mk_toff_m17p5"] == first


@pytest.mark.parametrize("null", [33.4, -28.8, 2.0])
def test_find_null_through_a_saturated_output(null):
    def error(offset):
        return 0.9 * math.tanh(0.07 * (offset - null))
    found = noise_bench.find_null(error, 0.47 * round(null / 0.47) - 3.0)
    assert abs(error(found)) < 1e-3
    assert found == pytest.approx(null, abs=0.02)


@pytest.mark.parametrize("error", [lambda offset: -0.063 * (offset - 3.0), lambda offset: 0.5,
                                   lambda offset: math.nan])
def test_find_null_fails_without_a_rising_crossing(error):
    with pytest.raises(orthem.BenchError):
        noise_bench.find_null(error, 0.0)


# sensitivity and linearity at the trimmed codes

def trimmed_sweep(offset, slope, bump=0.0, step=0.25):
    x = np.linspace(offset - trimmed_bench.SPAN_K, offset + trimmed_bench.SPAN_K, int(round(2 * trimmed_bench.SPAN_K / step)) + 1)
    output = 0.97 + slope * (x - offset)
    output[len(x) // 2] += bump
    return np.column_stack([x, output, x, np.full_like(x, 0.97)])


def test_trimmed_figures_known_answer():
    sweeps = {"toff_m17p5": trimmed_sweep(-17.5, 0.0636), "toff_p12p5": trimmed_sweep(12.5, 0.0599, bump=0.00599)}
    figures = trimmed_bench.trimmed_figures({"toff_m17p5": -39, "toff_p12p5": 24}, sweeps, 0.25)
    assert figures["sensitivity_trimmed_toff_m17p5_mv_per_k"] == pytest.approx(63.6, rel=1e-6)
    assert figures["sensitivity_trimmed_mv_per_k"] == pytest.approx(59.9, rel=1e-6)
    # the bump on a 599 mV span, less its share of the intercept
    assert figures["nonlinearity_trimmed_pct"] == pytest.approx(100 * 0.00599 * (1 - 1 / 41) / 0.599, rel=1e-6)
    assert figures["nonlinearity_trimmed_toff_m17p5_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["search_code_toff_p12p5"] == 24


@pytest.mark.parametrize("low, high", [(0.055, 0.064), (0.064, 0.055)])
def test_trimmed_figures_take_the_worse_in_either_order(low, high):
    sweeps = {"toff_m17p5": trimmed_sweep(-17.5, low, bump=0.002), "toff_p12p5": trimmed_sweep(12.5, high, bump=0.004)}
    figures = trimmed_bench.trimmed_figures({"toff_m17p5": -39, "toff_p12p5": 24}, sweeps, 0.25)
    assert figures["sensitivity_trimmed_mv_per_k"] == pytest.approx(1e3 * min(low, high), rel=1e-3)
    assert figures["nonlinearity_trimmed_pct"] == max(figures["nonlinearity_trimmed_toff_m17p5_pct"],
                                                       figures["nonlinearity_trimmed_toff_p12p5_pct"])
    assert figures["nonlinearity_trimmed_pct"] > min(figures["nonlinearity_trimmed_toff_m17p5_pct"],
                                                      figures["nonlinearity_trimmed_toff_p12p5_pct"])


@pytest.mark.parametrize("damage", ["short", "shifted", "falling", "nan"])
def test_trimmed_figures_refuse_a_bad_sweep(damage):
    sweep = trimmed_sweep(12.5, 0.06)
    if damage == "short":
        sweep = sweep[:-1]
    elif damage == "shifted":
        sweep = trimmed_sweep(-12.5, 0.06)
    elif damage == "falling":
        sweep = trimmed_sweep(12.5, -0.06)
    else:
        sweep[3, 1] = np.nan
    sweeps = {"toff_m17p5": trimmed_sweep(-17.5, 0.06), "toff_p12p5": sweep}
    with pytest.raises(orthem.BenchError):
        trimmed_bench.trimmed_figures({"toff_m17p5": -39, "toff_p12p5": 24}, sweeps, 0.25)


# supply shift at the trimmed and end codes

SHIFT_NULLS = {"m17p5": -17.62, "p12p5": 12.41, "codep63": 31.08, "codem63": -30.77}


def shift_sweep(null, slope, moved=0.0):
    """A wrdata sweep around a null whose error at the null is `moved` volts."""
    start, stop = trimmed_bench.shift_sweep_ends(null)
    x = np.linspace(start, stop, int(round(2 * trimmed_bench.SHIFT_SPAN_K / trimmed_bench.SHIFT_STEP_K)) + 1)
    return np.column_stack([x, 1.3 + slope * (x - null) + moved, x, np.full_like(x, 1.3)])


def shift_case(moves, slope=0.06):
    """points and sweeps where each label's low and high supply move the error by moves[label]."""
    points = {label: (0, null + 0.2) for label, null in SHIFT_NULLS.items()}
    sweeps = {}
    for label, null in SHIFT_NULLS.items():
        low, high = moves.get(label, (0.0, 0.0))
        sweeps[label] = {"nominal": shift_sweep(null + 0.2, slope, moved=slope * 0.2),
                         "low": shift_sweep(null + 0.2, slope, moved=slope * 0.2 + low),
                         "high": shift_sweep(null + 0.2, slope, moved=slope * 0.2 + high)}
    return points, sweeps


def test_supply_shift_figures_known_answer():
    # 6 mV at 60 mV/K is 0.1 K; the low supply reads low, so its shift is negative
    points, sweeps = shift_case({"m17p5": (-0.006, 0.0018), "codem63": (0.0, 0.0102)})
    figures = trimmed_bench.supply_shift_figures(points, sweeps)
    assert figures["supply_shift_trimmed_m17p5_low_k"] == pytest.approx(-0.1, rel=1e-6)
    assert figures["supply_shift_trimmed_m17p5_high_k"] == pytest.approx(0.03, rel=1e-6)
    assert figures["supply_shift_trimmed_m17p5_across_k"] == pytest.approx(0.13, rel=1e-6)
    assert figures["supply_shift_trimmed_m17p5_k"] == pytest.approx(0.13, rel=1e-6)
    assert figures["supply_shift_trimmed_m17p5_null_k"] == pytest.approx(-17.62, abs=1e-9)
    assert figures["supply_shift_trimmed_p12p5_k"] == pytest.approx(0, abs=1e-9)
    assert figures["supply_shift_trimmed_k"] == pytest.approx(0.13, rel=1e-6)
    assert figures["supply_shift_trimmed_codem63_k"] == pytest.approx(0.17, rel=1e-6)
    assert figures["supply_shift_ends_k"] == pytest.approx(0.17, rel=1e-6)


def test_supply_shift_figures_see_a_move_across_the_range():
    # 4 mV at either end is 0.067 K, inside 0.1 K; from one end to the other the reading moves 0.133 K
    points, sweeps = shift_case({"p12p5": (-0.004, 0.004)})
    figures = trimmed_bench.supply_shift_figures(points, sweeps)
    assert figures["supply_shift_trimmed_p12p5_low_k"] == pytest.approx(-0.004 / 0.06, rel=1e-6)
    assert figures["supply_shift_trimmed_p12p5_across_k"] == pytest.approx(0.008 / 0.06, rel=1e-6)
    assert figures["supply_shift_trimmed_k"] == pytest.approx(0.008 / 0.06, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.003, 0.0048), (0.0048, 0.003)])
def test_supply_shift_figures_take_the_worse_in_either_order(first, second):
    points, sweeps = shift_case({"m17p5": (first, 0.0), "p12p5": (0.0, second),
                                 "codep63": (0.001, 0.0), "codem63": (0.0, -0.0012)})
    figures = trimmed_bench.supply_shift_figures(points, sweeps)
    assert figures["supply_shift_trimmed_k"] == pytest.approx(max(first, second) / 0.06, rel=1e-6)
    assert figures["supply_shift_ends_k"] == pytest.approx(max(first, second) / 0.06, rel=1e-6)
    assert figures["supply_shift_trimmed_codem63_k"] == pytest.approx(0.02, rel=1e-6)
    assert figures["supply_shift_trimmed_m17p5_across_k"] == pytest.approx(-first / 0.06, rel=1e-6)


def test_supply_shift_figures_take_an_end_code_as_worst_of_all():
    points, sweeps = shift_case({"m17p5": (0.003, 0.0), "codep63": (0.0, 0.0072)})
    figures = trimmed_bench.supply_shift_figures(points, sweeps)
    assert figures["supply_shift_trimmed_k"] == pytest.approx(0.05, rel=1e-6)
    assert figures["supply_shift_ends_k"] == pytest.approx(0.12, rel=1e-6)


@pytest.mark.parametrize("damage", ["missing_point", "missing_supply", "short", "shifted", "nan", "no_crossing",
                                    "falling"])
def test_supply_shift_figures_refuse_a_bad_input(damage):
    points, sweeps = shift_case({})
    if damage == "missing_point":
        del sweeps["codep63"]
    elif damage == "missing_supply":
        del sweeps["p12p5"]["high"]
    elif damage == "short":
        sweeps["p12p5"]["low"] = sweeps["p12p5"]["low"][:-1]
    elif damage == "shifted":
        sweeps["p12p5"]["high"] = shift_sweep(SHIFT_NULLS["p12p5"] + 0.7, 0.06)
    elif damage == "nan":
        sweeps["codem63"]["nominal"][2, 1] = np.nan
    elif damage == "no_crossing":
        sweeps["m17p5"]["nominal"][:, 1] += 0.5
    else:
        null = points["codep63"][1]
        sweeps["codep63"]["nominal"] = shift_sweep(null, -0.06)
    with pytest.raises(orthem.BenchError):
        trimmed_bench.supply_shift_figures(points, sweeps)
