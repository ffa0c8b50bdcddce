"""CTLE drive comparison"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import ctle_drive  # noqa: E402
import lane  # noqa: E402


def test_ideal_drive_replaces_exactly_the_code_ties():
    print("swapping the code ties for sources")
    codes = {"ctle": (0, 2), "trim": {slicer: 32 for slicer in lane.SLICERS}}
    front = lane.frontend(codes, lane.draw_mismatch())
    lines = ctle_drive.ideal_drive(front, (0, 2))
    assert not [line for line in lines if line.startswith("rtie_ctle")]
    assert "vcode1_1 ctle1_1 vss 0" in lines and "vcode1_0 ctle1_0 vss 0" in lines
    assert "vcode2_1 ctle2_1 vss {vdd}" in lines and "vcode2_0 ctle2_0 vss 0" in lines
    assert "rtie_cal cal vss 1k" in lines
    assert len(lines) == len(front)


def test_ideal_drive_refuses_a_front_end_without_its_ties():
    with pytest.raises(ctle_drive.DriveError):
        ctle_drive.ideal_drive(["xctle1 inp inn a1p a1n ctle1_1 ctle1_0 cal nb_fe vdda vss ctle"], (0, 2))


def test_spread_of_two_figures_in_both_orders():
    print("comparing figures")
    assert ctle_drive.spread_pct(100.0, 102.0) == pytest.approx(2.0)
    assert ctle_drive.spread_pct(102.0, 100.0) == pytest.approx(2.0)
    assert ctle_drive.spread_pct(100.8e-3, 120.4e-3) == pytest.approx(19.44, abs=0.01)
    for bad in ((0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0), ("garbled", 1.0)):
        with pytest.raises((ctle_drive.DriveError, ValueError)):
            ctle_drive.spread_pct(*bad)
