"""The load's fingers found by their nets, and the drain level that the transducer fit uses."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
import orthem  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_load_fingers_in_the_schematic():
    found = orthem.load_devices(CASES / "ot_load_schematic.spice")
    assert found == {"diode": ("xm1", "pfet_01v8_lvt"), "output": ("xm2", "pfet_01v8_lvt")}


def test_load_fingers_in_the_extraction():
    # the first output finger is drawn with its source on DN, and the dummies tie every net to VDD
    found = orthem.load_devices(CASES / "ot_load_extracted.spice")
    assert found == {"diode": ("x2", "pfet_01v8_lvt"), "output": ("x0", "pfet_01v8_lvt")}


def test_load_without_output_fingers_fails():
    with pytest.raises(orthem.BenchError, match="output"):
        orthem.load_devices(CASES / "ot_load_no_output.spice")


def test_netlist_without_load_fails():
    with pytest.raises(orthem.BenchError, match="no ot_load"):
        orthem.load_devices(CASES / "model_core_two_resistors.spice")


def diode_drain(run, current):
    lines = ["xload vdd_copy drain vdd_copy ot_load", f"vdd_copy vdd_copy 0 {run.vdd:.4f}",
             f"idrain drain 0 {current:g}", ".control", "op", "echo \"level $&v(drain)\"", ".endc"]
    log = run.ngspice(f"diode{current:g}", "\n".join(lines))
    return float(next(line.split()[1] for line in log.splitlines() if line.startswith("level ")))


def test_drain_level_is_the_diode_at_half_the_tail(tmp_path):
    run = orthem.local_run("tt_27C_1v80", tmp_path, ["ot_load"])
    level = run.drain_level()
    assert level == pytest.approx(diode_drain(run, orthem.TAIL_CURRENT / 2), abs=1e-3)
    # the whole tail through one diode sits well lower
    assert diode_drain(run, orthem.TAIL_CURRENT) < level - 0.02


def test_drain_level_without_load_fails(tmp_path):
    run = orthem.local_run("tt_27C_1v80", tmp_path, ["ot_transducer"])
    with pytest.raises(orthem.BenchError):
        run.drain_level()
