import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flash5" / "kick_study"))

import track_skew  # noqa: E402


def log(opening, closing):
    return "\n".join(["trk_falls = 6.5e-06", f"opening_ns {opening[0]} {opening[1]}",
                      f"closing_ns {closing[0]} {closing[1]}", ""])


def test_trkb_after_trk_reads_positive():
    opening, closing = track_skew.skews(log((6.5002e-6, 6.5e-6), (5.5203e-6, 5.52e-6)))
    assert opening == pytest.approx(0.2)
    assert closing == pytest.approx(0.3)


def test_trkb_before_trk_reads_negative():
    opening, closing = track_skew.skews(log((6.5e-6, 6.5002e-6), (5.52e-6, 5.5203e-6)))
    assert opening == pytest.approx(-0.2)
    assert closing == pytest.approx(-0.3)


def test_a_missing_edge_fails():
    with pytest.raises(SystemExit):
        track_skew.skews("opening_ns 6.5e-06 6.5e-06\n")


def test_a_garbled_edge_fails():
    with pytest.raises(SystemExit):
        track_skew.skews(log(("x", 6.5e-6), (5.52e-6, 5.52e-6)))


def test_the_first_drivers_replace_the_drawn_ones():
    first = track_skew.control("first")
    assert "Xtrackb trackx TRKB VDD VSS inverter" in first
    assert "Xpassn" not in first
    assert "Xpassn" in track_skew.control("drawn")
