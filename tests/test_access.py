"""Read access measurement"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from vestile.measure import MeasureError
from vestile.measure.access import WAVES, access_figures, crossing, read_schedule, read_waves, worst

ROOT = Path(__file__).parent.parent
SUPPLY = 1.2
VREF = 1.146683
LIMIT = 0.03
WINDOW = 8e-9
SENSE = 1.2e-9
STARTS = (4e-9, 16e-9, 28e-9)
STEP = 10e-12


def schedule_text(starts=STARTS):
    lines = [f"supply {SUPPLY}", f"window {WINDOW}", f"sense {SENSE}", "overdrive 0.012",
             "swing_margin 0.019"]
    lines.append(f"read {starts[0]} 0 {VREF - LIMIT} {SUPPLY} nominal")
    lines.append(f"read {starts[1]} 1 {VREF + LIMIT} {SUPPLY} nominal")
    lines.append(f"read {starts[2]} 0 {VREF - LIMIT} 0.6 weak")
    return "\n".join(lines) + "\n"


def ramp(time, at, before, after, edge=50e-12):
    """A level that moves linearly from before to after over edge, starting at `at`."""
    if time <= at:
        return before
    if time >= at + edge:
        return after
    return before + (after - before) * (time - at) / edge


def waves(access=None, stuck=None, lost=None, glitch=None):
    """Waveforms of three reads: Q toggles `access[read, column]` seconds after RWL at 50%.

    `stuck` names a column whose Q never moves, `lost` a (read, column) whose
    Q stays put, and `glitch` a (read, column) whose Q toggles and comes back.
    """
    access = access or {}
    levels = (SUPPLY, SUPPLY, 0.6)
    values = (0, 1, 0)
    count = int(40e-9 / STEP)
    time = [index * STEP for index in range(count)]
    columns = {name: [] for name in WAVES}
    for when in time:
        rwl = sae = 0.0
        for start, level in zip(STARTS, levels):
            if start <= when < start + WINDOW + 0.1e-9:
                rwl = ramp(when, start, 0, level)
                sae = ramp(when, start + SENSE, 0, SUPPLY)
        columns["v(rwl15)"].append(rwl)
        columns["v(sae)"].append(sae)
        for index, column in enumerate(("even", "odd")):
            q = SUPPLY
            rbl = SUPPLY
            for read, (start, value) in enumerate(zip(STARTS, values)):
                if when < start:
                    break
                middle = start + 25e-12
                delay = access.get((read, column), 2.5e-9)
                toggles = stuck != column and lost != (read, column)
                target = SUPPLY * value if toggles else q
                if glitch == (read, column) and when >= middle + delay + 0.5e-9:
                    target = SUPPLY * (1 - value)
                # Q moves through half the supply exactly `delay` after RWL at 50%
                q = ramp(when, middle + delay - 25e-12, q, target)
                rbl = SUPPLY - (0.4 if value == 0 else 0.01) * min(max(when - start, 0), 1e-9) / 1e-9
            columns[f"v(q{index})"].append(q)
            columns[f"v(xcol.rbl{index})"].append(rbl)
    return {"time": time, **columns}


def figures(lines):
    result = {}
    for name, text in lines:
        result.setdefault(name, []).append(float(text))
    return result


def schedule(tmp_path, text=None):
    path = tmp_path / "access_reads.txt"
    path.write_text(text if text is not None else schedule_text())
    return read_schedule(path)


def test_access_is_from_rwl_to_q_at_half_supply(tmp_path):
    print("reads at 2.5 ns after RWL at 50%")
    result = figures(access_figures(waves(), schedule(tmp_path), weak_judged=False))
    assert result["access_ns"] == pytest.approx([2.5, 2.5], abs=1e-3)
    assert result["weak_access_ns"] == pytest.approx([2.5], abs=1e-3)


def test_weak_read_is_judged_only_at_its_corner(tmp_path):
    slow_weak = {(2, "odd"): 3.5e-9}
    judged = figures(access_figures(waves(slow_weak), schedule(tmp_path), weak_judged=True))
    unjudged = figures(access_figures(waves(slow_weak), schedule(tmp_path), weak_judged=False))
    assert judged["access_ns"] == pytest.approx([2.5, 2.5, 3.5], abs=1e-3)
    assert unjudged["access_ns"] == pytest.approx([2.5, 2.5], abs=1e-3)


def test_stuck_q_prints_the_window_above_the_limit(tmp_path):
    print("Q of the odd column never moves")
    result = figures(access_figures(waves(stuck="odd"), schedule(tmp_path), weak_judged=True))
    assert result["access_ns"] == pytest.approx([2.5, 8, 8], abs=1e-3)
    assert result["nominal0_odd_failed"] == [1]
    assert max(result["access_ns"]) > 4


def test_lost_write_counts_as_a_wrong_read(tmp_path):
    print("the write before the read of 1 is lost on the even column, so Q keeps its 0")
    result = figures(access_figures(waves(lost=(1, "even")), schedule(tmp_path), weak_judged=False))
    assert result["nominal1_even_ns"] == [8]
    assert result["nominal1_even_failed"] == [1]
    assert result["access_ns"] == pytest.approx([8, 2.5], abs=1e-3)


def test_q_that_toggles_back_within_the_window_is_a_wrong_read(tmp_path):
    result = figures(access_figures(waves(glitch=(0, "odd")), schedule(tmp_path), weak_judged=False))
    assert result["nominal0_odd_ns"] == [8]


@pytest.mark.parametrize("delay, printed", [(4e-9, 4.0), (4.01e-9, 4.01)])
def test_access_at_and_just_past_the_limit_is_printed_exactly(tmp_path, delay, printed):
    result = figures(access_figures(waves({(0, "even"): delay}), schedule(tmp_path), weak_judged=False))
    assert result["access_ns"][0] == pytest.approx(printed, abs=2e-4)
    assert (result["access_ns"][0] > 4) == (printed > 4)


@pytest.mark.parametrize("zero, one", [(3.1e-9, 2.2e-9), (2.2e-9, 3.1e-9)])
def test_worse_of_the_two_values_in_either_order(tmp_path, zero, one):
    timing = {(0, "odd"): zero, (1, "odd"): one}
    result = figures(access_figures(waves(timing), schedule(tmp_path), weak_judged=False))
    assert result["access_ns"][1] == pytest.approx(3.1, abs=1e-3)


@pytest.mark.parametrize("values", [(1, 2), (2, 1)])
def test_worst_takes_the_greater_in_either_order(values):
    assert worst(values) == 2


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])


def test_swing_and_margin_at_sense_enable(tmp_path):
    result = figures(access_figures(waves(), schedule(tmp_path), weak_judged=False))
    # RBL falls 0.4 V in 1 ns for a 0 and then stays, so by SAE it is 0.4 V down
    assert result["swing_mv"] == pytest.approx([400], abs=1)
    assert result["margin0_mv"] == pytest.approx([(VREF - LIMIT - (SUPPLY - 0.4)) * 1e3], abs=1)
    assert result["margin1_mv"] == pytest.approx([(SUPPLY - 0.01 - VREF - LIMIT) * 1e3], abs=1)


def test_crossing_finds_the_first_pass_in_its_direction():
    time = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert crossing(time, values, 0.5, True, 0, 4) == pytest.approx(0.5)
    assert crossing(time, values, 0.5, False, 0, 4) == pytest.approx(1.5)
    assert crossing(time, values, 0.5, True, 1.2, 4) == pytest.approx(2.5)
    assert crossing(time, values, 2, True, 0, 4) is None


@pytest.mark.parametrize("text, reason", [
    ("", "no supply"),
    (schedule_text().replace("window 8e-09\n", ""), "no window"),
    (schedule_text().replace("supply 1.2", "supply 1.2V"), "not a number"),
    (schedule_text() + "read 40e-9 2 1.1 1.2 nominal\n", "0 or 1"),
    (schedule_text() + "read 40e-9 0 1.1 1.2 strong\n", "nominal or weak"),
    (schedule_text(starts=(16e-9, 4e-9, 28e-9)), "not in order"),
    (schedule_text() + "extra line\n", "cannot read"),
])
def test_garbled_schedule_fails(tmp_path, text, reason):
    with pytest.raises(MeasureError, match=reason):
        schedule(tmp_path, text)


def test_missing_schedule_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_schedule(tmp_path / "absent.txt")


def write_waves(path, data, names=None):
    names = names or ["time", *WAVES]
    rows = [" ".join(names)]
    for index in range(len(data["time"])):
        rows.append(" ".join(f"{data[name][index]:.10e}" for name in ["time", *WAVES]))
    path.write_text("\n".join(rows) + "\n")


def test_waves_round_trip(tmp_path):
    data = waves()
    write_waves(tmp_path / "access_wave.txt", data)
    read = read_waves(tmp_path / "access_wave.txt")
    assert read["v(q1)"][-1] == pytest.approx(data["v(q1)"][-1])


@pytest.mark.parametrize("damage, reason", [
    (lambda text: "", "empty"),
    (lambda text: text.replace("v(q1)", "v(q9)", 1), "expected"),
    (lambda text: text + "1.0 2.0\n", "expected 7 numbers"),
    (lambda text: text.replace("e-", "x-", 3), "not a number"),
])
def test_garbled_waves_fail(tmp_path, damage, reason):
    path = tmp_path / "access_wave.txt"
    write_waves(path, waves())
    path.write_text(damage(path.read_text()))
    with pytest.raises(MeasureError, match=reason):
        read_waves(path)


def test_waves_that_stop_early_fail(tmp_path):
    data = waves()
    short = {name: values[: len(values) // 2] for name, values in data.items()}
    with pytest.raises(MeasureError, match="outside the run|does not rise"):
        access_figures(short, schedule(tmp_path), weak_judged=False)


def run_post(folder, corner):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_CORNER", None)
    if corner:
        environment["SIGNOFF_CORNER"] = corner
    return subprocess.run([sys.executable, str(ROOT / "benches" / "access.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_script_judges_the_weak_read_at_the_t_sae_corner_only(tmp_path):
    (tmp_path / "access_reads.txt").write_text(schedule_text())
    write_waves(tmp_path / "access_wave.txt", waves({(2, "odd"): 3.3e-9}))
    at_corner = run_post(tmp_path, "fs_hot")
    elsewhere = run_post(tmp_path, "tt")
    print(at_corner.stdout)
    assert at_corner.returncode == 0 and elsewhere.returncode == 0
    judged = re.findall(r"^access_ns = (\S+)$", at_corner.stdout, re.M)
    assert [float(value) for value in judged] == pytest.approx([2.5, 2.5, 3.3], abs=1e-3)
    assert len(re.findall(r"^access_ns = ", elsewhere.stdout, re.M)) == 2


def test_post_script_fails_without_a_corner_or_a_file(tmp_path):
    (tmp_path / "access_reads.txt").write_text(schedule_text())
    write_waves(tmp_path / "access_wave.txt", waves())
    no_corner = run_post(tmp_path, None)
    assert no_corner.returncode != 0 and "access_ns" not in no_corner.stdout
    assert "SIGNOFF_CORNER" in no_corner.stderr
    (tmp_path / "access_wave.txt").unlink()
    no_file = run_post(tmp_path, "tt")
    assert no_file.returncode != 0 and "access_ns" not in no_file.stdout


def test_weak_crossings_are_timed_from_rwl_while_sae_is_low(tmp_path):
    result = figures(access_figures(waves(), schedule(tmp_path), weak_judged=False))
    # RBL falls 0.4 V/ns from its start, 25 ps before RWL reaches half its level
    target = SUPPLY - (VREF - LIMIT - 0.012)
    assert result["weak_cross_ns"] == pytest.approx([target / 0.4 - 0.025], abs=1e-3)
    assert result["weak_margin_cross_ns"] == pytest.approx([(target + 0.019) / 0.4 - 0.025], abs=1e-3)


def test_crossing_after_sae_is_not_printed(tmp_path):
    early = schedule_text().replace(f"sense {SENSE}", "sense 1e-10")
    data = waves()
    data["v(sae)"] = [SUPPLY if any(start + 0.1e-9 <= when < start + WINDOW for start in STARTS) else 0.0
                      for when in data["time"]]
    result = figures(access_figures(data, schedule(tmp_path, early), weak_judged=False))
    assert "weak_cross_ns" not in result and "weak_margin_cross_ns" not in result


def test_post_script_needs_no_gdstk(tmp_path):
    # signoff runs the post script under a plain python3, which has no gdstk
    (tmp_path / "access_reads.txt").write_text(schedule_text())
    write_waves(tmp_path / "access_wave.txt", waves())
    script = str(ROOT / "benches" / "access.py")
    blocked = ("import runpy, sys; sys.modules['gdstk'] = None; sys.argv = [sys.argv[1]]; "
               "runpy.run_path(sys.argv[0], run_name='__main__')")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="fs_hot")
    result = subprocess.run([sys.executable, "-c", blocked, script], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert len(re.findall(r"^access_ns = ", result.stdout, re.M)) == 3
