"""Common centroid of the drawn matched devices, from the GDS that make layout writes.

Extraction and the kit's mismatch model cannot see where a device sits, so this is the one check
of placement: each trim leg, each load half and each half of a comparator's pair and mirror must
have its centroid at its array's centre."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import centroids  # noqa: E402

TOLERANCE_UM = 0.1

# matched set: its block, its groups with their placement counts, and the dummies around them
BLOCKS = {
    "ot_load": ("ot_load", {"ot_load_diode": 4, "ot_load_output": 4}, "ot_load_dummy"),
    "ot_trim": ("ot_trim", {f"ot_trim_leg{k}": 2 ** k for k in range(6)}, "ot_trim_dummy"),
    "ot_cmp pair": ("ot_cmp", {"ot_cmp_inp": 2, "ot_cmp_inn": 2}, "ot_cmp_ndummy"),
    "ot_cmp mirror": ("ot_cmp", {"ot_cmp_diode": 2, "ot_cmp_output": 2}, "ot_cmp_pdummy"),
    "ot_vtrim": ("ot_vtrim", {f"ot_vtrim_leg{k}": count for k, count in enumerate((4, 2, 1, 2, 7, 9))}, "ot_vtrim_dummy"),
    "ot_alpha pair": ("ot_alpha", {"ot_alpha_a": 6, "ot_alpha_b": 6}, "ot_alpha_pair_dummy"),
    "ot_alpha mirror": ("ot_alpha", {"ot_alpha_p1": 2, "ot_alpha_p2": 2}, "ot_alpha_mirror_dummy"),
}


def groups_of(block):
    cell, groups, dummy = BLOCKS[block]
    found = centroids.placements(ROOT / "build" / "layout" / f"{cell}.gds", [*groups, dummy], top=cell)
    return groups, found, centroids.array_centre(found.values())


@pytest.mark.parametrize("block", sorted(BLOCKS))
def test_unit_counts(block):
    groups, found, _ = groups_of(block)
    assert {name: len(found[name]) for name in groups} == groups


@pytest.mark.parametrize("block", sorted(BLOCKS))
def test_each_group_centred(block):
    groups, found, middle = groups_of(block)
    off = {}
    for name in groups:
        x, y = centroids.centroid(found[name])
        off[name] = math.hypot(x - middle[0], y - middle[1])
    print(f"\n{block}: centroid distance from the array centre (um): "
          + ", ".join(f"{name} {distance:.4f}" for name, distance in off.items()))
    assert max(off.values()) <= TOLERANCE_UM, f"{block}: a group lies off the array centre: {off}"
