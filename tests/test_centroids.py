"""Known answers for the GDS placement reader behind the centroid test."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import centroids  # noqa: E402


def write_block(path):
    """A top cell with a 2 x 1 um unit placed plainly, rotated, inside a mirrored row, and as a
    3 x 1 array of a second unit."""
    layout = db.Layout()
    layout.dbu = 0.001
    metal = layout.layer(68, 20)
    unit = layout.create_cell("unit")
    unit.shapes(metal).insert(db.DBox(0, 0, 2, 1))
    other = layout.create_cell("other")
    other.shapes(metal).insert(db.DBox(0, 0, 1, 1))
    row = layout.create_cell("row")
    row.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(5, 5))))
    top = layout.create_cell("top")
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(10, 0))))
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(0, 10))))
    top.insert(db.DCellInstArray(row.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(100, 0))))
    top.insert(db.DCellInstArray(other.cell_index(), db.DTrans(db.DVector(0, -20)),
                                 db.DVector(4, 0), db.DVector(0, 1), 3, 1))
    layout.write(str(path))


def assert_centres(boxes, expected):
    centres = sorted(centroids.centre(box) for box in boxes)
    assert len(centres) == len(expected)
    for (x, y), (want_x, want_y) in zip(centres, expected):
        assert (x, y) == (pytest.approx(want_x), pytest.approx(want_y))


def test_placements_known_answer(tmp_path):
    path = tmp_path / "block.gds"
    write_block(path)
    found = centroids.placements(path, ["unit", "other"])
    # plain (11, 0.5); R90 turns the 2 x 1 box into x -1..0, y 10..12; M0 row flips y about 0
    assert_centres(found["unit"], [(-0.5, 11), (11, 0.5), (106, -5.5)])
    assert_centres(found["other"], [(0.5, -19.5), (4.5, -19.5), (8.5, -19.5)])
    assert centroids.centroid(found["other"]) == pytest.approx((4.5, -19.5))


def test_array_centre_spans_every_group():
    left = [(0, 0, 2, 2)]
    right = [(8, 4, 10, 6)]
    assert centroids.array_centre([left, right]) == pytest.approx((5, 3))
    assert centroids.array_centre([right, left]) == pytest.approx((5, 3))


def test_centroid_is_a_mean_not_a_box_centre():
    boxes = [(0, 0, 2, 2), (0, 0, 2, 2), (8, 0, 10, 2)]
    assert centroids.centroid(boxes) == pytest.approx((11 / 3, 1))


def test_missing_garbled_or_unplaced_fails(tmp_path):
    with pytest.raises(centroids.LayoutError):
        centroids.placements(tmp_path / "none.gds", ["unit"])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is no stream file")
    with pytest.raises(centroids.LayoutError):
        centroids.placements(garbled, ["unit"])
    path = tmp_path / "block.gds"
    write_block(path)
    with pytest.raises(centroids.LayoutError):
        centroids.placements(path, ["unit", "absent"])
    with pytest.raises(centroids.LayoutError):
        centroids.placements(path, ["row"], top="other")
