"""Known answers for the trim bench's probe of one code."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import orthem  # noqa: E402
import trim  # noqa: E402


class Sweep:
    """Stands in for ngspice: answers the probe's dc sweep with VOUT on a 60 mV/K line through
    1.1 V at 2 K, and VREF, VH and VL held, in wrdata's scale-value pairs."""

    def __init__(self, folder, points=None):
        self.folder, self.points = folder, points

    def ask(self, commands, values):
        sweep = next(c for c in commands if c.startswith("dc "))
        start, stop, step = (float(x) for x in sweep.split()[2:5])
        offsets = np.array([start + k * step for k in range(int((stop - start) / step + 1e-9) + 1)])[: self.points]
        columns = [1.1 + 0.06 * (offsets - 2.0), np.full_like(offsets, 1.1), np.full_like(offsets, 1.12),
                   np.full_like(offsets, 1.08)]
        table = next(c for c in commands if c.startswith("wrdata ")).split()[1]
        np.savetxt(self.folder / table, np.column_stack([x for column in columns for x in (offsets, column)]))
        return []


class Run:
    def __init__(self, folder):
        self.folder, self.vdd = folder, 1.8


def test_probe_known_answer(tmp_path):
    offsets, rows = trim.probe(Sweep(tmp_path), Run(tmp_path), 3, 2.5)
    assert offsets == pytest.approx([2.1, 2.5, 2.9], abs=1e-6)
    assert rows.shape == (3, 4)
    assert rows[:, 0] == pytest.approx([1.106, 1.13, 1.154], abs=1e-9)
    assert rows[:, 2] == pytest.approx([1.12] * 3)
    interval, null, slope = orthem.window_interval(offsets, rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3], (0.0, 0.0))
    assert null == pytest.approx(2.0, abs=1e-6) and slope == pytest.approx(0.06, rel=1e-6)
    assert interval == pytest.approx((2.0 - 0.02 / 0.06, 2.0 + 0.02 / 0.06), abs=1e-6)


def test_probe_refuses_a_short_sweep(tmp_path):
    with pytest.raises(orthem.BenchError):
        trim.probe(Sweep(tmp_path, points=2), Run(tmp_path), 3, 2.5)


def test_probe_sweep_ends_half_a_step_past_its_last_point(tmp_path):
    # ngspice drops a last point that lands a rounding error past the stop value
    class Recorder(Sweep):
        def ask(self, commands, values):
            self.sweep = next(c for c in commands if c.startswith("dc "))
            return super().ask(commands, values)

    recorder = Recorder(tmp_path)
    trim.probe(recorder, Run(tmp_path), -24, -9.412345678)
    start, stop, step = (float(x) for x in recorder.sweep.split()[2:5])
    assert stop - (-9.412345678 + trim.PROBE_K) == pytest.approx(step / 2, abs=1e-6)
