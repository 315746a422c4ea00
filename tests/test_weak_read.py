"""Weak read cell tests"""

import math
import os
import re
from pathlib import Path

import pytest
from signoffsim import signoff_sim

from vestile.cells import column
from vestile.measure.stats import mean_and_sigma

ROOT = Path(__file__).parent.parent
TARGET_UA = column.WEAK_READ_CURRENT_A * 1e6

# The discharge of the bitline by the weak current alone, C times the swing
# over the current
ESTIMATE_PS = (column.RBL_CAP_F + column.INPUT_LOAD_F) * column.READ_SWING_V / column.WEAK_READ_CURRENT_A * 1e12


def at(name, *values):
    return ["--at", f"{name}=" + ",".join(values), "-j", "2"]


def test_column_file_carries_the_weak_cell():
    text = (ROOT / "build" / "spice" / "column.spice").read_text()
    values = {name: float(value) for name, value in re.findall(r"^\.param (\w+)=(\S+)$", text, re.M)}
    print(values)
    assert values["weak_read_current"] == pytest.approx(column.WEAK_READ_CURRENT_A, rel=1e-9)
    assert values["weak_rwl"] == pytest.approx(column.WEAK_RWL_V, rel=1e-9)


def test_bench_gives_the_design_level_at_fs_hot(tmp_path):
    runs = signoff_sim(tmp_path, "weak_read", "--corner", "fs_hot")
    figures = runs["fs_hot"]
    print(figures)
    assert figures["weak_rwl_v"] == pytest.approx(column.WEAK_RWL_V, abs=1e-3)
    assert figures["weak_read_ua"] == pytest.approx(TARGET_UA, rel=0.01)

    # check the level is below VDD and the full read above the target
    assert figures["weak_rwl_v"] < 1.2
    assert figures["full_read_ua"] > TARGET_UA


def test_target_outside_the_port_gives_no_level(tmp_path):
    # 34.6 and 34.7 uA lie either side of the full read, 34.67 uA; the
    # leakage at RWL = 0 is under 1 pA
    runs = signoff_sim(tmp_path, "weak_read", "--corner", "fs_hot",
                       *at("weak_read_current", "34.6e-6", "34.7e-6", "0", "-1e-6", "1e-18", "abc"))
    for name, figures in runs.items():
        print(f"{name}: {figures}")
    inside = runs["fs_hot_weak_read_current_3.46e-05"]
    assert inside["weak_read_ua"] == pytest.approx(34.6, rel=0.01)
    assert inside["weak_rwl_v"] < 1.2
    failed = [name for name in runs if name != "fs_hot_weak_read_current_3.46e-05"]
    assert len(failed) == 5
    for name in failed:
        assert "weak_rwl_v" not in runs[name] and "weak_read_ua" not in runs[name], name


def kit_sigma_mv(w=0.42, l=0.15):
    """Threshold sigma of one nfet_01v8 finger from the kit's mismatch model."""
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    constant = re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8 = (\S+)",
                         (models / "models_global.spice").read_text())
    assert constant, "the kit gives no matching constant for nfet_01v8"

    # read the length, width and area factors of the subcircuit's delvto
    fet = (models / "models_fet.spice").read_text()
    start = fet.index(".subckt  sky130_fd_pr__nfet_01v8  d g s b")
    delvto = re.search(r"delvto = \{swx_vth(.*)\}", fet[start:])
    assert delvto, "the kit's nfet_01v8 has no delvto of swx_vth"
    number = r"([\d.]+)"
    sizes = {"l": l, "w": w, "(w*l)": w * l}
    factors = re.findall(rf"\*\({number}\*{number}/(l|w|\(w\*l\))\+{number}\)", delvto.group(1))
    assert [size for *_, size, _ in factors] == ["l", "w", "(w*l)"], delvto.group(1)
    scale = math.prod(float(a) * float(b) / sizes[size] + float(c) for a, b, size, c in factors)
    return float(constant.group(1)) / math.sqrt(w * l) * scale * 1e3


def test_deck_sigma_is_the_kit_model():
    deck = (ROOT / "tests" / "cases" / "read_port_shifted.sp").read_text()
    written = float(re.search(r"^\.param sigma_vth=(\S+)m$", deck, re.M).group(1))
    computed = kit_sigma_mv()
    print(f"deck {written} mV, kit model {computed:.3f} mV")
    assert written == pytest.approx(computed, abs=0.01)


def test_sampled_sigma_agrees_with_the_kit_model(tmp_path):
    runs = signoff_sim(tmp_path, "finger_vth", "--corner", "fs_hot", "--schematic", "--samples", "40", "-j", "2")
    values = [runs[f"fs_hot_sample_{number}"]["vth_mv"] for number in range(1, 41)]
    mean, sigma = mean_and_sigma(values)
    print(f"40 samples: mean {mean:.2f} mV, sigma {sigma:.2f} mV, kit model {kit_sigma_mv():.2f} mV")

    # 95% interval of a 40-sample sigma, from chi-square with 39 degrees of freedom
    assert 0.78 < sigma / kit_sigma_mv() < 1.22


def test_shifted_port_against_the_lowered_cell(tmp_path):
    schematic = signoff_sim(tmp_path, "read_port_shifted", "--corner", "fs_hot", "--schematic")["fs_hot"]
    extracted = signoff_sim(tmp_path, "read_port_shifted", "--corner", "fs_hot")["fs_hot"]
    print(f"schematic: {schematic}")
    print(f"extracted: {extracted}")
    print(f"estimate at the weak current {ESTIMATE_PS:.1f} ps")

    # check the extracted cell at the design level reads the weak current
    assert extracted["cell_read_ua"] == pytest.approx(TARGET_UA, rel=0.01)
    assert extracted["cell_discharge_ps"] == pytest.approx(ESTIMATE_PS, rel=0.05)

    # check the single fingers at the level read within 5% of the cell
    assert schematic["lowered_read_ua"] == pytest.approx(TARGET_UA, rel=0.05)
    assert schematic["lowered_discharge_ps"] == pytest.approx(extracted["cell_discharge_ps"], rel=0.08)

    # Both devices at six sigma are far beyond a six-sigma cell, so the
    # shifted port reads under a third of the weak current and takes over
    # three times as long.
    assert schematic["shifted_read_ua"] < TARGET_UA / 3
    assert schematic["shifted_discharge_ps"] > 3 * extracted["cell_discharge_ps"]

    # check the equal shift reads the weak current and discharges like the cell
    assert 3.5 < schematic["equal_shift_sigma"] < 4.2
    assert schematic["equal_read_ua"] == pytest.approx(TARGET_UA, rel=0.005)
    assert schematic["equal_discharge_ps"] == pytest.approx(extracted["cell_discharge_ps"], rel=0.05)

    # check the kit's fingers read the same in both runs
    for name in ("shifted_read_ua", "lowered_read_ua", "port_read_ua", "equal_shift_sigma"):
        assert schematic[name] == pytest.approx(extracted[name], rel=1e-4)


def test_target_outside_the_shift_range_gives_no_shift(tmp_path):
    # 36.7 and 36.9 uA lie either side of the unshifted port, 36.82 uA, and
    # 0.49 and 0.48 uA either side of the port at 8 sigma, 0.485 uA
    runs = signoff_sim(tmp_path, "read_port_shifted", "--corner", "fs_hot", "--schematic",
                       *at("weak_read_current", "36.7e-6", "36.9e-6", "0.49e-6", "0.48e-6", "abc"))
    for name, figures in runs.items():
        print(f"{name}: {figures}")
    for name in ("fs_hot_weak_read_current_3.67e-05", "fs_hot_weak_read_current_4.9e-07"):
        assert 0 <= runs[name]["equal_shift_sigma"] <= 8
    assert runs["fs_hot_weak_read_current_3.67e-05"]["equal_read_ua"] == pytest.approx(36.7, rel=0.005)
    assert runs["fs_hot_weak_read_current_4.9e-07"]["equal_read_ua"] == pytest.approx(0.49, rel=0.005)
    for name in ("fs_hot_weak_read_current_3.69e-05", "fs_hot_weak_read_current_4.8e-07",
                 "fs_hot_weak_read_current_abc"):
        assert "equal_shift_sigma" not in runs[name], name
