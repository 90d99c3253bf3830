"""Matching of ot_tia as drawn, from the gate fingers that KLayout extracts from its GDS.

The pair, the mirror and the sinks each sit in one diffusion, so the placement test of the other
blocks, which reads wrapper cells, cannot see them. Here each finger is named by its gate and
drain nets instead."""

import math
import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import centroids  # noqa: E402

GDS = ROOT / "build" / "layout" / "ot_tia.gds"
TOLERANCE_UM = 0.1


@pytest.fixture(scope="module")
def fingers():
    return centroids.gates(GDS, "ot_tia")


def drain(finger, source):
    _, _, _, left, right = finger
    return right if left == source else left


def groups(fingers, gate_nets, source, key):
    """Fingers whose gate is on one of gate_nets, grouped by key(gate, drain)."""
    found = defaultdict(list)
    for finger in fingers:
        if finger[2] in gate_nets:
            found[key(finger[2], drain(finger, source))].append(finger[:2])
    return found


def spread(found):
    centres = {name: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
               for name, points in found.items()}
    (xa, ya), (xb, yb) = centres.values()
    return math.hypot(xa - xb, ya - yb), centres


def test_pair_common_centroid(fingers):
    found = groups(fingers, {"INN", "INP"}, "IB1", lambda gate, _: gate)
    assert {name: len(points) for name, points in found.items()} == {"INN": 12, "INP": 12}
    distance, centres = spread(found)
    assert distance <= TOLERANCE_UM, f"pair halves apart by {distance:.3f} um: {centres}"


def test_pair_dummies_at_ends(fingers):
    row = sorted(f for f in fingers if f[2] in {"INN", "INP", "IB1"})
    assert [f[2] for f in (row[0], row[-1])] == ["IB1", "IB1"]
    assert all(f[3] == f[4] == "IB1" for f in (row[0], row[-1]))
    assert sum(f[2] == "IB1" for f in row) == 2


def test_mirror_matched(fingers):
    # the mirror's gate is the net on XM1's drain
    gate_net = next(drain(f, "IB1") for f in fingers if f[2] == "INN")
    found = groups(fingers, {gate_net}, "VDD", lambda gate, net: "diode" if net == gate else "output")
    assert {name: len(points) for name, points in found.items()} == {"diode": 4, "output": 4}
    distance, centres = spread(found)
    assert distance <= TOLERANCE_UM, f"mirror halves apart by {distance:.3f} um: {centres}"

    # one dummy finger, gate on VDD, either side of the eight
    xs = [x for points in found.values() for x, _ in points]
    row = sorted(f for f in fingers if f[1] == found["diode"][0][1] and min(xs) - 2.5 < f[0] < max(xs) + 2.5)
    assert len(row) == 10
    assert [f[2] for f in (row[0], row[-1])] == ["VDD", "VDD"]


def test_sinks_centred(fingers):
    found = groups(fingers, {"IB2"}, "VSS", lambda _, net: "unit" if net == "IB2" else "output")
    assert {name: len(points) for name, points in found.items()} == {"unit": 1, "output": 8}
    distance, centres = spread(found)
    assert distance <= TOLERANCE_UM, f"XM5 lies {distance:.3f} um from XM7's centroid: {centres}"
