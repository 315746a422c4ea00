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


def controls(when, starts, levels):
    """RWL and SAE at one instant: each read raises RWL to its level at its start and SAE SENSE later."""
    rwl = sae = 0.0
    for start, level in zip(starts, levels):
        if start <= when < start + WINDOW + 0.1e-9:
            rwl = ramp(when, start, 0, level)
            sae = ramp(when, start + SENSE, 0, SUPPLY)
    return rwl, sae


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
        rwl, sae = controls(when, STARTS, levels)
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


# Reads of a word whose bits differ
WORD = 0x0842
WORD_START = 40e-9
WORD_RBLS = (0, 1, 6, 11)
WORD_NAMES = ["time", *WAVES, *(f"v(q{column})" for column in range(2, 16)),
              *(f"v(xcol.rbl{column})" for column in WORD_RBLS[2:])]


def word_schedule_text(word="0x0842", value=1, kind="nominal"):
    vref = VREF + LIMIT if value else VREF - LIMIT
    level = SUPPLY if kind == "nominal" else 0.6
    return schedule_text() + f"read {WORD_START} {value} {vref} {level} {kind} {word}\n"


def word_waves(access=None, lost=None, glitch=None):
    """Waveforms of the three reads of waves() and a fourth of WORD, for all sixteen Qs.

    `access[column]` is the toggle time of a column in the word's read, `lost`
    a (read, column) whose Q stays put, and `glitch` a column of the word's
    read whose Q goes to the other value and comes back.
    """
    access = access or {}
    starts = (*STARTS, WORD_START)
    levels = (SUPPLY, SUPPLY, 0.6, SUPPLY)
    count = int(52e-9 / STEP)
    time = [index * STEP for index in range(count)]
    columns = {name: [] for name in WORD_NAMES[1:]}
    for when in time:
        rwl, sae = controls(when, starts, levels)
        columns["v(rwl15)"].append(rwl)
        columns["v(sae)"].append(sae)
        for column in range(16):
            values = (0, 1, 0, WORD >> column & 1)
            q = SUPPLY
            rbl = SUPPLY
            for read, (start, value) in enumerate(zip(starts, values)):
                if when < start:
                    break
                middle = start + 25e-12
                delay = access.get(column, 2.5e-9) if read == 3 else 2.5e-9
                target = q if lost == (read, column) else SUPPLY * value
                # go to the other value and come back 1 ns later
                if read == 3 and glitch == column:
                    over = ramp(when, middle + delay - 25e-12, q, SUPPLY * (1 - value))
                    q = ramp(when, middle + delay + 1e-9 - 25e-12, over, target)
                else:
                    q = ramp(when, middle + delay - 25e-12, q, target)
                rbl = SUPPLY - (0.4 if value == 0 else 0.01) * min(max(when - start, 0), 1e-9) / 1e-9
            columns[f"v(q{column})"].append(q)
            if column in WORD_RBLS:
                columns[f"v(xcol.rbl{column})"].append(rbl)
    return {"time": time, **columns}


def write_word_waves(path, data, names=WORD_NAMES):
    rows = [" ".join(names)]
    for index in range(len(data["time"])):
        rows.append(" ".join(f"{data[name][index]:.10e}" for name in names))
    path.write_text("\n".join(rows) + "\n")


def word_result(tmp_path, data, text=None):
    return figures(access_figures(data, schedule(tmp_path, text or word_schedule_text()), weak_judged=False))


def test_word_read_times_the_slowest_lone_one(tmp_path):
    print("lone 1s of 0x0842 toggle at 2.5, 2.8 and 3.3 ns")
    result = word_result(tmp_path, word_waves({1: 2.8e-9, 11: 3.3e-9}))
    assert result["word0842_q1_ns"] == pytest.approx([2.8], abs=1e-3)
    assert result["word0842_q6_ns"] == pytest.approx([2.5], abs=1e-3)
    assert result["word0842_q11_ns"] == pytest.approx([3.3], abs=1e-3)
    assert result["word0842_wrong_bits"] == [0]
    assert result["access_ns"] == pytest.approx([2.5, 2.5, 3.3], abs=1e-3)
    assert not [name for name in result if name.endswith("_failed")]


def test_word_read_prints_the_margin_of_each_lone_one(tmp_path):
    result = word_result(tmp_path, word_waves())
    margins = sorted(name for name in result if name.startswith("word0842_margin"))
    assert margins == ["word0842_margin_q11_mv", "word0842_margin_q1_mv", "word0842_margin_q6_mv"]
    # RBL of a 1 falls 10 mV in 1 ns and then stays
    for name in margins:
        assert result[name] == pytest.approx([(SUPPLY - 0.01 - VREF - LIMIT) * 1e3], abs=1e-3)


def test_word_lone_one_that_does_not_toggle_prints_the_window(tmp_path):
    print("Q of column 6 keeps the 0 of the weak read")
    result = word_result(tmp_path, word_waves(lost=(3, 6)))
    assert result["word0842_q6_ns"] == [8]
    assert result["word0842_q6_failed"] == [1]
    assert result["word0842_wrong_bits"] == [1]
    assert result["access_ns"][-1] == 8


def test_word_zero_that_glitches_up_and_back_is_wrong(tmp_path):
    data = word_waves(glitch=3)
    assert data["v(q3)"][-1] == 0
    assert max(data["v(q3)"]) == SUPPLY
    result = word_result(tmp_path, data)
    assert result["word0842_q3_failed"] == [1]
    assert "word0842_q3_ns" not in result
    assert result["word0842_wrong_bits"] == [1]
    assert result["access_ns"][-1] == 8


def test_word_column_that_starts_at_the_other_value_must_toggle(tmp_path):
    print("Q of column 7 misses the weak read, so it still holds 1 when the word's read starts")
    data = word_waves(lost=(2, 7))
    assert data["v(q7)"][int(WORD_START / STEP)] == SUPPLY and data["v(q7)"][-1] == 0
    result = word_result(tmp_path, data)
    assert result["word0842_wrong_bits"] == [0]

    print("and keeps it through the word's read too")
    data = word_waves(lost=(2, 7))
    data["v(q7)"] = [SUPPLY if when >= WORD_START else q for when, q in zip(data["time"], data["v(q7)"])]
    result = word_result(tmp_path, data)
    assert result["word0842_q7_failed"] == [1]
    assert result["word0842_wrong_bits"] == [1]


def test_word_lone_one_already_high_is_printed_as_held(tmp_path):
    print("Q of column 11 misses the weak read and holds 1 into the word's read")
    result = word_result(tmp_path, word_waves(lost=(2, 11)))
    assert result["word0842_q11_held"] == [1]
    assert "word0842_q11_ns" not in result
    assert result["word0842_wrong_bits"] == [0]


@pytest.mark.parametrize("first, second", [(3.1e-9, 2.2e-9), (2.2e-9, 3.1e-9)])
def test_word_takes_the_slower_lone_one_in_either_order(tmp_path, first, second):
    result = word_result(tmp_path, word_waves({1: first, 6: second, 11: 2e-9}))
    assert result["access_ns"][-1] == pytest.approx(3.1, abs=1e-3)


@pytest.mark.parametrize("delay, printed", [(3.99e-9, "3.99"), (4.01e-9, "4.01")])
def test_word_toggle_near_the_limit_is_printed_exactly(tmp_path, delay, printed):
    lines = access_figures(word_waves({11: delay}), schedule(tmp_path, word_schedule_text()), weak_judged=False)
    assert ("word0842_q11_ns", printed) in lines
    assert [text for name, text in lines if name == "access_ns"][-1] == printed


@pytest.mark.parametrize("word, value, reason", [
    ("0x84", 1, "four hex digits"),
    ("842", 1, "four hex digits"),
    ("0xZZZZ", 1, "four hex digits"),
    ("0x0000", 1, "no bit of the value 1"),
    ("0xFFFF", 0, "no bit of the value 0"),
])
def test_garbled_word_fails(tmp_path, word, value, reason):
    with pytest.raises(MeasureError, match=reason):
        schedule(tmp_path, word_schedule_text(word, value))


def test_weak_word_read_fails(tmp_path):
    reads = schedule(tmp_path, word_schedule_text(value=0, kind="weak"))
    with pytest.raises(MeasureError, match="only nominal reads take a word"):
        access_figures(word_waves(), reads, weak_judged=False)


def test_word_waves_round_trip(tmp_path):
    data = word_waves()
    write_word_waves(tmp_path / "access_wave.txt", data)
    read = read_waves(tmp_path / "access_wave.txt")
    assert sorted(read) == sorted(WORD_NAMES)
    assert read["v(q11)"][-1] == pytest.approx(SUPPLY)


def test_word_read_without_a_q_fails(tmp_path):
    path = tmp_path / "access_wave.txt"
    write_word_waves(path, word_waves(), [name for name in WORD_NAMES if name != "v(q7)"])
    data = read_waves(path)
    with pytest.raises(MeasureError, match=r"needs v\(q7\)"):
        access_figures(data, schedule(tmp_path, word_schedule_text()), weak_judged=False)


@pytest.mark.parametrize("extra", ["v(q16)", "v(xcol.rbl3x)", "v(q2)", "v(q0)"])
def test_unknown_or_repeated_extra_vector_fails(tmp_path, extra):
    path = tmp_path / "access_wave.txt"
    data = word_waves()
    data[extra] = data["v(q2)"]
    write_word_waves(path, data, [*WORD_NAMES, extra])
    with pytest.raises(MeasureError, match=rf"unexpected vector v\({re.escape(extra[2:-1])}\)"):
        read_waves(path)
