"""Data retention voltage tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from signoffsim import figures, signoff_sim

from vestile.measure import MeasureError
from vestile.measure.retention import FLOOR, is_open, lobe_scan, retention_voltage, scan_file

ROOT = Path(__file__).parent.parent
CORNERS = ["tt", "ss_hot", "ff_cold", "fs_hot", "sf_cold"]


def supplies(top=0.40, bottom=0.20):
    steps = round((top - bottom) / 0.01)
    return [top - 0.01 * index for index in range(steps + 1)]


def step_scan(trip_right, trip_left, points=1001):
    """Rows of a retention file for step inverters that trip at fixed voltages."""
    rows = []
    for supply in supplies():
        for index in range(points):
            forced = supply * index / (points - 1)
            qb = supply if forced < trip_right else 0.0
            q = supply if forced < trip_left else 0.0
            rows.append((forced, supply, qb, q))
    return rows


def write_run(folder, rows, name="retention.txt", forced=None):
    """A retention file and, unless given other rows, the same rows as its forced-port file."""
    path = folder / name
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    forced_path = folder / name.replace(".txt", "_forced.txt")
    forced_path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n"
                                   for row in (rows if forced is None else forced)))
    return path


def post(folder, name="retention.txt"):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "retention.py"), name],
                          env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)



@pytest.mark.parametrize("zero, one, expected", [
    (FLOOR + 1e-6, 0.1, True),
    (FLOOR - 1e-6, 0.1, False),
    (0.1, FLOOR + 1e-6, True),
    (0.1, FLOOR - 1e-6, False),
])
def test_lobe_just_past_the_floor(zero, one, expected):
    assert is_open(zero, one) is expected

    # check the figure moves with the lobe at the second step
    steps = [(0.30, 0.05, 0.05), (0.29, zero, one), (0.28, -0.001, 0.0)]
    print(f"steps {steps}: {retention_voltage(steps)}")
    assert retention_voltage(steps) == (0.29 if expected else 0.30)


@pytest.mark.parametrize("trip_right, trip_left, closing", [(0.15, 0.25, "zero"), (0.25, 0.15, "one")])
def test_first_closing_lobe_sets_the_figure(tmp_path, trip_right, trip_left, closing):
    steps = lobe_scan(scan_file(write_run(tmp_path, step_scan(trip_right, trip_left))))
    sides = {round(supply, 3): (zero, one) for supply, zero, one in steps}
    print(f"lobes at 0.26 V {sides[0.26]}, at 0.25 V {sides[0.25]}")
    zero, one = sides[0.25]
    assert (zero <= FLOOR < one) if closing == "zero" else (one <= FLOOR < zero)
    assert retention_voltage(steps) == pytest.approx(0.26)

    # check the post script prints the same figure
    result = post(tmp_path)
    print(result.stderr.strip())
    assert result.returncode == 0
    assert figures(result.stdout)["drv_v"] == pytest.approx(0.26)
    assert figures(result.stdout)["drv_forced_v"] == pytest.approx(0.26)


@pytest.mark.parametrize("opened, forced, expected", [
    ((0.15, 0.25), (0.15, 0.20), (0.26, 0.21)),
    ((0.15, 0.20), (0.15, 0.25), (0.21, 0.26)),
])
def test_forced_scan_gives_its_own_figure(tmp_path, opened, forced, expected):
    write_run(tmp_path, step_scan(*opened), forced=step_scan(*forced))
    result = post(tmp_path)
    printed = figures(result.stdout)
    print(f"opened trips {opened}, forced trips {forced}: {printed}")
    assert result.returncode == 0, result.stderr
    assert (printed["drv_v"], printed["drv_forced_v"]) == pytest.approx(expected)


def test_closed_at_the_top_fails():
    with pytest.raises(MeasureError, match="closed at the top"):
        retention_voltage([(1.2, 0.0, 0.5), (1.19, 0.0, 0.5)])


def test_scan_that_never_closes_fails(tmp_path):
    with pytest.raises(MeasureError, match="never closed"):
        retention_voltage([(0.04, 0.01, 0.01), (0.03, 0.01, 0.01), (0.02, 0.005, 0.005)])

    # check the post script gives no figure for an always open scan
    write_run(tmp_path, step_scan(0.01, 0.01))
    result = post(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "drv_v" not in result.stdout


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("", "data rows"),
    ("0 0.4 0.4 0.4\n0.2 0.4 x 0.2\n0.4 0.4 0 0\n", "not a number"),
    ("0 0.4 0.4 0.4\n0.2 0.4 0.2\n0.4 0.4 0 0\n", "expected 4 numbers"),
    ("0 1.2 1.2 1.2\n0.6 1.2 0.6 0.6\n1.2 1.2 0 0\n0 1.19 1.19 1.19\n0.6 1.19 0.6 0.6\n1.2 1.19 0 0\n",
     "not from 0 to the supply"),
    ("0 0.3 0.3 0.3\n0.15 0.3 0.1 0.1\n0.3 0.3 0 0\n0 0.4 0.4 0.4\n0.2 0.4 0.2 0.2\n0.4 0.4 0 0\n",
     "supply rises"),
])
@pytest.mark.parametrize("bad", ["retention.txt", "retention_forced.txt"])
def test_bad_run_file_fails(tmp_path, content, message, bad):
    write_run(tmp_path, step_scan(0.15, 0.25))
    path = tmp_path / bad
    path.unlink()
    if content is not None:
        path.write_text(content)
    with pytest.raises(MeasureError, match=message):
        lobe_scan(scan_file(path))

    # check the post script gives no figure at all
    result = post(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr and bad in result.stderr
    assert " = " not in result.stdout


def test_butterflies_either_side_of_the_figure(tmp_path):
    # the machine is shared, so two cores at most
    cores = str(min(2, os.cpu_count() or 1))
    scans = signoff_sim(tmp_path, "retention", "--corner", ",".join(CORNERS), "-j", cores)
    assert sorted(scans) == sorted(CORNERS), f"retention gave no figure at {set(CORNERS) - set(scans)}"

    # take the butterfly bench 10 mV above and below each figure
    for corner in CORNERS:
        drv = scans[corner]["drv_v"]
        above, below = round(drv + 0.01, 3), round(drv - 0.01, 3)
        runs = signoff_sim(tmp_path, "butterfly", "--corner", corner, "--at", f"vdd={above},{below}")
        sides = {vdd: runs[f"{corner}_vdd_{vdd}"] for vdd in (above, below)}
        print(f"{corner}: drv {drv} V, lobes {sides}")
        assert is_open(sides[above]["snm_zero_mv"] / 1000, sides[above]["snm_one_mv"] / 1000)
        assert not is_open(sides[below]["snm_zero_mv"] / 1000, sides[below]["snm_one_mv"] / 1000)
