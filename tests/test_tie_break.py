"""Known answers for the DC search's tie-break inside a comparator's gain band."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import orthem  # noqa: E402

VDD = 1.8


def comparator(trip, band=0.004):
    """ABOVE as a made-up comparator: low below trip - band, high above trip + band, linear between."""
    def read_at(offset):
        share = min(1.0, max(0.0, (offset - trip + band) / (2 * band)))
        return (VDD * share, 0.0)
    return read_at


def test_clean_levels_are_read_once():
    calls = []
    def read_at(offset):
        calls.append(offset)
        return (VDD, 0.0)
    assert orthem.tie_break(read_at, 12.5, VDD) == (VDD, 0.0)
    assert calls == [12.5]


def test_a_level_in_the_band_is_read_again_higher():
    # the point lands on the trip, inside a 15 mK band; 20 mK higher it is a clean high
    read_at = comparator(trip=12.5, band=0.0075)
    assert 0.3 * VDD < read_at(12.5)[0] < 0.7 * VDD
    assert orthem.tie_break(read_at, 12.5, VDD) == (VDD, 0.0)


def test_a_below_level_in_the_band_is_read_again_as_well():
    def read_at(offset):
        return (0.0, 0.9) if offset < 12.51 else (0.0, 0.0)
    assert orthem.tie_break(read_at, 12.5, VDD) == (0.0, 0.0)


def test_the_tie_break_moves_up_not_down():
    seen = []
    def read_at(offset):
        seen.append(offset)
        return (0.9, 0.0)
    orthem.tie_break(read_at, -8.0, VDD)
    assert seen == [-8.0, pytest.approx(-8.0 + orthem.TIE_K)]


def test_a_level_still_in_the_band_fails_the_walk():
    def read(code):
        return orthem.tie_break(lambda offset: (0.9, 0.0), 1.0, VDD)
    with pytest.raises(orthem.BenchError):
        orthem.walk_code(read, VDD)


@pytest.mark.parametrize("levels", [None, (VDD,), (VDD, 0.0, 0.0)])
def test_garbled_levels_fail(levels):
    with pytest.raises(orthem.BenchError):
        orthem.tie_break(lambda offset: levels, 0.0, VDD)
