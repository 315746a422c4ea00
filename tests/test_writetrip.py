"""Write-trip tests"""

import math
import re
import shutil
import subprocess
import statistics
import sys
import tomllib
from pathlib import Path

import pytest

from signoffsim import pointed_config

from vestile.cli import main
from vestile.measure import MeasureError
from vestile.measure.write import UNWRITTEN_MARGIN_V, figure, trip, worse, writetrip_file

ROOT = Path(__file__).parent.parent
VDD = 1.2


def ramp_run(trip_one, trip_zero, points=1201):
    """Rows of a writetrip file for ideal cells that flip at the given WWL, None for never."""
    rows = []
    for i in range(points):
        wwl = VDD * i / (points - 1)
        one = VDD if trip_one is None or wwl < trip_one else 0.0
        zero = 0.0 if trip_zero is None or wwl < trip_zero else VDD
        rows.append((i * 1e-9, wwl, one, VDD - one, zero, VDD - zero))
    return rows


def write_run(folder, rows, name="writetrip.txt"):
    path = folder / name
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    return path


def post(folder, name="writetrip.txt"):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "writetrip.py"), name],
                          env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.mark.parametrize("trip_one, trip_zero", [(0.90, 0.80), (0.80, 0.90)])
def test_higher_direction_is_the_figure(tmp_path, trip_one, trip_zero):
    one_to_zero, zero_to_one, top = writetrip_file(write_run(tmp_path, ramp_run(trip_one, trip_zero)))
    print(f"trips {one_to_zero:.4f} {zero_to_one:.4f}, top {top}")
    assert (one_to_zero, zero_to_one) == pytest.approx((trip_one, trip_zero), abs=0.002)
    assert worse(one_to_zero, zero_to_one) == max(one_to_zero, zero_to_one)

    # check the post script picks the same direction
    result = post(tmp_path)
    printed = figures(result.stdout)
    print(printed)
    assert result.returncode == 0
    assert printed["trip_v"] == pytest.approx(max(trip_one, trip_zero), abs=0.002)
    assert printed["trip_v"] == max(printed["trip_1to0_v"], printed["trip_0to1_v"])


def test_crossing_is_interpolated():
    wwl = [0.80, 0.81]
    assert trip(wwl, [0.9, 0.3], [0.3, 0.9], holds_one=True) == pytest.approx(0.805)
    assert trip(wwl, [0.3, 0.9], [0.9, 0.3], holds_one=False) == pytest.approx(0.805)


@pytest.mark.parametrize("trip_one, trip_zero", [(None, 0.8), (0.8, None)])
def test_unwritten_direction_fails_the_limit(tmp_path, trip_one, trip_zero):
    one_to_zero, zero_to_one, top = writetrip_file(write_run(tmp_path, ramp_run(trip_one, trip_zero)))
    assert None in (one_to_zero, zero_to_one)
    assert figure(None, top) == VDD + UNWRITTEN_MARGIN_V

    # check the post script prints the figure above the ramp and says why
    result = post(tmp_path)
    printed = figures(result.stdout)
    print(printed, result.stderr.strip())
    assert result.returncode == 0
    assert printed["trip_v"] == pytest.approx(VDD + UNWRITTEN_MARGIN_V)
    assert "did not flip" in result.stderr


@pytest.mark.parametrize("last_gap, written", [(-0.001, True), (0.0, False), (0.001, False)])
def test_end_of_run_decides_the_write(last_gap, written):
    wwl = [0.0, 0.6, 1.2]
    q = [1.2, 0.6, 0.6 + last_gap / 2]
    qb = [0.0, 0.6, 0.6 - last_gap / 2]
    found = trip(wwl, q, qb, holds_one=True)
    print(f"last Q - QB {last_gap}: trip {found}")
    assert (found is not None) == written

    # mirror the same case for the cell holding 0
    assert (trip(wwl, qb, q, holds_one=False) is not None) == written


def test_cell_that_flips_back_uses_last_crossing():
    wwl = [0.0, 0.5, 0.6, 0.7, 0.8]
    q = [1.2, 0.0, 1.2, 1.2, 0.0]
    qb = [0.0, 1.2, 0.0, 0.0, 1.2]
    assert trip(wwl, q, qb, holds_one=True) == pytest.approx(0.75)


@pytest.mark.parametrize("holds_one, q, qb", [(True, 0.0, 1.2), (True, 0.6, 0.6), (False, 1.2, 0.0)])
def test_wrong_starting_value_fails(holds_one, q, qb):
    with pytest.raises(MeasureError, match="does not start holding"):
        trip([0.0, 1.2], [q, q], [qb, qb], holds_one=holds_one)


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("", "data rows"),
    ("0 0 1.2 0 0 1.2\n1e-9 0.1 1.2 0 x 1.2\n2e-9 0.2 1.2 0 0 1.2\n", "not a number"),
    ("0 0 1.2 0 0 1.2\n1e-9 0.1 1.2 0 0\n2e-9 0.2 1.2 0 0 1.2\n", "expected 6 numbers"),
])
def test_bad_run_file_fails(tmp_path, content, message):
    path = tmp_path / "writetrip.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(MeasureError, match=message):
        writetrip_file(path)

    result = post(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("writetrip: ")


def mismatch_row():
    """The write_trip_mismatch row of signoff/col16.toml."""
    rows = tomllib.loads((ROOT / "signoff" / "col16.toml").read_text()).get("spec", [])
    found = [row for row in rows if row["name"] == "write_trip_mismatch"]
    assert len(found) == 1, "signoff/col16.toml has no single write_trip_mismatch row"
    return found[0]


def crossing_rows(crossing):
    """Ramp rows of 1 mV steps for two cells that both cross at `crossing`."""
    below = math.ceil(round(crossing * 1000, 9)) - 1
    fraction = crossing * 1000 - below
    rows = []
    for i in range(1201):
        # Q - QB of the cell holding 1 steps from +10 mV so that it crosses at `crossing`
        gap = 0.01 if i <= below else (0.01 - 0.01 / fraction if i == below + 1 else -VDD)
        rows.append((i * 1e-9, i / 1000, (VDD + gap) / 2, (VDD - gap) / 2, (VDD - gap) / 2, (VDD + gap) / 2))
    return rows


def sample_figure(folder, rows):
    """trip_v that the post script prints for one sample's run."""
    folder.mkdir()
    write_run(folder, rows)
    result = post(folder)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)["trip_v"]


def row_statistic(values):
    """abs(mean) + 3 sigma, the larger of the sample and the population sigma."""
    sigma = max(statistics.stdev(values), statistics.pstdev(values))
    return abs(statistics.fmean(values)) + 3 * sigma


def test_sample_just_past_the_limit_prints_past_it(tmp_path):
    row = mismatch_row()
    assert row["max"] == 0.95 and row["statistic"] == "3sigma" and row["samples"] == 40

    # a sample 50 uV past the limit must not round back inside it
    printed = sample_figure(tmp_path / "past", crossing_rows(0.95005))
    print(f"printed {printed}")
    assert printed == pytest.approx(0.95005, abs=2e-6)
    assert printed > row["max"]


def test_samples_just_past_the_limit_fail_the_row(tmp_path):
    row = mismatch_row()

    # forty samples whose abs(mean) + 3 sigma lands 1 mV either side of the limit
    offsets = [(-1) ** i * 0.02 for i in range(row["samples"])]
    for label, centre, fails in (("inside", 0.95 - 0.001 - 0.06, False), ("past", 0.95 + 0.001 - 0.06, True)):
        values = [sample_figure(tmp_path / f"{label}{i}", crossing_rows(centre + offset))
                  for i, offset in enumerate(offsets)]
        statistic = row_statistic(values)
        low = abs(statistics.fmean(values)) + 3 * min(statistics.stdev(values), statistics.pstdev(values))
        print(f"{label}: abs(mean) + 3 sigma {low:.6f} to {statistic:.6f} V")
        assert (low > row["max"]) == fails
        assert (statistic > row["max"]) == fails


def test_one_sample_that_never_flips_fails_the_row(tmp_path):
    row = mismatch_row()

    # 39 samples well inside the limit and one that keeps its value
    values = [sample_figure(tmp_path / "flips", crossing_rows(0.80))] * (row["samples"] - 1)
    values.append(sample_figure(tmp_path / "holds", ramp_run(None, 0.80)))
    print(f"never flips: printed {values[-1]}, abs(mean) + 3 sigma {row_statistic(values):.4f} V")
    assert values[-1] == pytest.approx(VDD + UNWRITTEN_MARGIN_V)
    assert abs(statistics.fmean(values)) + 3 * statistics.pstdev(values) > row["max"]


def signoff_sim(config, bench, out, *settings):
    """Figures that `signoff sim` prints for one bench at tt."""
    command = ["signoff", "sim", str(config), bench, "--corner", "tt", "--out", str(out)]
    for setting in settings:
        command += ["--at", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout.strip())
    line = next((line for line in result.stdout.splitlines() if line.startswith(f"{bench} tt")), None)
    assert line is not None and ": " in line, f"signoff sim {bench} printed no figures:\n{result.stdout}{result.stderr}"
    return {name: float(value) for name, value in re.findall(r"(\w+)=([^,\s]+)", line.split(": ", 1)[1])}


def test_held_writes_bracket_the_trip(tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH"
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # build the cells into a scratch folder
    build = tmp_path / "build"
    assert main(["build", "--root", str(build)]) == 0
    assert (build / "gds" / "bitcell8t.gds").exists(), "vestile build wrote no bitcell8t.gds"

    # point a copy of the sign-off configuration at them, with both benches
    scratch = pointed_config(tmp_path / "scratch.toml", layout=build / "gds", schematic=build / "spice")
    config = scratch.read_text()
    for bench in ('\n[[bench]]\nname = "writetrip"\ndeck = "benches/writetrip.sp"\n'
                  'post = "python3 benches/writetrip.py writetrip.txt"\n',
                  '\n[[bench]]\nname = "writetrip_check"\ndeck = "benches/writetrip_check.sp"\n'):
        if bench.split("\n")[2] not in config:
            config += bench
    scratch.write_text(config)

    # measure both trips, then write 20 mV above and below each
    trips = signoff_sim(scratch, "writetrip", tmp_path / "ramp")
    held = signoff_sim(scratch, "writetrip_check", tmp_path / "held",
                       f"trip_1to0={trips['trip_1to0_v']}", f"trip_0to1={trips['trip_0to1_v']}")
    assert trips["trip_v"] < VDD
    assert held["wwl_one_above_v"] == pytest.approx(trips["trip_1to0_v"] + 0.02, abs=1e-4)
    assert held["wwl_zero_below_v"] == pytest.approx(trips["trip_0to1_v"] - 0.02, abs=1e-4)
    assert held["q_one_above_v"] < 0.1 * VDD
    assert held["q_one_below_v"] > 0.9 * VDD
    assert held["q_zero_above_v"] > 0.9 * VDD
    assert held["q_zero_below_v"] < 0.1 * VDD
