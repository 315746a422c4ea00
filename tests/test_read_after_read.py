"""Measurement of a read of a word right after a read of 0"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from vestile.measure import MeasureError
from vestile.measure.access import read_waves
from vestile.measure.read_after_read import WAVES, figures, read_settings

ROOT = Path(__file__).parent.parent
SUPPLY = 1.2
VREF = 1.147
WINDOW = 4.14e-9
SENSE = 1.64e-9
READ0 = 2e-9
SAE_FALL = READ0 + 25e-12 + WINDOW
PRECHARGE = 3e-9
READ1 = SAE_FALL + PRECHARGE + 0.25e-9
STEP = 10e-12
EDGE = 50e-12
FULL = 0xFFFF
LONE = 0x0842
NAMES = ["time", *WAVES, *(f"v(q{c})" for c in range(16)), *(f"v(xcol.rbl{c})" for c in range(16))]


def ramp(time, at, before, after):
    """A level that moves linearly from before to after over EDGE, starting at `at`."""
    if time <= at:
        return before
    if time >= at + EDGE:
        return after
    return before + (after - before) * (time - at) / EDGE


def settings_text(**changes):
    values = {"supply": SUPPLY, "vref": VREF, "window": WINDOW, "read0_at": READ0, "read1_at": READ1,
              "precharge": PRECHARGE, "word1": FULL, **changes}
    return "".join(f"{key} {value}\n" for key, value in values.items() if value is not None)


def settings(tmp_path, text=None):
    path = tmp_path / "read_after_read_settings.txt"
    path.write_text(settings_text() if text is None else text)
    return read_settings(path)


def waves(delays=None, margins=None, shortfalls=None, stuck=None, lost=None, release=PRECHARGE, word=FULL,
          risen=None):
    """Two reads: Q of column c falls `delays[0, c]` after RWL0 at 50% and, for a 1 of `word`, rises `delays[1, c]` after RWL15.

    RBL of column c stands `shortfalls[c]` below the supply from PCHB's rise
    and, from RWL15's, `margins[c]` above VREF for a 1 of `word` and 0.1 V
    below it for a 0. `stuck` names a column whose Q never moves, `lost` one
    whose Q falls but never rises again, and `risen` a 0 of `word` whose Q
    rises as a 1 would.
    """
    delays, margins, shortfalls = delays or {}, margins or {}, shortfalls or {}
    stop = READ1 + WINDOW + 0.3e-9
    time = [index * STEP for index in range(int(stop / STEP))]
    data = {name: [] for name in NAMES}
    data["time"] = time
    sae_fall = SAE_FALL - EDGE / 2
    pchb_rise = sae_fall + EDGE / 2 + release - EDGE / 2
    for when in time:
        data["v(rwl0)"].append(ramp(when, READ0, 0, SUPPLY) if when < sae_fall else ramp(when, sae_fall, SUPPLY, 0))
        data["v(rwl15)"].append(ramp(when, READ1, 0, SUPPLY))
        sae = ramp(when, READ0 + SENSE, 0, SUPPLY) if when < sae_fall else ramp(when, sae_fall, SUPPLY, 0)
        data["v(sae)"].append(max(sae, ramp(when, READ1 + SENSE, 0, SUPPLY)))
        pchb = ramp(when, sae_fall, SUPPLY, 0) if when < pchb_rise else ramp(when, pchb_rise, 0, SUPPLY)
        data["v(pchb)"].append(min(ramp(when, READ0 - 0.25e-9, 0, SUPPLY), pchb))
        for column in range(16):
            down = READ0 + delays.get((0, column), 2.5e-9)
            up = READ1 + delays.get((1, column), 2.5e-9)
            q = ramp(when, down, SUPPLY, 0) if column != stuck else SUPPLY
            rises = word >> column & 1 or column == risen
            if rises and column not in (stuck, lost) and when > up:
                q = ramp(when, up, 0, SUPPLY)
            data[f"v(q{column})"].append(q)
            short = shortfalls.get(column, 0.005)
            rbl = SUPPLY if when < READ0 else 0.0 if when < SAE_FALL else SUPPLY - short
            if when >= READ1:
                rbl = VREF + margins.get(column, 0.04) if word >> column & 1 else VREF - 0.1
            data[f"v(xcol.rbl{column})"].append(rbl)
    return data


def result(tmp_path, data, text=None):
    lines = figures(data, settings(tmp_path, text))
    found = {}
    for name, value in lines:
        found.setdefault(name, []).append(float(value))
    return {name: values[0] if len(values) == 1 else values for name, values in found.items()}


def test_access_margin_shortfall_and_precharge_of_a_right_read(tmp_path):
    found = result(tmp_path, waves())
    print(found)
    assert found["access_ns"] == pytest.approx(2.5, abs=2e-3)
    assert found["margin_mv"] == pytest.approx(40, abs=0.01)
    assert found["shortfall_mv"] == pytest.approx(5, abs=0.01)
    assert found["precharge_ns"] == pytest.approx(3, abs=2e-3)
    assert found["read0_wrong_bits"] == 0 and found["read1_wrong_bits"] == 0


def test_precharge_is_measured_from_the_waves(tmp_path):
    text = settings_text(precharge=0.5e-9)
    assert result(tmp_path, waves(release=0.5e-9), text)["precharge_ns"] == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("release", [PRECHARGE - 20e-12, PRECHARGE + 20e-12])
def test_precharge_other_than_the_decks_fails(tmp_path, release):
    with pytest.raises(MeasureError, match="not the deck's 3 ns"):
        figures(waves(release=release), settings(tmp_path))


@pytest.mark.parametrize("delay, printed", [(3.99e-9, 3.99), (4.01e-9, 4.01)])
def test_access_just_inside_and_past_the_limit_is_printed_exactly(tmp_path, delay, printed):
    found = result(tmp_path, waves({(1, 7): delay}))
    assert found["access_ns"] == pytest.approx(printed, abs=2e-4)


@pytest.mark.parametrize("first, second", [(3.1e-9, 2.2e-9), (2.2e-9, 3.1e-9)])
def test_slowest_column_of_the_read_of_one_in_either_order(tmp_path, first, second):
    assert result(tmp_path, waves({(1, 2): first, (1, 9): second}))["access_ns"] == pytest.approx(3.1, abs=2e-3)


@pytest.mark.parametrize("first, second", [(0.012, 0.03), (0.03, 0.012)])
def test_least_margin_in_either_order(tmp_path, first, second):
    found = result(tmp_path, waves(margins={4: first, 11: second}))
    assert found["margin_mv"] == pytest.approx(12, abs=0.01)
    assert found["margin_column"] == (4 if first < second else 11)


def test_margin_below_vref_is_negative(tmp_path):
    assert result(tmp_path, waves(margins={3: -0.002}))["margin_mv"] == pytest.approx(-2, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.02, 0.06), (0.06, 0.02)])
def test_greatest_shortfall_in_either_order(tmp_path, first, second):
    found = result(tmp_path, waves(shortfalls={0: first, 15: second}))
    assert found["shortfall_mv"] == pytest.approx(60, abs=0.01)
    assert found["shortfall_column"] == (15 if first < second else 0)


def test_read_of_zero_that_fails_prints_the_window(tmp_path):
    found = result(tmp_path, waves(stuck=5))
    assert found["read0_q5_failed"] == 1 and found["read0_wrong_bits"] == 1
    assert found["read1_wrong_bits"] == 1
    assert found["access_ns"] == pytest.approx(WINDOW * 1e9)


def test_read_of_one_that_fails_prints_the_window(tmp_path):
    found = result(tmp_path, waves(lost=12))
    assert found["read0_wrong_bits"] == 0
    assert found["read1_q12_failed"] == 1 and found["read1_wrong_bits"] == 1
    assert found["access_ns"] == pytest.approx(WINDOW * 1e9) and found["access_ns"] > 4


def test_lone_ones_are_timed_and_their_margin_given(tmp_path):
    # column 7's delay and the RBL of every 0, 0.1 V under VREF, belong to no 1
    data = waves({(1, 6): 3.2e-9, (1, 7): 3.9e-9}, margins={11: 0.015}, word=LONE)
    found = result(tmp_path, data, settings_text(word1=LONE))
    print(found)
    assert found["read1_word"] == LONE and found["read1_wrong_bits"] == 0
    assert found["access_ns"] == pytest.approx(3.2, abs=2e-3)
    assert found["margin_mv"] == pytest.approx(15, abs=0.01) and found["margin_column"] == 11


@pytest.mark.parametrize("first, second", [(0.014, 0.027), (0.027, 0.014)])
def test_least_margin_of_the_lone_ones_in_either_order(tmp_path, first, second):
    found = result(tmp_path, waves(margins={1: first, 6: second}, word=LONE), settings_text(word1=LONE))
    assert found["margin_mv"] == pytest.approx(14, abs=0.01)
    assert found["margin_column"] == (1 if first < second else 6)


@pytest.mark.parametrize("first, second", [(3.4e-9, 2.6e-9), (2.6e-9, 3.4e-9)])
def test_slowest_lone_one_in_either_order(tmp_path, first, second):
    found = result(tmp_path, waves({(1, 1): first, (1, 11): second}, word=LONE), settings_text(word1=LONE))
    assert found["access_ns"] == pytest.approx(3.4, abs=2e-3)


def test_lone_one_read_as_zero_prints_the_window(tmp_path):
    found = result(tmp_path, waves(lost=1, word=LONE), settings_text(word1=LONE))
    assert found["read1_q1_failed"] == 1 and found["read1_wrong_bits"] == 1
    assert found["access_ns"] == pytest.approx(WINDOW * 1e9)


def test_zero_read_as_one_prints_the_window(tmp_path):
    found = result(tmp_path, waves(risen=2, word=LONE), settings_text(word1=LONE))
    assert found["read1_q2_failed"] == 1 and found["read1_wrong_bits"] == 1
    assert found["access_ns"] == pytest.approx(WINDOW * 1e9)


def test_word_of_the_settings_decides_which_columns_read_one(tmp_path):
    # a full word's waves judged as the lone word: thirteen Qs rise that must stay at 0
    found = result(tmp_path, waves(), settings_text(word1=LONE))
    assert found["read1_wrong_bits"] == 13


@pytest.mark.parametrize("text, reason", [
    (settings_text(word1=None), "no word1"),
    (settings_text(word1=0), "not a whole number"),
    (settings_text(word1=65536), "not a whole number"),
    (settings_text(word1=2114.5), "not a whole number"),
    ("", "no supply"),
    (settings_text(window=None), "no window"),
    (settings_text().replace("vref 1.147", "vref 1.147V"), "not a number"),
    (settings_text() + "vref 1.1\n", "given twice"),
    (settings_text() + "extra 1\n", "cannot read"),
    (settings_text(precharge=0), "must be positive"),
    (settings_text(read0_at=READ1), "does not come before"),
])
def test_garbled_settings_fail(tmp_path, text, reason):
    with pytest.raises(MeasureError, match=reason):
        settings(tmp_path, text)


def test_missing_settings_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_settings(tmp_path / "absent.txt")


def test_missing_vector_fails(tmp_path):
    data = waves()
    del data["v(xcol.rbl9)"]
    with pytest.raises(MeasureError, match="no v\\(xcol.rbl9\\)"):
        figures(data, settings(tmp_path))


def test_run_that_stops_early_fails(tmp_path):
    data = waves()
    cut = int((READ1 + 2e-9) / STEP)
    short = {name: values[:cut] for name, values in data.items()}
    with pytest.raises(MeasureError, match="before the window"):
        figures(short, settings(tmp_path))


def test_precharge_that_never_releases_fails(tmp_path):
    data = waves()
    data["v(pchb)"] = [0.0] * len(data["time"])
    with pytest.raises(MeasureError, match="PCHB does not rise"):
        figures(data, settings(tmp_path))


def write_waves(path, data):
    rows = [" ".join(NAMES)]
    rows += [" ".join(f"{data[name][index]:.10e}" for name in NAMES) for index in range(len(data["time"]))]
    path.write_text("\n".join(rows) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "read_after_read.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_post_script_prints_the_figures_and_fails_without_a_file(tmp_path):
    (tmp_path / "read_after_read_settings.txt").write_text(settings_text())
    write_waves(tmp_path / "read_after_read_wave.txt", waves())
    assert read_waves(tmp_path / "read_after_read_wave.txt", WAVES)["v(q3)"][0] == SUPPLY
    done = run_post(tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0 and "access_ns = 2.5" in done.stdout
    (tmp_path / "read_after_read_wave.txt").unlink()
    failed = run_post(tmp_path)
    assert failed.returncode != 0 and "access_ns" not in failed.stdout


def logged(bench, corner):
    path = ROOT / "tests" / "cases" / "access_run" / "spec" / bench / corner / "post.log"
    return {name: float(value) for name, value in (line.split(" = ") for line in path.read_text().splitlines())}


def test_fully_precharged_read_agrees_with_the_access_bench():
    # at tt the precharge time restores RBL fully, so the read of 1 is the access bench's read of 1
    after = logged("read_after_read", "tt")
    access = logged("access", "tt")
    print(after, {name: access[name] for name in ("margin1_mv", "nominal1_even_ns", "nominal1_odd_ns")})
    assert after["shortfall_mv"] < 1
    assert after["margin_mv"] == pytest.approx(access["margin1_mv"], abs=5)
    assert after["access_ns"] == pytest.approx(max(access["nominal1_even_ns"], access["nominal1_odd_ns"]), abs=0.05)


def test_fully_precharged_lone_read_agrees_with_the_access_bench():
    # at tt the precharge time restores RBL fully, so the read of 0x0842 is the access bench's read of the word
    after = logged("read_after_read", "tt_read1_word_2114")
    access = logged("access", "tt")
    lone = {column: (access[f"word0842_q{column}_ns"], access[f"word0842_margin_q{column}_mv"]) for column in (1, 6, 11)}
    print(after, lone)
    assert after["read1_word"] == 0x0842 and after["shortfall_mv"] < 1
    assert after["margin_mv"] == pytest.approx(min(margin for _, margin in lone.values()), abs=5)
    assert after["access_ns"] == pytest.approx(max(delay for delay, _ in lone.values()), abs=0.05)
