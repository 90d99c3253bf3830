"""Known answers for the stored-code bench's measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import orthem  # noqa: E402
import stored  # noqa: E402


# reading error

def test_reading_error_is_the_error_over_the_local_slope():
    # 60 mV/K through a null at 14.8 K: read at 15 K, the reading is 0.2 K high
    offsets = [14.75, 15.0, 15.25]
    errors = [0.06 * (x - 14.8) for x in offsets]
    assert stored.reading_error(offsets, errors) == pytest.approx(0.2, rel=1e-9)


def test_reading_error_keeps_its_sign():
    offsets = [-8.25, -8.0, -7.75]
    errors = [0.05 * (x + 7.7) for x in offsets]
    assert stored.reading_error(offsets, errors) == pytest.approx(-0.3, rel=1e-9)


def test_reading_error_takes_the_slope_from_the_outer_points():
    # a middle point off the line moves the error, not the slope
    assert stored.reading_error([0, 1, 2], [0.0, 0.1, 0.0 + 2 * 0.05]) == pytest.approx(2.0)


@pytest.mark.parametrize("offsets, errors", [
    ([0, 1, 2], [0.1, 0.0, -0.1]),      # VOUT falls with the offset
    ([0, 1, 2], [0.0, 0.0, 0.0]),       # flat
    ([2, 1, 0], [0.1, 0.0, -0.1]),      # offsets fall
    ([0, 1], [0.0, 0.1]),               # too few points
    ([0, 1, 2], [0.0, np.nan, 0.1]),    # garbled
])
def test_reading_error_refuses_bad_input(offsets, errors):
    with pytest.raises(orthem.BenchError):
        stored.reading_error(offsets, errors)


# worst shift

def test_worst_shift_in_both_orders():
    reference = {-15.0: 0.1, 15.0: -0.2}
    first = {("0C", -15.0): 0.4, ("85C", 15.0): -0.3}
    second = dict(reversed(list(first.items())))
    for errors in (first, second):
        shift, where = stored.worst_shift(errors, reference)
        assert shift == pytest.approx(0.3)
        assert where == ("0C", -15.0)


def test_worst_shift_counts_a_fall_as_a_shift():
    shift, where = stored.worst_shift({("85C", 15.0): -0.5, ("0C", 15.0): 0.1}, {15.0: 0.0})
    assert shift == pytest.approx(0.5)
    assert where == ("85C", 15.0)


@pytest.mark.parametrize("errors, reference", [
    ({}, {8.0: 0.0}),
    ({("0C", 8.0): 0.1}, {-8.0: 0.0}),
    ({("0C", 8.0): np.nan}, {8.0: 0.0}),
])
def test_worst_shift_refuses_bad_input(errors, reference):
    with pytest.raises(orthem.BenchError):
        stored.worst_shift(errors, reference)


# trim step from the nulls

def test_lsb_from_nulls_on_each_side():
    nulls = {8: 3.6, 24: 10.8, -8: -3.2, -24: -9.6}
    positive, negative = stored.lsb_from_nulls(nulls)
    assert positive == pytest.approx(0.45)
    assert negative == pytest.approx(0.4)


@pytest.mark.parametrize("nulls", [
    {8: 3.6, 24: 10.8, -8: -3.2},                 # a code missing
    {8: 10.8, 24: 3.6, -8: -3.2, -24: -9.6},      # swapped codes
    {8: 3.6, 24: 10.8, -8: 3.2, -24: 9.6},        # swapped sign on one side
])
def test_lsb_from_nulls_refuses_bad_input(nulls):
    with pytest.raises(orthem.BenchError):
        stored.lsb_from_nulls(nulls)


# the sweep behind each reading

class Sweep:
    """Stands in for ngspice: answers a dc sweep by writing VOUT - VREF of a line into the
    table that the wrdata command names."""

    def __init__(self, folder, slope=0.06, null=14.8, points=None):
        self.folder, self.slope, self.null, self.points = folder, slope, null, points
        self.asked = []

    def ask(self, commands, values):
        self.asked.append(commands)
        sweep = next(c for c in commands if c.startswith("dc "))
        start, stop, step = (float(x) for x in sweep.split()[2:5])
        offsets = np.array([start + k * step for k in range(int((stop - start) / step + 1e-9) + 1)])[: self.points]
        table = next(c for c in commands if c.startswith("wrdata ")).split()[1]
        np.savetxt(self.folder / table, np.column_stack([offsets, self.slope * (offsets - self.null)]))
        return []


def sweep_point(tmp_path, **sweep):
    point = stored.Point.__new__(stored.Point)
    point.session, point.vdd, point.table = Sweep(tmp_path, **sweep), 1.8, tmp_path / "points.txt"
    return point


def test_point_reads_its_offsets_from_one_sweep(tmp_path):
    point = sweep_point(tmp_path)
    assert point.reading(5, 15.0) == pytest.approx(0.2, rel=1e-6)
    assert len(point.session.asked) == 1
    assert "alter ven_r0 dc = 1.8000" in point.session.asked[0]


def test_point_refuses_uneven_offsets_and_a_short_sweep(tmp_path):
    with pytest.raises(orthem.BenchError):
        sweep_point(tmp_path).errors(0, [1.0, 1.25, 1.75])
    with pytest.raises(orthem.BenchError):
        sweep_point(tmp_path).errors(0, [1.25, 1.0, 0.75])
    with pytest.raises(orthem.BenchError):
        sweep_point(tmp_path, points=2).errors(0, [1.0, 1.25, 1.5])


def test_point_sweep_ends_half_a_step_past_its_last_offset(tmp_path):
    # ngspice drops a last point that lands a rounding error past the stop value
    point = sweep_point(tmp_path)
    point.errors(-24, [-9.162345678, -8.912345678, -8.662345678])
    sweep = next(c for c in point.session.asked[0] if c.startswith("dc "))
    start, stop, step = (float(x) for x in sweep.split()[2:5])
    assert stop - (-8.662345678) == pytest.approx(step / 2, abs=1e-6)
