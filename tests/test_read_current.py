"""Read current tests"""

import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from signoffsim import figures, pointed_config, signoff_sim

from vestile.measure import MeasureError
from vestile.measure.read import read_current_file
from vestile.measure.stats import figure_in, summarise

ROOT = Path(__file__).parent.parent
VDD = 1.2


def write_run(folder, read=55.6e-6, one=31e-15, zero=39e-15, name="read_current.txt"):
    path = folder / name
    path.write_text(f"{VDD} 0.0028 {VDD} {read:.6e}\n{VDD} {VDD} 2.4e-08 {one:.6e}\n"
                    f"{VDD} 2.4e-08 {VDD} {zero:.6e}\n")
    return path


def post(folder, name="read_current.txt"):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "read_current.py"), name],
                          env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def sample_run(folder, bench, corner, values, nominal=None, figure="read_ua", log="post.log"):
    """A signoff sim output folder with one figure in every sample's log."""
    base = folder / "spec" / bench
    runs = [(corner, nominal)] if nominal is not None else []
    runs += [(f"{corner}_sample_{number}", value) for number, value in enumerate(values, 1)]
    for name, value in runs:
        (base / name).mkdir(parents=True)
        (base / name / log).write_text(f"{figure} = {value}\nother_figure = 1.0\n")
    return folder


def test_currents_are_read_in_their_units(tmp_path):
    read, one, zero = read_current_file(write_run(tmp_path))
    print(f"read {read}, one {one}, zero {zero}")
    assert (read, one, zero) == pytest.approx((55.6e-6, 31e-15, 39e-15))

    # check the post script prints uA and fA
    result = post(tmp_path)
    printed = figures(result.stdout)
    print(printed)
    assert result.returncode == 0
    assert printed == pytest.approx({"read_ua": 55.6, "leak_selected_one_fa": 31.0,
                                     "leak_unselected_zero_fa": 39.0})


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("", "data rows"),
    ("1.2 0.0028 1.2 5.56e-05\n1.2 1.2 2.4e-08 3.1e-14\n1.2 2.4e-08 1.2 x\n", "not a number"),
    ("1.2 0.0028 1.2 5.56e-05\n1.2 1.2 2.4e-08 3.1e-14\n1.2 2.4e-08 1.2 nan\n", "non-finite"),
    ("1.2 0.0028 1.2 5.56e-05\n1.2 1.2 2.4e-08 3.1e-14\n1.2 2.4e-08 1.2\n", "expected 4 numbers"),
    ("1.2 0.0028 1.2 5.56e-05\n1.2 1.2 2.4e-08 3.1e-14\n", "data rows"),
    ("1.2 0.0028 1.2 5.56e-05\n1.2 1.2 2.4e-08 3.1e-14\n1.2 2.4e-08 1.2 3.9e-14\n1.2 0 1.2 1e-6\n",
     "exactly 3"),
])
def test_missing_or_garbled_run_fails(tmp_path, content, message):
    path = tmp_path / "read_current.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(MeasureError, match=message):
        read_current_file(path)

    # check the post script gives no figure
    result = post(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr
    assert "read_ua" not in result.stdout


@pytest.mark.parametrize("rows, message", [
    # read cell flipped to 1, so RD is off
    ("1.2 1.2 2.4e-08 3.1e-14\n1.2 1.2 2.4e-08 3.1e-14\n1.2 2.4e-08 1.2 3.9e-14\n", "read cell lost its value 0"),
    # read cell just past the limit on Q
    ("1.2 0.121 1.2 5.56e-05\n1.2 1.2 2.4e-08 3.1e-14\n1.2 2.4e-08 1.2 3.9e-14\n", "read cell lost its value 0"),
    # selected cell just past the limit on Q
    ("1.2 0.0028 1.2 5.56e-05\n1.2 1.079 2.4e-08 3.1e-14\n1.2 2.4e-08 1.2 3.9e-14\n",
     "selected cell lost its value 1"),
    # unselected cell flipped to 1
    ("1.2 0.0028 1.2 5.56e-05\n1.2 1.2 2.4e-08 3.1e-14\n1.2 1.2 2.4e-08 3.1e-14\n",
     "unselected cell lost its value 0"),
    # both nodes halfway
    ("1.2 0.0028 1.2 5.56e-05\n1.2 0.6 0.6 3.1e-14\n1.2 2.4e-08 1.2 3.9e-14\n", "selected cell lost its value 1"),
])
def test_cell_that_lost_its_state_fails(tmp_path, rows, message):
    (tmp_path / "read_current.txt").write_text(rows)
    with pytest.raises(MeasureError, match=message):
        read_current_file(tmp_path / "read_current.txt")
    result = post(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "read_ua" not in result.stdout


def test_cells_just_inside_the_limits_pass(tmp_path):
    (tmp_path / "read_current.txt").write_text(
        "1.2 0.119 1.081 5.56e-05\n1.2 1.081 0.119 3.1e-14\n1.2 0.119 1.081 3.9e-14\n")
    currents = read_current_file(tmp_path / "read_current.txt")
    print(currents)
    assert currents == pytest.approx((5.56e-05, 3.1e-14, 3.9e-14))


@pytest.mark.parametrize("read, one, zero", [(0.0, 31e-15, 39e-15), (55.6e-6, -1e-16, 39e-15),
                                             (55.6e-6, 31e-15, 0.0), (-55.6e-6, 31e-15, 39e-15)])
def test_current_out_of_rbl_fails(tmp_path, read, one, zero):
    with pytest.raises(MeasureError, match="no current flows into RBL"):
        read_current_file(write_run(tmp_path, read, one, zero))


@pytest.mark.parametrize("values", [[31.0, 40.5, 36.2, 29.4], [40.5, 29.4, 36.2, 31.0]])
def test_summary_picks_least_and_greatest(tmp_path, values):
    run = sample_run(tmp_path, "read_current", "fs_hot", values, nominal=34.89)
    summary = summarise(run, "read_current", "fs_hot", "read_ua", 4)
    print(summary)
    assert summary.least == 29.4
    assert summary.greatest == 40.5
    assert summary.nominal == 34.89
    assert summary.values == tuple(values)


def test_summary_agrees_with_numpy(tmp_path):
    values = [34.1, 29.8, 38.7, 35.5, 31.2, 36.9, 33.3, 40.2]
    run = sample_run(tmp_path, "read_current", "ss_hot", values, nominal=36.1)
    summary = summarise(run, "read_current", "ss_hot", "read_ua", len(values))
    mean, sigma = numpy.mean(values), numpy.std(values, ddof=1)
    print(f"summary mean {summary.mean:.6f} sigma {summary.sigma:.6f}, numpy mean {mean:.6f} sigma {sigma:.6f}")
    assert summary.mean == pytest.approx(mean, rel=1e-12)
    assert summary.sigma == pytest.approx(sigma, rel=1e-12)
    assert summary.six_sigma_low == pytest.approx(mean - 6 * sigma, rel=1e-12)
    assert summary.three_sigma_high == pytest.approx(mean + 3 * sigma, rel=1e-12)

    # check the estimator is n - 1 and not n
    assert summary.sigma != pytest.approx(numpy.std(values), rel=1e-3)


def test_summary_of_a_bench_without_post_reads_run_log(tmp_path):
    run = sample_run(tmp_path, "writetrip_check", "tt", [0.8, 0.9], nominal=0.85, figure="trip_v", log="run.log")
    summary = summarise(run, "writetrip_check", "tt", "trip_v", 2)
    print(summary)
    assert (summary.least, summary.greatest, summary.nominal) == (0.8, 0.9, 0.85)


def test_nominal_comes_from_its_own_run(tmp_path):
    run = sample_run(tmp_path / "tt", "read_current", "tt", [55.0, 56.0])
    nominal = sample_run(tmp_path / "nominal", "read_current", "tt", [], nominal=55.6)
    summary = summarise(run, "read_current", "tt", "read_ua", 2, nominal=nominal)
    print(summary)
    assert summary.nominal == 55.6

    # check a run without a nominal point fails without the nominal run
    with pytest.raises(MeasureError, match="cannot read"):
        summarise(run, "read_current", "tt", "read_ua", 2)


@pytest.mark.parametrize("values, asked, message", [
    ([35.0, 36.0, 34.0], 4, "3 samples at fs_hot where 4 were asked"),
    ([35.0, 36.0, 34.0, 33.0, 37.0], 4, "5 samples at fs_hot where 4 were asked"),
    ([], 4, "0 samples"),
    ([35.0], 1, "at least 2 samples"),
])
def test_short_or_long_sample_run_fails(tmp_path, values, asked, message):
    run = sample_run(tmp_path, "read_current", "fs_hot", values, nominal=34.89)
    with pytest.raises(MeasureError, match=message):
        summarise(run, "read_current", "fs_hot", "read_ua", asked)


def test_gap_in_samples_fails(tmp_path):
    run = sample_run(tmp_path, "read_current", "fs_hot", [35.0, 36.0, 34.0, 33.0], nominal=34.89)
    (run / "spec" / "read_current" / "fs_hot_sample_4").rename(run / "spec" / "read_current" / "fs_hot_sample_5")
    with pytest.raises(MeasureError, match="missing 4"):
        summarise(run, "read_current", "fs_hot", "read_ua", 4)


def test_samples_of_another_corner_do_not_count(tmp_path):
    run = sample_run(tmp_path, "read_current", "ss_hot", [35.0, 36.0], nominal=36.1)
    with pytest.raises(MeasureError, match="0 samples at fs_hot"):
        summarise(run, "read_current", "fs_hot", "read_ua", 2)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="holds no run of read_current"):
        summarise(tmp_path, "read_current", "tt", "read_ua", 40, nominal=tmp_path)


@pytest.mark.parametrize("log, message", [
    ("other_figure = 1.0\nread_current: the read cell lost its value 0\n", "no figure read_ua .*lost its value"),
    ("", "log is empty"),
    ("read_ua = 3x.5\n", "not a number"),
    ("read_ua = nan\n", "is nan"),
    ("read_ua = \n", "not a number"),
    ("read_ua = 35.1\nread_ua = 35.2\n", "printed 2 times"),
])
def test_sample_without_a_good_figure_fails(tmp_path, log, message):
    run = sample_run(tmp_path, "read_current", "tt", [55.0, 56.0, 54.0], nominal=55.6)
    (run / "spec" / "read_current" / "tt_sample_2" / "post.log").write_text(log)
    with pytest.raises(MeasureError, match=message):
        summarise(run, "read_current", "tt", "read_ua", 3)


def test_sample_without_a_log_fails(tmp_path):
    run = sample_run(tmp_path, "read_current", "tt", [55.0, 56.0, 54.0], nominal=55.6)
    (run / "spec" / "read_current" / "tt_sample_3" / "post.log").unlink()
    with pytest.raises(MeasureError, match="cannot read .*tt_sample_3/run.log"):
        figure_in(run / "spec" / "read_current" / "tt_sample_3", "read_ua")
    with pytest.raises(MeasureError, match="tt_sample_3"):
        summarise(run, "read_current", "tt", "read_ua", 3)


def test_discharge_agrees_with_the_operating_point(tmp_path):
    bench = signoff_sim(tmp_path, "read_current", "--corner", "tt,fs_hot")
    discharge = signoff_sim(tmp_path, "read_discharge", "--corner", "tt,fs_hot")
    for corner in ("tt", "fs_hot"):
        point, slope = bench[corner], discharge[corner]
        print(f"{corner}: bench {point}")
        print(f"{corner}: discharge {slope}")

        # check every cell held its value through the discharge
        assert slope["q_read_v"] < 0.1 * VDD and slope["q_zero_v"] < 0.1 * VDD
        assert slope["q_one_v"] > 0.9 * VDD

        # The 100 fF drop also charges the cell's own RBL capacitance (about
        # 2 fF), so it reads a little low. The difference of two capacitors
        # cancels that, which the leakage needs on its 10 fF.
        read = point["read_ua"]
        assert 0.95 * read < slope["discharge_read_ua"] < read
        assert slope["difference_read_ua"] == pytest.approx(read, rel=0.015)
        assert slope["difference_one_fa"] == pytest.approx(point["leak_selected_one_fa"], rel=0.03)
        assert slope["difference_zero_fa"] == pytest.approx(point["leak_unselected_zero_fa"], rel=0.03)


def split_fingers(text):
    """A netlist with each two-finger device written as two single-finger devices, as extraction gives it."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("X") and "nf=2" in fields:
            width = float(next(field for field in fields if field.startswith("w="))[2:])
            single = [f"w={width / 2:g}" if field.startswith("w=") else "nf=1" if field == "nf=2" else field
                      for field in fields[1:]]
            lines += [f"{fields[0]} {' '.join(single)}", f"{fields[0]}b {' '.join(single)}"]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def test_split_fingers_keeps_every_other_line():
    text = "XRA RBL RWL N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2\nXPU Q QB VDD VDD p w=0.42 l=0.18 nf=1\n"
    assert split_fingers(text).splitlines() == [
        "XRA RBL RWL N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1",
        "XRAb RBL RWL N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1",
        "XPU Q QB VDD VDD p w=0.42 l=0.18 nf=1"]


@pytest.mark.xfail(strict=True, reason="at the skew corners the kit's model gives a two-finger device of w=0.84 "
                   "other parameters than two single fingers of w=0.42, so the schematic of bitcell8t reads "
                   "about 20% more current at fs_hot than the same fingers written apart; the extracted "
                   "netlists that signoff judges hold single fingers (vestile:misses:schematic_fingers)")
def test_schematic_fingers_read_as_single_devices(tmp_path):
    # write the schematic twice, with the read port's fingers joined and apart
    (tmp_path / "spice").mkdir()
    for cell in ("bitcell8t", "bitcell8t_open", "bitcell8t_2x2"):
        text = (ROOT / "build" / "spice" / f"{cell}.spice").read_text()
        (tmp_path / "spice" / f"{cell}.spice").write_text(split_fingers(text))
    scratch = pointed_config(tmp_path / "split.toml", schematic=tmp_path / "spice")

    # compare the read current of both at tt and fs_hot
    joined = signoff_sim(tmp_path, "read_current", "--corner", "tt,fs_hot", "--schematic")
    apart = signoff_sim(tmp_path, "read_current", "--corner", "tt,fs_hot", "--schematic", config=str(scratch))
    for corner in ("tt", "fs_hot"):
        print(f"{corner}: fingers joined {joined[corner]['read_ua']} uA, apart {apart[corner]['read_ua']} uA")
    assert joined["tt"]["read_ua"] == pytest.approx(apart["tt"]["read_ua"], rel=0.01)
    assert joined["fs_hot"]["read_ua"] == pytest.approx(apart["fs_hot"]["read_ua"], rel=0.01)
