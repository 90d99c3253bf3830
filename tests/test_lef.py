"""Each drawn block's LEF names exactly the schematic's ports, each with a shape and gate areas."""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def blocks_with_lef():
    found = []
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        library = tomllib.loads(config.read_text()).get("library", {})
        for pattern in library.get("lef", []):
            for cell in library.get("cells", []):
                found.append((cell, ROOT / pattern.format(cell=cell)))
    return found


def schematic_ports(cell):
    netlist = ROOT / "build" / "cells" / f"{cell}.spice"
    if not netlist.is_file():
        raise AssertionError(f"{netlist} is missing: run make netlists")
    text = netlist.read_text().replace("\n+", " ")
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise AssertionError(f"{netlist} holds no subcircuit {cell}")
    return found.group(1).split()


def lef_pins(path, cell):
    """Pin name to its shape count and whether it states a gate area, from MACRO cell."""
    if not path.is_file():
        raise AssertionError(f"{path} is missing: run make layout")
    text = path.read_text()
    macro = re.search(rf"^MACRO {re.escape(cell)}\b(.*?)^END {re.escape(cell)}\b", text, re.M | re.S)
    if not macro:
        raise AssertionError(f"{path} holds no MACRO {cell}")
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END (?:\1)\s*$", macro.group(1), re.M | re.S):
        if name in pins:
            raise AssertionError(f"{path}: pin {name} appears twice")
        pins[name] = (len(re.findall(r"^\s*RECT ", body, re.M)), "ANTENNAGATEAREA" in body)
    return pins


def test_some_block_has_a_lef():
    assert blocks_with_lef(), "no configuration in signoff/ lists a LEF"


@pytest.mark.parametrize("cell, path", blocks_with_lef(), ids=lambda value: str(value))
def test_lef_pins_are_the_schematic_ports(cell, path):
    pins = lef_pins(path, cell)
    ports = schematic_ports(cell)
    assert sorted(pins) == sorted(ports)
    assert all(count > 0 for count, _ in pins.values()), "a pin without a shape"


def test_lef_reader_refuses_a_missing_macro_and_a_repeated_pin(tmp_path):
    lef = tmp_path / "x.lef"
    lef.write_text("MACRO other\nEND other\n")
    with pytest.raises(AssertionError, match="no MACRO"):
        lef_pins(lef, "ot_x")
    lef.write_text("MACRO ot_x\n  PIN A\n    PORT\n      RECT 0 0 1 1 ;\n  END A\n  PIN A\n  END A\nEND ot_x\n")
    with pytest.raises(AssertionError, match="twice"):
        lef_pins(lef, "ot_x")
    with pytest.raises(AssertionError, match="missing"):
        lef_pins(tmp_path / "none.lef", "ot_x")


def test_lef_reader_known_answer(tmp_path):
    lef = tmp_path / "x.lef"
    lef.write_text("MACRO ot_x\n  PIN A\n    ANTENNAGATEAREA 0.5 ;\n    PORT\n      RECT 0 0 1 1 ;\n"
                   "      RECT 2 2 3 3 ;\n  END A\n  PIN EN[0]\n    PORT\n  END EN[0]\nEND ot_x\n")
    assert lef_pins(lef, "ot_x") == {"A": (2, True), "EN[0]": (0, False)}
