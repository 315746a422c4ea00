"""Largest-square noise margin tests"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from signoffsim import figures, signoff_sim

from vestile.measure import MeasureError
from vestile.measure.snm import butterfly_file, forced_file, hold_snm, lobes

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
VDD = 1.2


def step_inverters(trip_right, trip_left, points=1201):
    inputs = [VDD * i / (points - 1) for i in range(points)]
    right = [(x, VDD if x < trip_right else 0.0) for x in inputs]
    left = [(VDD if y < trip_left else 0.0, y) for y in inputs]
    return right, left


def write_butterfly(path, trip_right, trip_left):
    """A butterfly file of step inverters in the layout of the bench's wrdata."""
    right, left = step_inverters(trip_right, trip_left)
    rows = [(x, qb, y, q) for (x, qb), (q, y) in zip(right, left)]
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    return path


def snm_post(folder, name="butterfly.txt"):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "snm.py"), name],
                          env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def ideal_run(tmp_path, deck, trip_right, trip_left, nodeset=None):
    """Output of an ideal-inverter deck of tests/cases with its trip points set."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    text = (CASES / deck).read_text()
    text = text.replace(".param trip_right=0.5", f".param trip_right={trip_right}")
    text = text.replace(".param trip_left=0.6", f".param trip_left={trip_left}")
    if nodeset:
        text = re.sub(r"^\.nodeset .*$", nodeset, text, flags=re.M)
    folder = tmp_path / f"{Path(deck).stem}_{trip_right}_{trip_left}"
    folder.mkdir()
    (folder / "deck.sp").write_text(text)
    print(f"ngspice {deck} at trips {trip_right}/{trip_left}")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return folder, result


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
    folder, result = ideal_run(tmp_path, "ideal_butterfly.sp", trip_right, trip_left)
    assert result.returncode == 0, result.stderr
    upper, lower = lobes(*butterfly_file(folder / "butterfly.txt"))
    print(f"ideal deck {trip_right}/{trip_left}: lobes {upper:.4f} {lower:.4f}")
    assert upper == pytest.approx(min(trip_right, VDD - trip_left), abs=0.005)
    assert lower == pytest.approx(min(VDD - trip_right, trip_left), abs=0.005)

    # check the post script gives the same lobes
    post = snm_post(folder)
    printed = figures(post.stdout)
    print(printed)
    assert post.returncode == 0, post.stderr
    assert printed["snm_zero_mv"] == pytest.approx(upper * 1000, abs=0.01)
    assert printed["snm_one_mv"] == pytest.approx(lower * 1000, abs=0.01)
    assert printed["hold_snm_mv"] == pytest.approx(min(upper, lower) * 1000, abs=0.01)
    assert printed["hold_snm_forced_mv"] == printed["hold_snm_mv"]


@pytest.mark.parametrize("trip_right, trip_left", [(0.5, 0.6), (0.6, 0.5), (0.45, 0.6), (0.7, 0.6)])
def test_ideal_seevinck_known_answer(tmp_path, trip_right, trip_left):
    folder, result = ideal_run(tmp_path, "ideal_seevinck.sp", trip_right, trip_left)
    seevinck = figures(result.stdout)
    print(f"seevinck {seevinck}")
    assert result.returncode == 0, result.stderr
    zero, one = seevinck["seevinck_zero_mv"], seevinck["seevinck_one_mv"]

    # The tanh of gain 2000 folds within 1 mV below the step inverters' answer
    assert zero == pytest.approx(1000 * min(trip_right, VDD - trip_left), abs=1.0)
    assert one == pytest.approx(1000 * min(VDD - trip_right, trip_left), abs=1.0)
    assert seevinck["seevinck_snm_mv"] == min(zero, one)

    # check the opened butterfly of the same inverters
    folder, result = ideal_run(tmp_path, "ideal_butterfly.sp", trip_right, trip_left)
    assert result.returncode == 0, result.stderr
    butterfly = figures(snm_post(folder).stdout)
    print(f"butterfly {butterfly}")
    assert butterfly["snm_zero_mv"] == pytest.approx(zero, abs=0.5)
    assert butterfly["snm_one_mv"] == pytest.approx(one, abs=0.5)


@pytest.mark.parametrize("nodeset", [
    ".nodeset v(q_zero)={vdd} v(qb_zero)=0 v(q_one)={vdd} v(qb_one)=0",
    ".nodeset v(q_zero)=0 v(qb_zero)={vdd} v(q_one)=0 v(qb_one)={vdd}",
])
def test_seevinck_cell_in_the_wrong_value_gives_no_figure(tmp_path, nodeset):
    _, result = ideal_run(tmp_path, "ideal_seevinck.sp", 0.5, 0.6, nodeset=nodeset)
    printed = figures(result.stdout)
    print(f"{nodeset}: {printed}")
    assert "seevinck_snm_mv" not in printed
    assert "failed" in result.stdout + result.stderr


def test_seevinck_decks_share_their_control_section():
    def control(deck):
        text = (CASES / deck).read_text()
        lines = text[text.index(".control"):text.index(".endc")].splitlines()
        return [line for line in lines if line.strip() and not line.startswith("*")]

    ideal, extracted = control("ideal_seevinck.sp"), control("seevinck_bitcell8t.sp")
    print(f"{len(extracted)} control lines")
    assert ideal == extracted


@pytest.mark.parametrize("fixture", ["butterfly_bitcell8t_tt.txt", "butterfly_forced_bitcell8t_tt.txt"])
def test_extracted_curves_agree_with_brute_force(fixture):
    curves = butterfly_file(CASES / fixture)
    turned = lobes(*curves)
    slid = brute_force(*curves)
    print(f"{fixture}: turned axes {turned}, sliding squares {slid}")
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
@pytest.mark.parametrize("bad", ["butterfly.txt", "butterfly_forced.txt"])
def test_bad_curve_file_fails(tmp_path, content, message, bad):
    good = "butterfly_forced.txt" if bad == "butterfly.txt" else "butterfly.txt"
    write_butterfly(tmp_path / good, 0.5, 0.6)
    path = tmp_path / bad
    if content is not None:
        path.write_text(content)
    with pytest.raises(MeasureError, match=message):
        butterfly_file(path)

    # check the post script gives no figure at all
    result = snm_post(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr and bad in result.stderr
    assert " = " not in result.stdout


def test_post_script_prints_smaller_lobe(tmp_path):
    shutil.copy(CASES / "butterfly_bitcell8t_tt.txt", tmp_path / "butterfly.txt")
    shutil.copy(CASES / "butterfly_forced_bitcell8t_tt.txt", tmp_path / "butterfly_forced.txt")
    result = snm_post(tmp_path)
    printed = figures(result.stdout)
    print(printed)
    assert result.returncode == 0, result.stderr
    assert printed["hold_snm_mv"] == min(printed["snm_zero_mv"], printed["snm_one_mv"])
    assert math.isfinite(printed["hold_snm_mv"])

    # check each figure comes from its own file
    opened = min(lobes(*butterfly_file(tmp_path / "butterfly.txt")))
    forced = min(lobes(*butterfly_file(tmp_path / "butterfly_forced.txt")))
    assert printed["hold_snm_mv"] == pytest.approx(opened * 1000, abs=0.01)
    assert printed["hold_snm_forced_mv"] == pytest.approx(forced * 1000, abs=0.01)


@pytest.mark.parametrize("opened, forced", [((0.5, 0.6), (0.45, 0.55)), ((0.45, 0.55), (0.5, 0.6)),
                                            ((0.6, 0.5), (0.55, 0.45))])
def test_forced_figure_is_its_own_smaller_lobe(tmp_path, opened, forced):
    write_butterfly(tmp_path / "butterfly.txt", *opened)
    write_butterfly(tmp_path / "butterfly_forced.txt", *forced)
    printed = figures(snm_post(tmp_path).stdout)
    print(f"opened trips {opened}, forced trips {forced}: {printed}")
    assert printed["hold_snm_mv"] == pytest.approx(1000 * min(min(opened), VDD - max(opened)), abs=3)
    assert printed["hold_snm_forced_mv"] == pytest.approx(1000 * min(min(forced), VDD - max(forced)), abs=3)


def test_forced_file_sits_beside_the_run():
    assert forced_file("run/butterfly.txt") == "run/butterfly_forced.txt"
    assert forced_file(Path("run") / "retention.txt") == str(Path("run") / "retention_forced.txt")


def test_seevinck_agrees_with_butterfly_on_extracted_cell(tmp_path):
    butterfly = signoff_sim(tmp_path, "butterfly", "--corner", "tt,sf_cold", "-j", "2")
    seevinck = signoff_sim(tmp_path, "seevinck", "--corner", "tt,sf_cold", "-j", "2")
    assert sorted(butterfly) == sorted(seevinck) == ["sf_cold", "tt"], f"runs {butterfly} {seevinck}"

    for corner in ("tt", "sf_cold"):
        opened, loop = butterfly[corner], seevinck[corner]
        print(f"{corner}: opened butterfly {opened['hold_snm_mv']} mV, Seevinck {loop['seevinck_snm_mv']} mV, "
              f"forced port {opened['hold_snm_forced_mv']} mV")
        assert loop["seevinck_zero_mv"] == pytest.approx(opened["snm_zero_mv"], abs=3)
        assert loop["seevinck_one_mv"] == pytest.approx(opened["snm_one_mv"], abs=3)
        assert loop["seevinck_snm_mv"] == pytest.approx(opened["hold_snm_mv"], abs=3)
