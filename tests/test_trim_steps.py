"""Known answers for the trim array's worst code step."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ot_trim_steps as steps  # noqa: E402

UNIT = 80e-9
LEAK = 5e-12


def currents(leg_errors=None):
    """Sink current at every code with leg k worth 2^k (1 + error_k) units."""
    leg_errors = leg_errors or {}
    weights = [(1 << k) * (1 + leg_errors.get(k, 0.0)) for k in range(6)]
    return [LEAK + UNIT * sum(w for k, w in enumerate(weights) if code >> k & 1) for code in range(64)]


def write(folder, values, name="steps.txt"):
    lines = ["* code and sink current (A)"]
    for code, value in enumerate(values):
        lines += [f"code = {float(code):.10e}", f"sink = {value:.10e}"]
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


# known answers

def test_ideal_array_has_no_step_error():
    worst, _, unit = steps.worst_step(currents())
    assert worst == pytest.approx(0, abs=1e-9)
    assert unit == pytest.approx(UNIT, rel=1e-9)


def test_heavy_leg_5_shows_at_the_carry():
    # leg 5 at 32.8 units: unit = 63.8/63, and the step 31 -> 32 is 1.8 units
    worst, code, unit = steps.worst_step(currents({5: 0.025}))
    assert code == 32
    assert unit == pytest.approx(UNIT * 63.8 / 63)
    assert worst == pytest.approx(1.8 / (63.8 / 63) - 1)


def test_light_leg_5_gives_a_short_carry_step():
    # leg 5 at 31.2 units: the step 31 -> 32 is 0.2 unit, the same error on the other side
    worst, code, _ = steps.worst_step(currents({5: -0.025}))
    assert code == 32
    assert worst == pytest.approx(1 - 0.2 / (62.2 / 63))


def from_steps(deviations):
    """Sink currents whose step into code c is 1 + deviations[c] units of UNIT."""
    values = [LEAK]
    for code in range(1, 64):
        values.append(values[-1] + UNIT * (1 + deviations.get(code, 0.0)))
    return values


@pytest.mark.parametrize("long_code, short_code", [(10, 40), (40, 10)])
def test_worst_picked_in_both_orders(long_code, short_code):
    # steps of 1.3 and 0.55 units: unit = 62.85/63 of UNIT, so the short step is the worse
    worst, code, unit = steps.worst_step(from_steps({long_code: 0.3, short_code: -0.45}))
    assert unit == pytest.approx(UNIT * 62.85 / 63)
    assert code == short_code
    assert worst == pytest.approx(1 - 0.55 * 63 / 62.85)


# reading the deck's file

def test_reads_what_the_deck_writes(tmp_path):
    values = currents({4: 0.01})
    assert steps.read_steps(write(tmp_path, values)) == pytest.approx(values, rel=1e-9)


def test_main_prints_the_figure(tmp_path, capsys):
    write(tmp_path, currents({5: 0.025}))
    steps.main(["ot_trim_steps.py", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["worst_step_units"]) == pytest.approx(1.8 / (63.8 / 63) - 1, rel=1e-5)
    assert printed["worst_step_code"] == "32"


def test_missing_file_fails(tmp_path):
    with pytest.raises(steps.StepsError, match="missing"):
        steps.read_steps(tmp_path / "steps.txt")


def test_falling_current_fails():
    with pytest.raises(steps.StepsError, match="does not rise"):
        steps.worst_step([-value for value in currents()])


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("sink = 1.", "sink = x1.", 1),
    lambda text: text.replace("code = 3.1", "code = 3.3", 1),
    lambda text: text.rsplit("code =", 1)[0],
    lambda text: text + "sink = 1e-6\n",
    lambda text: text.replace("sink = 5.0000000000e-12", "sink = nan"),
    lambda text: text.replace("sink =", "current =", 1),
    lambda text: "",
])
def test_garbled_file_fails(tmp_path, damage):
    path = write(tmp_path, currents())
    path.write_text(damage(path.read_text()))
    with pytest.raises(steps.StepsError):
        steps.read_steps(path)
