"""Known answers for the sens bench's fine sweeps around each code's null."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import orthem  # noqa: E402
import sens as sens_bench  # noqa: E402


@pytest.mark.parametrize("null, window", [(0.013, (-1.0, 1.25)), (-30.77, (-32.0, -29.75)), (31.08, (30.0, 32.25)),
                                          (2.25, (1.25, 3.25))])
def test_fine_window_known_answer(null, window):
    assert sens_bench.fine_window(null) == pytest.approx(window)


def test_fine_window_stays_inside_the_span():
    assert sens_bench.fine_window(44.5) == pytest.approx((43.5, 45.0))
    assert sens_bench.fine_window(-44.9) == pytest.approx((-45.0, -43.75))


@pytest.mark.parametrize("null", [45.0, -45.2, float("nan")])
def test_fine_window_refuses_a_null_outside_the_span(null):
    with pytest.raises(orthem.BenchError):
        sens_bench.fine_window(null)


@pytest.mark.parametrize("null", [-30.77, 0.013, 12.6])
def test_fine_window_reads_the_null_as_the_whole_sweep_does(null):
    # a curved, saturating output: the window's interpolation must match the whole grid's
    def error(x):
        return np.tanh(0.06 * (x - null) / 0.4) * 0.4 + 0.002 * (x - null) ** 2
    whole = np.arange(-45, 45.0001, 0.25)
    start, stop = sens_bench.fine_window(null)
    part = np.arange(start, stop + 1e-9, 0.25)
    node = 0.5 + 0.01 * whole
    expected = orthem.at_null(whole, error(whole), node)[0]
    assert orthem.at_null(part, error(part), 0.5 + 0.01 * part)[0] == pytest.approx(expected, abs=1e-12)
