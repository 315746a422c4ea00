"""Largest-square noise margin tests"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vestile.measure import MeasureError
from vestile.measure.snm import butterfly_file, hold_snm, lobes

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
VDD = 1.2


def step_inverters(trip_right, trip_left, points=1201):
    inputs = [VDD * i / (points - 1) for i in range(points)]
    right = [(x, VDD if x < trip_right else 0.0) for x in inputs]
    left = [(VDD if y < trip_left else 0.0, y) for y in inputs]
    return right, left


def brute_force(right, left):
    """Largest squares by sliding each square onto one curve, a method apart from the turned axes."""
    right = np.array(sorted(right))
    left = np.array(sorted(left, key=lambda point: point[1]))

    def qb_of_q(q):
        return np.interp(q, right[:, 0], right[:, 1])

    def q_of_qb(qb):
        return np.interp(qb, left[:, 1], left[:, 0])

    def widest(corner_gap):
        low, high = 0.0, VDD
        if corner_gap(0.0) < 0:
            return 0.0
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if corner_gap(middle) >= 0 else (low, middle)
        return low

    upper = lower = 0.0
    for start in np.linspace(0, VDD, 2401):
        x0 = q_of_qb(start)
        upper = max(upper, widest(lambda side: qb_of_q(x0 + side) - (start + side)))
        y0 = qb_of_q(start)
        lower = max(lower, widest(lambda side: q_of_qb(y0 + side) - (start + side)))
    return upper, lower


@pytest.mark.parametrize("trip_right, trip_left, expected", [
    (0.5, 0.6, (0.5, 0.6)),
    (0.6, 0.5, (0.6, 0.5)),
])
def test_step_inverters_known_squares(trip_right, trip_left, expected):
    found = lobes(*step_inverters(trip_right, trip_left))
    print(f"trips {trip_right}/{trip_left}: lobes {found}")
    assert found == pytest.approx(expected, abs=0.003)
    assert hold_snm(*step_inverters(trip_right, trip_left)) == pytest.approx(min(expected), abs=0.003)


@pytest.mark.parametrize("trip_right, trip_left", [(0.5, 0.6), (0.6, 0.5), (0.45, 0.6)])
def test_ideal_deck_known_answer(tmp_path, trip_right, trip_left):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = (CASES / "ideal_butterfly.sp").read_text()
    deck = deck.replace(".param trip_right=0.5", f".param trip_right={trip_right}")
    deck = deck.replace(".param trip_left=0.6", f".param trip_left={trip_left}")
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    upper, lower = lobes(*butterfly_file(tmp_path / "butterfly.txt"))
    print(f"ideal deck {trip_right}/{trip_left}: lobes {upper:.4f} {lower:.4f}")
    assert upper == pytest.approx(min(trip_right, VDD - trip_left), abs=0.005)
    assert lower == pytest.approx(min(VDD - trip_right, trip_left), abs=0.005)


def test_extracted_curves_agree_with_brute_force():
    curves = butterfly_file(CASES / "butterfly_bitcell8t_tt.txt")
    turned = lobes(*curves)
    slid = brute_force(*curves)
    print(f"turned axes {turned}, sliding squares {slid}")
    assert turned == pytest.approx(slid, abs=0.002)


def test_closed_lobe_is_not_positive():
    right, _ = step_inverters(0.6, 0.6)
    # a left inverter stuck low closes the lobe where QB is above Q
    left = [(0.0, VDD * i / 1200) for i in range(1201)]
    upper, lower = lobes(right, left)
    print(f"stuck inverter lobes {upper:.3f} {lower:.3f}")
    assert min(upper, lower) <= 0


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("", "data rows"),
    ("0 1.2 0 1.2\n0.1 1.2 0.1 x\n0.2 1.1 0.2 1.1\n", "not a number"),
    ("0 1.2 0 1.2\n0.1 1.2 0.1\n0.2 1.1 0.2 1.1\n", "expected 4 numbers"),
])
def test_bad_curve_file_fails(tmp_path, content, message):
    path = tmp_path / "butterfly.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(MeasureError, match=message):
        butterfly_file(path)

    result = subprocess.run([sys.executable, str(ROOT / "benches" / "snm.py"), "butterfly.txt"],
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "hold_snm_mv" not in result.stdout


def test_post_script_prints_smaller_lobe(tmp_path):
    shutil.copy(CASES / "butterfly_bitcell8t_tt.txt", tmp_path / "butterfly.txt")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "snm.py"), "butterfly.txt"],
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    print(figures)
    assert float(figures["hold_snm_mv"]) == min(float(figures["snm_zero_mv"]), float(figures["snm_one_mv"]))
    assert math.isfinite(float(figures["hold_snm_mv"]))
