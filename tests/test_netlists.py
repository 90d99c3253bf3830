"""What signoff's kind models does not check: the cells are kit transistors and nothing else."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

PORTS = {
    "ot_bias": "VDD VSS IREF ITAIL IB_TIA1 IB_TIA2 IB_CMPH IB_CMPL IB_W VBN VCN BIAS_OK IB_R IB_A IB_D1 IB_D2 IB_D3 ITRIM",
    "ot_transducer": "D G S B",
    "ot_load": "VDD DR DN",
    "ot_trim": "VSS OUT VBN VCN EN[5] EN[4] EN[3] EN[2] EN[1] EN[0]",
    "ot_tia": "VDD VSS INN INP OUT FB IB1 IB2",
    "ot_cmp": "VDD VSS INP INN IB OUT",
    "ot_ladder": "VDD VSS IB_W VG VREF VH VL IB_R",
    "ot_alpha": "VDD VSS IB_A IB_D1 IB_D2 IB_D3 ITRIM",
    "ot_vtrim": "VSS OUT VBN " + " ".join(f"EN_{side}[{bit}]" for side in "NR" for bit in range(5, -1, -1)),
}
KIT_DEVICES = re.compile(r"sky130_fd_pr__(nfet_01v8|nfet_01v8_lvt|pfet_01v8|pfet_01v8_lvt|res_high_po_\w+|cap_mim_m3_[12]|diode_pw2nd_05v5)$")


def lines_of(cell):
    path = ROOT / "build" / "cells" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make netlists"
    text = path.read_text().replace("\n+", " ")
    return [line.strip() for line in text.splitlines() if line.strip()]


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_cell_holds_only_kit_devices(cell):
    lines = lines_of(cell)
    header = [line for line in lines if line.lower().startswith(".subckt")]
    assert header == [f".subckt {cell} {PORTS[cell]}"]
    devices = [line for line in lines if not line.startswith("*") and not line.startswith(".")]
    assert devices, f"{cell} has no devices"
    for line in devices:
        words = line.split()
        # the kit's diodes are models, not subcircuits, so they go in as D elements
        prefix = "D" if "diode_" in line else "X"
        assert words[0][0].upper() == prefix, f"{cell}: {words[0]} is not a kit device"
        model = next(word for word in words[1:] if "=" not in word and word.startswith("sky130")) if any(
            w.startswith("sky130") for w in words) else ""
        assert KIT_DEVICES.match(model), f"{cell}: {words[0]} uses {model or 'no kit model'}"
        multipliers = re.findall(r"\b(?:m|mult)=(\S+)", line)
        assert all(value == "1" for value in multipliers), f"{cell}: {words[0]} has a multiplier"
    mos = [line for line in devices if "fet_" in line]
    for line in mos:
        for key in ("ad", "as", "pd", "ps"):
            assert re.search(rf"\b{key}=", line), f"{cell}: {line.split()[0]} has no {key}"


def test_core_uses_no_multiplier_on_own_cells():
    text = (ROOT / "spice" / "orthem_core.spice").read_text() + (ROOT / "spice" / "orthem.spice").read_text()
    instances = [line for line in text.replace("\n+", " ").splitlines() if line[:1].lower() == "x"]
    assert instances
    assert not any(re.search(r"\bm\s*=", line) for line in instances)


def test_every_enable_has_an_antenna_diode():
    # the chip router reaches the EN pins over long metal, and each one lands on a gate
    enables = {f"EN_{side}[{bit}]" for side in "NR" for bit in range(6)}
    diodes = set()
    for words in (line.split() for line in lines_of("ot_vtrim")):
        if words[0][0].upper() == "D" and words[1] == "VSS" and words[3] == "sky130_fd_pr__diode_pw2nd_05v5":
            diodes.add(words[2])
    assert enables <= diodes, f"ot_vtrim: no antenna diode on {sorted(enables - diodes)}"
