"""Standby leakage tests"""

import re
import subprocess
import sys
from pathlib import Path

import pytest
from signoffsim import figures, signoff_sim

from vestile.measure import MeasureError
from vestile.measure.leakage import leakage_file, worse

ROOT = Path(__file__).parent.parent
VDD = 1.2


def write_run(folder, one, zero, name="leakage.txt"):
    path = folder / name
    path.write_text(f"{VDD} {VDD} 3e-08 {one:.6e}\n{VDD} 3e-08 {VDD} {zero:.6e}\n")
    return path


def post(folder, name="leakage.txt"):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "leakage.py"), name],
                          env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)



@pytest.mark.parametrize("one, zero", [(7.4e-12, 9.1e-12), (9.1e-12, 7.4e-12)])
def test_higher_stored_value_is_the_figure(tmp_path, one, zero):
    read = leakage_file(write_run(tmp_path, one, zero))
    print(f"read {read}")
    assert read == pytest.approx((one, zero))
    assert worse(*read) == pytest.approx(max(one, zero))

    # check the post script reports the same value in pA
    result = post(tmp_path)
    printed = figures(result.stdout)
    print(printed)
    assert result.returncode == 0
    assert printed["leak_pa"] == pytest.approx(max(one, zero) * 1e12, abs=0.001)
    assert printed["leak_pa"] == max(printed["leak_one_pa"], printed["leak_zero_pa"])


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("", "data rows"),
    ("1.2 1.2 3e-08 7.4e-12\n1.2 3e-08 1.2 x\n", "not a number"),
    ("1.2 1.2 3e-08 7.4e-12\n", "data rows"),
    ("1.2 1.2 3e-08 7.4e-12\n1.2 3e-08 1.2 7.4e-12\n1.2 1.2 3e-08 7.4e-12\n", "exactly 2"),
    ("1.2 0.6 0.6 7.4e-12\n1.2 3e-08 1.2 7.4e-12\n", "storing 1 does not hold"),
    ("1.2 1.2 3e-08 7.4e-12\n1.2 1.2 3e-08 7.4e-12\n", "storing 0 does not hold"),
])
def test_bad_run_file_fails(tmp_path, content, message):
    path = tmp_path / "leakage.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(MeasureError, match=message):
        leakage_file(path)

    # check the post script gives no figure
    result = post(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr
    assert "leak_pa" not in result.stdout


@pytest.mark.parametrize("one, zero", [(0.0, 7.4e-12), (7.4e-12, -1e-15)])
def test_current_not_drawn_fails(tmp_path, one, zero):
    with pytest.raises(MeasureError, match="draws no current"):
        worse(one, zero)

    # check the post script gives no figure
    write_run(tmp_path, one, zero)
    result = post(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "leak_pa" not in result.stdout


def test_off_devices_carry_the_supply_current(tmp_path):
    bench = signoff_sim(tmp_path, "leakage", "--corner", "tt")["tt"]
    devices = signoff_sim(tmp_path, "leakage_devices", "--corner", "tt", "--schematic")["tt"]
    print(f"bench {bench}")
    print(f"devices {devices}")

    # compare in the same operating point, then against the extracted bench
    for value in ("one", "zero"):
        off = devices[f"devices_{value}_pa"] + devices[f"junction_{value}_pa"]
        assert off == pytest.approx(devices[f"supply_{value}_pa"], rel=0.01)
        assert 0.8 < off / bench[f"leak_{value}_pa"] < 1.25
    assert bench["leak_pa"] == max(bench["leak_one_pa"], bench["leak_zero_pa"])
