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


# a schematic device found in an extraction by its nets

SCHEMATIC_TIA = """.subckt ot_tia VDD VSS INN INP OUT FB IB1 IB2
XM5 IB2 IB2 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
XM7 OUT IB2 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=32 nf=8
.ends
"""
EXTRACTED_TIA = """.subckt ot_tia VDD VSS INN INP OUT FB IB1 IB2
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=4 l=2
X1 IB2 IB2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=4 l=2
X2 VSS IB2
+ OUT VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=4 l=2
.ends
"""


def test_device_like_finds_an_extracted_finger_by_its_nets(tmp_path):
    schematic, extracted = tmp_path / "schematic.spice", tmp_path / "extracted.spice"
    schematic.write_text(SCHEMATIC_TIA)
    extracted.write_text(EXTRACTED_TIA)
    assert orthem.device_like(extracted, "ot_tia", "XM7", schematic) == ("x2", "nfet_01v8")
    assert orthem.device_like(extracted, "ot_tia", "xm5", schematic) == ("x1", "nfet_01v8")
    assert orthem.device_like(schematic, "ot_tia", "XM7", schematic) == ("xm7", "nfet_01v8")


def test_device_like_refuses_a_device_it_cannot_find(tmp_path):
    schematic, extracted = tmp_path / "schematic.spice", tmp_path / "extracted.spice"
    schematic.write_text(SCHEMATIC_TIA)
    extracted.write_text(EXTRACTED_TIA.replace("X2 VSS IB2\n+ OUT", "X2 VSS IB2\n+ FB"))
    with pytest.raises(orthem.BenchError, match="XM7"):
        orthem.device_like(extracted, "ot_tia", "XM7", schematic)
    with pytest.raises(orthem.BenchError, match="no device XM9"):
        orthem.device_like(extracted, "ot_tia", "XM9", schematic)
    with pytest.raises(orthem.BenchError, match="no ot_cmp subcircuit"):
        orthem.device_like(extracted, "ot_cmp", "XM1", schematic)
