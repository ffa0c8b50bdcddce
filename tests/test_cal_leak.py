"""Cal leak bench tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import cal_leak  # noqa: E402
import measure  # noqa: E402

# peak-to-peak over a window
def test_peak_to_peak_of_a_known_sine():
    print("peak-to-peak of a 5 mV sine on a 3 mV offset")
    time = np.linspace(0, 10e-9, 20001)
    value = 3e-3 + 5e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert measure.peak_to_peak(time, value, 1e-9, 9e-9) == pytest.approx(10e-3, rel=1e-4)


def test_peak_to_peak_keeps_to_its_window():
    print("a spike outside the window is left out, one inside is counted")
    time = np.linspace(0, 1, 1001)
    value = np.zeros(time.size)
    value[100] = 4.0
    value[600] = -1.0
    assert measure.peak_to_peak(time, value, 0.2, 0.8) == pytest.approx(1.0)
    assert measure.peak_to_peak(time, value, 0.05, 0.8) == pytest.approx(5.0)


def test_peak_to_peak_interpolates_the_window_ends():
    print("a ramp sampled at its ends only")
    assert measure.peak_to_peak([0.0, 1.0], [0.0, 2.0], 0.25, 0.75) == pytest.approx(1.0)
    assert measure.peak_to_peak([0.0, 1.0], [2.0, 0.0], 0.25, 0.75) == pytest.approx(1.0)


def test_peak_to_peak_rejects_bad_input():
    print("windows outside the trace and garbled traces")
    time = np.linspace(0, 1, 11)
    for start, stop in ((-0.1, 0.5), (0.5, 1.1), (0.6, 0.4), (0.5, 0.5)):
        with pytest.raises(measure.MeasureError):
            measure.peak_to_peak(time, time, start, stop)
    garbled = time.copy()
    garbled[3] = np.nan
    for trace in (garbled, time[:-1]):
        with pytest.raises(measure.MeasureError):
            measure.peak_to_peak(time, trace, 0.2, 0.8)
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(time[::-1], time, 0.2, 0.8)


def test_worst_pair_in_both_orders():
    print("the worst of two code pairs, either first")
    assert measure.worst({"22": 1.5, "33": 0.7}) == ("22", 1.5)
    assert measure.worst({"33": 0.7, "22": 1.5}) == ("22", 1.5)


# front end taken from the lane netlist
def test_front_end_follows_the_lane_netlist():
    print("front-end lines of spice/lane.sp")
    lines = cal_leak.frontend_lines(cal_leak.LANE_NETLIST.read_text())
    cells = [[word for word in line.split() if "=" not in word][-1] for line in lines]
    assert sorted(cells) == ["bias_gen", "cml_gain", "ctle", "ctle", "rx_term"]
    assert any(line.startswith("xgain ") and " cal " in line for line in lines)


LANE = """.subckt lane padp padn cal vdda vss
xterm padp padn inp inn vcm vdda vss rx_term
xbias nb_fe nb_pi vdda vss bias_gen
xctle1 inp inn a1p a1n ctle1_1 ctle1_0 nb_fe vdda vss ctle dvp={dv_c1p}
+ dvn={dv_c1n}
xctle2 a1p a1n a2p a2n ctle2_1 ctle2_0 nb_fe vdda vss ctle
xgain a2p a2n sp sn cal nb_fe vdda vss cml_gain
xd0 sp sn clk_d trp trn d0p d0n vddd vss strongarm
.ends lane
"""


def test_front_end_joins_continuations_and_skips_other_blocks():
    print("a small lane with a slicer beside the front end")
    lines = cal_leak.frontend_lines(LANE)
    assert len(lines) == 5
    assert lines[2].endswith("dvp={dv_c1p} dvn={dv_c1n}")
    assert not any("strongarm" in line for line in lines)


def test_front_end_refuses_a_net_that_a_left_out_block_drives():
    print("a mute line from a block that the bench leaves out, and a missing gain stage")
    muted = LANE.replace("ctle2_1 ctle2_0 nb_fe vdda vss ctle", "ctle2_1 ctle2_0 mute nb_fe vdda vss ctle")
    muted = muted.replace(".ends", "xinv cal mute vdda vss inverter\n.ends")
    with pytest.raises(measure.MeasureError, match="mute"):
        cal_leak.frontend_lines(muted)
    with pytest.raises(measure.MeasureError, match="cml_gain"):
        cal_leak.frontend_lines(LANE.replace("xgain", "* xgain"))
    with pytest.raises(measure.MeasureError):
        cal_leak.frontend_lines("+ padp padn\n")


# failures end the bench with a non-zero exit
FAKE_NGSPICE = {
    "fails": "exit 1\n",
    "writes nothing": "exit 0\n",
    "writes a table without counts": """deck="$2"
table=$(sed -n 's/^wrdata \\([^ ]*\\) .*/\\1/p' "$deck")
printf 'time v(sp) v(sn)\\n0 0.40 0.40\\n2e-8 0.41 0.40\\n' > "$table"
""",
}


@pytest.mark.parametrize("fault", sorted(FAKE_NGSPICE))
def test_bench_exits_non_zero_when_a_run_fails(tmp_path, fault):
    print(f"the bench on an ngspice that {fault}")
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n" + FAKE_NGSPICE[fault])
    fake.chmod(0o755)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PATH"] = f"{tools}{os.pathsep}{environment['PATH']}"
    ran = subprocess.run([sys.executable, str(BENCH / "cal_leak.py"), "--corner", "tt", "--dir",
                          str(tmp_path / "run")], capture_output=True, text=True, env=environment)
    assert ran.returncode != 0
    assert "cal_leak_mvpp =" not in ran.stdout
    assert "cal leak bench failed" in ran.stderr
