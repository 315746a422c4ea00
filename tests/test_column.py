"""Column design value tests"""

import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest
from signoffsim import pointed_config, signoff_sim

from vestile import cells
from vestile.cells import column
from vestile.cells.base import Built
from vestile.cli import main
from vestile.measure.stats import mean_and_sigma

ROOT = Path(__file__).parent.parent


def stub_cell(name="stub", manifest=None):
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, 0), (0.5, 0.5), layer=68, datatype=20))
    spice = f".subckt {name} a b\nR1 a b 1k\n.ends {name}\n"
    return Built(name=name, cell=cell, spice=spice, manifest=manifest or {"cell": name})


def parameters(text):
    return {name: float(value) for name, value in re.findall(r"^\.param (\w+)=(\S+)$", text, re.M)}


def test_vref_leaves_coupling_offset_and_overdrive_below_the_high_level():
    print(f"H {column.RBL_HIGH_V} V, VREF {column.VREF_V} V, coupling {column.RBL_COUPLING_V} V, "
          f"V_od {column.DECISION_OVERDRIVE_V} V")
    assert column.RBL_HIGH_V == pytest.approx(1.2 - 11.946e-3, abs=1e-12)
    assert column.RBL_HIGH_V - column.VREF_V == pytest.approx(
        column.RBL_COUPLING_V + column.OFFSET_LIMIT_V + column.DECISION_OVERDRIVE_V)


def test_read_budget_line_closes_with_its_margin():
    # A read of 0 falls from the precharged level past VREF moved 30 mV
    # against it, less the offset limit and V_od: the droop, the coupling and
    # twice the offset limit and V_od
    swing = column.RBL_DROOP_V + column.RBL_COUPLING_V + 2 * (column.OFFSET_LIMIT_V + column.DECISION_OVERDRIVE_V)
    assert column.READ_SWING_V == pytest.approx(swing)

    # C dV / I by hand at 104.8 fF, 126.0 mV and 10.22 uA, and the switch's lag
    t_sae = 104.78e-15 * 125.98e-3 / 10.22e-6 + 162.47e-12
    print(f"t_sae {column.T_SAE_ESTIMATE_S * 1e9:.4f} ns (hand {t_sae * 1e9:.4f} ns), "
          f"decision {column.DECISION_TIME_S * 1e9} ns, edges {column.EDGES_S * 1e9} ns, "
          f"margin {column.READ_BUDGET_MARGIN_S * 1e9:.4f} ns")
    assert column.T_SAE_ESTIMATE_S == pytest.approx(t_sae, rel=1e-3)
    total = column.T_SAE_ESTIMATE_S + column.DECISION_TIME_S + column.EDGES_S
    assert column.READ_BUDGET_MARGIN_S == pytest.approx(column.READ_ACCESS_LIMIT_S - total)

    # the margin written in the design review, section Read budget
    assert column.READ_BUDGET_MARGIN_S >= 0.19e-9

    # the decision time at V_od fits in the window that sets V_od
    assert column.DECISION_TIME_S <= column.DECISION_WINDOW_S


def test_weak_read_current_is_that_of_the_mismatch_run(tmp_path):
    runs = signoff_sim(tmp_path, "read_current", "--corner", "fs_hot", "--samples", "40", "-j", "4")
    values = [run["read_ua"] for name, run in runs.items() if "_sample_" in name]
    mean, sigma = mean_and_sigma(values)
    print(f"{len(values)} samples, mean {mean:.4f} uA, sigma {sigma:.4f} uA, mean - 6 sigma {mean - 6 * sigma:.4f} uA")
    assert len(values) == 40
    assert (mean - 6 * sigma) * 1e-6 == pytest.approx(column.WEAK_READ_CURRENT_A, abs=0.005e-6)


def test_input_load_and_switch_lag_are_those_of_the_small_signal_run(tmp_path):
    found = signoff_sim(tmp_path, "input_load_ac", "--corner", "fs_hot")["fs_hot"]
    print(found)
    assert found["load_ff"] * 1e-15 == pytest.approx(column.INPUT_LOAD_F, rel=1e-3)
    assert found["tau_ps"] * 1e-12 == pytest.approx(column.INPUT_SWITCH_TAU_S, rel=1e-3)


def test_decision_time_and_overdrive_are_those_of_the_worst_corners(tmp_path):
    # ss_hot decides slowest and needs the most overdrive with sf_cold
    vod_mv = column.DECISION_OVERDRIVE_V * 1000
    runs = signoff_sim(tmp_path, "decision", "--corner", "ss_hot,sf_cold", "--at", f"delay_input={vod_mv / 1000:g}",
                       "-j", "2")
    print(runs)
    assert len(runs) == 2
    slowest = max(run["delay_ps"] for run in runs.values())
    worst = max(run["vod_mv"] for run in runs.values())
    assert slowest * 1e-12 == pytest.approx(column.DECISION_TIME_S, abs=1e-12)

    # V_od is the worst overdrive rounded up to whole mV
    assert vod_mv - 1 < worst <= vod_mv


def test_read_access_limit_is_the_locked_row():
    limits = tomllib.loads((ROOT / "signoff" / "col16.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "read_access")
    print(row)
    assert (row["max"], row["unit"]) == (4, "ns")
    assert column.READ_ACCESS_LIMIT_S == pytest.approx(row["max"] * 1e-9)


def test_offset_limit_is_the_locked_row():
    limits = tomllib.loads((ROOT / "signoff" / "col16.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "sense_offset")
    print(row)
    assert row["unit"] == "mV"
    assert row["max"] * 1e-3 == pytest.approx(column.OFFSET_LIMIT_V)
    assert row["min"] == -row["max"]


def test_spice_holds_every_value_once():
    text = column.spice()
    print(text)
    assert text.splitlines()[0] == column.HEADER
    assert "vestile build" in column.HEADER and "vestile/cells/column.py" in column.HEADER
    assert len(re.findall(r"^\.param ", text, re.M)) == 16
    assert parameters(text) == pytest.approx({
        "vref": column.VREF_V, "vod": column.DECISION_OVERDRIVE_V, "sense_offset_limit": column.OFFSET_LIMIT_V,
        "decision_window": column.DECISION_WINDOW_S, "rbl_cap": column.RBL_CAP_F,
        "input_load": column.INPUT_LOAD_F, "read_swing": column.READ_SWING_V,
        "weak_read_current": column.WEAK_READ_CURRENT_A, "weak_rwl": column.WEAK_RWL_V,
        "t_sae": column.T_SAE_S, "sae_swing_margin": column.SAE_SWING_MARGIN_V,
        "t_wp": column.WRITE_PULSE_S, "t_write_setup": column.WRITE_SETUP_S, "t_write_hold": column.WRITE_HOLD_S,
        "t_write_recovery": column.WRITE_RECOVERY_S, "t_read_precharge": column.READ_PRECHARGE_S}, rel=1e-9)


def test_built_column_file_carries_the_write_timing():
    path = ROOT / "build" / "spice" / "column.spice"
    assert path.is_file(), "run vestile build first"
    found = parameters(path.read_text())
    print({name: found.get(name) for name in ("t_wp", "t_write_setup", "t_write_hold")})
    assert found["t_wp"] == pytest.approx(column.WRITE_PULSE_S, rel=1e-9)
    assert found["t_write_setup"] == pytest.approx(column.WRITE_SETUP_S, rel=1e-9)
    assert found["t_write_hold"] == pytest.approx(column.WRITE_HOLD_S, rel=1e-9)


def test_build_writes_the_column_file(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(cells, "CELLS", {"stub": stub_cell})
    monkeypatch.setattr(cells, "examples", lambda: {})
    root = tmp_path / "out"
    assert main(["build", "--root", str(root)]) == 0
    assert (root / "spice" / "column.spice").read_text() == column.spice()


def test_failed_build_writes_no_column_file(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(cells, "CELLS", {"stub": stub_cell,
                                         "unsaved": lambda: stub_cell("unsaved", manifest={"grid": object()})})
    monkeypatch.setattr(cells, "examples", lambda: {})
    root = tmp_path / "out"
    assert main(["build", "--root", str(root)]) != 0
    assert not root.exists() or not list(root.rglob("*"))


def test_benches_take_vref_from_the_generated_file():
    config = tomllib.loads((ROOT / "signoff" / "col16.toml").read_text())
    assert config["spice"]["include"] == ["build/spice/column.spice"]

    # check no deck keeps a second copy of a generated value
    names = set(parameters(column.spice()))
    for deck in sorted([*ROOT.glob("benches/*.sp"), *ROOT.glob("tests/cases/*.sp")]):
        defined = names & set(re.findall(r"^\.param (\w+)=", deck.read_text(), re.M | re.I))
        print(f"{deck.relative_to(ROOT)}: {sorted(defined) or 'none'}")
        assert not defined, f"{deck} defines {defined}"


def extracted(cell):
    """The text of a cell's netlist from signoff extract."""
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    assert (ROOT / "build" / "gds" / f"{cell}.gds").is_file(), "run vestile build first"
    print(f"signoff extract signoff/col16.toml {cell}")
    result = subprocess.run([signoff, "extract", "signoff/col16.toml", cell], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    return (ROOT / "build" / "extracted" / f"{cell}.spice").read_text()


def wiring(netlist, net):
    """The sum of every capacitor with one terminal on a piece of `net`, and their count."""
    pieces = re.compile(re.escape(net) + r"(__.*)?")
    total, count = 0.0, 0
    for line in netlist.splitlines():
        fields = line.split()
        if line[:1] in "Cc" and len(fields) == 4:
            if bool(pieces.fullmatch(fields[1])) != bool(pieces.fullmatch(fields[2])):
                total += float(fields[3])
                count += 1
    return total, count


def test_rbl_capacitance_is_that_of_the_extracted_cell():
    total, count = wiring(extracted("bitcell8t"), "RBL")
    print(f"{count} capacitors, {total:.6g} F per cell")
    assert count > 0
    assert total == pytest.approx(column.RBL_CELL_CAP_F, rel=1e-4)


def test_rbl_load_is_that_of_the_heaviest_extracted_bitline(tmp_path):
    # the wiring of every read bitline of col16, the odd ones the heavier
    netlist = extracted("col16")
    loads = {n: wiring(netlist, f"rbl{n}")[0] for n in range(16)}
    print({n: f"{load * 1e15:.2f} fF" for n, load in loads.items()})
    assert max(loads.values()) == pytest.approx(column.RBL_WIRING_F, rel=1e-3)
    assert max(loads[n] for n in range(0, 16, 2)) < min(loads[n] for n in range(1, 16, 2))

    # the devices of sixteen cells and the precharge, at their largest corner
    runs = signoff_sim(tmp_path, "rbl_load", "--corner", "tt,ss_hot,ff_cold,fs_hot,sf_cold")
    cell = max(max(run["cell_zero_ff"], run["cell_one_ff"]) for run in runs.values()) * 1e-15
    precharge = max(run["precharge_ff"] for run in runs.values()) * 1e-15
    precharge_wiring, _ = wiring(extracted("precharge"), "RBL")
    print(f"cell {cell:.4g} F, precharge {precharge:.4g} F with {precharge_wiring:.4g} F of wiring")
    assert cell - column.RBL_CELL_CAP_F == pytest.approx(column.RBL_CELL_DEVICE_F, rel=1e-3)
    assert precharge - precharge_wiring == pytest.approx(column.RBL_PRECHARGE_DEVICE_F, rel=1e-2)
    assert column.RBL_CAP_F == pytest.approx(
        column.RBL_WIRING_F + column.ROWS * column.RBL_CELL_DEVICE_F + column.RBL_PRECHARGE_DEVICE_F)


def test_coupling_term_is_that_of_the_extracted_column(tmp_path):
    netlist = tmp_path / "col16.spice"
    netlist.write_text(extracted("col16"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "rbl_coupling.py"), str(netlist)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    worst = re.search(r"^worst column (\d+): .* droop_mv = (\S+)$", result.stdout, re.M)
    assert worst, "no worst column line"
    assert float(worst.group(2)) * 1e-3 == pytest.approx(column.RBL_COUPLING_V, rel=1e-4)

    # the lighter even bitlines fall furthest
    assert int(worst.group(1)) % 2 == 0


def test_high_level_is_that_of_the_droop_bench(tmp_path):
    runs = signoff_sim(tmp_path, "review_rbl_droop", "--corner", "ss_hot")
    found = runs["ss_hot"]

    # the precharged level is the corner's 1.2 V supply less its drop
    precharged = 1.2 - found["precharge_drop_mv"] * 1e-3
    high = precharged - max(found["droop_1ns_mv"], found["droop_2ns_mv"]) * 1e-3
    print(f"H {high} V from {found}")
    assert precharged == pytest.approx(column.PRECHARGE_V, abs=1e-6)
    assert high == pytest.approx(column.RBL_HIGH_V, abs=1e-6)


# Figures of the write runs that vestile/cells/column.py names, by corner
SHORTEST_PULSE_PS = {"tt": 89.0625, "ss_hot": 105.078, "ff_cold": 74.2187, "fs_hot": 107.422, "sf_cold": 79.2969}
WE_BITLINE_FALL_PS = {"tt": 142.66, "ss_hot": 179.146, "ff_cold": 92.748, "fs_hot": 177.107, "sf_cold": 115.228}
DATA_BITLINE_FALL_PS = {"tt": 512.293, "ss_hot": 565.024, "ff_cold": 474.386, "fs_hot": 449.406, "sf_cold": 961.997}


def test_write_pulse_has_its_margin_over_the_slowest_corner():
    slowest = max(SHORTEST_PULSE_PS, key=SHORTEST_PULSE_PS.get)
    print(f"slowest {slowest} {SHORTEST_PULSE_PS[slowest]} ps, t_wp {column.WRITE_PULSE_S * 1e12:.1f} ps, "
          f"weak cell {column.WEAK_WRITE_PULSE_S * 1e12:.2f} ps")
    assert slowest == "fs_hot"
    assert column.SHORTEST_WRITE_PULSE_S == pytest.approx(SHORTEST_PULSE_PS["fs_hot"] * 1e-12, rel=1e-6)

    # three times the nominal figure, and still above the weak cell's
    assert column.WRITE_PULSE_MARGIN >= 3
    assert column.WRITE_PULSE_S >= column.WRITE_PULSE_MARGIN * column.SHORTEST_WRITE_PULSE_S
    assert column.WRITE_PULSE_S - column.WRITE_PULSE_MARGIN * column.SHORTEST_WRITE_PULSE_S < 10e-12
    assert column.SHORTEST_WRITE_PULSE_S < column.WEAK_WRITE_PULSE_S
    assert column.WRITE_PULSE_S >= 2 * column.WEAK_WRITE_PULSE_S


def test_write_setup_covers_the_slowest_bitline_fall():
    print(f"setup {column.WRITE_SETUP_S * 1e12:.0f} ps, fall {max(DATA_BITLINE_FALL_PS.values())} ps "
          f"with D, {max(WE_BITLINE_FALL_PS.values())} ps after D")
    assert column.BITLINE_FALL_S == pytest.approx(max(DATA_BITLINE_FALL_PS.values()) * 1e-12, rel=1e-6)
    assert column.WE_BITLINE_FALL_S == pytest.approx(max(WE_BITLINE_FALL_PS.values()) * 1e-12, rel=1e-6)

    # D through the driver's inverter is the slower path at every corner
    assert all(DATA_BITLINE_FALL_PS[corner] > WE_BITLINE_FALL_PS[corner] for corner in WE_BITLINE_FALL_PS)
    assert column.WRITE_SETUP_MARGIN >= 1.5
    assert column.WRITE_SETUP_S >= column.WRITE_SETUP_MARGIN * column.BITLINE_FALL_S


def test_write_hold_covers_the_word_line_fall():
    print(f"hold {column.WRITE_HOLD_S * 1e12:.0f} ps, WWL edge {column.WORD_LINE_EDGE_S * 1e12:.0f} ps")
    assert column.WORD_LINE_EDGE_S > 0
    assert column.WRITE_HOLD_S >= 2 * column.WORD_LINE_EDGE_S


def write_pulse_estimate(found, edge):
    """Shortest write pulse at 50% of VDD by hand, from the figures of tests/cases/write_currents.sp."""
    supply = 1.2
    trip = found["trip_v"]
    load = found["node_ff"] * 1e-15

    # Q falls from VDD to the trip point through the pass gate against the pull-up
    fall = [found[f"pass_{point}_ua"] - found[f"pull_{point}_ua"] for point in ("top", "middle", "trip")]
    fall_current = (fall[0] + 4 * fall[1] + fall[2]) / 6 * 1e-6
    fall_time = load * (supply - trip) / fall_current

    # QB then rises to the trip point through the other pass gate and its pull-up
    rise = [found[f"raise_{point}_ua"] + found[f"pull_{point}_ua"] for point in ("bottom", "half", "trip")]
    rise_current = (rise[0] + 4 * rise[1] + rise[2]) / 6 * 1e-6
    rise_time = load * trip / rise_current

    # each word-line edge gives a fraction of its length at full current
    return fall_time + rise_time + edge * (1 - 2 * found["edge_fraction"])


def test_write_pulse_estimate_by_hand():
    found = {"trip_v": 0.65909, "node_ff": 3.9493, "edge_fraction": 0.1534,
             "pass_top_ua": 115.29, "pull_top_ua": 0.0, "pass_middle_ua": 107.86, "pull_middle_ua": 13.622,
             "pass_trip_ua": 99.791, "pull_trip_ua": 21.004, "pull_bottom_ua": 25.955, "pull_half_ua": 24.162,
             "raise_bottom_ua": 115.29, "raise_half_ua": 8.4986, "raise_trip_ua": 0.0051}
    estimate = write_pulse_estimate(found, 50e-12)
    print(f"estimate {estimate * 1e12:.2f} ps")
    assert estimate == pytest.approx(110.4e-12, abs=0.1e-12)

    # a missing figure fails
    del found["raise_half_ua"]
    with pytest.raises(KeyError):
        write_pulse_estimate(found, 50e-12)


def test_write_pulse_estimate_agrees_with_the_bench(tmp_path):
    found = signoff_sim(tmp_path, "write_currents", "--corner", "fs_hot")["fs_hot"]
    estimate = write_pulse_estimate(found, column.WORD_LINE_EDGE_S)
    ratio = estimate / column.SHORTEST_WRITE_PULSE_S
    print(f"{found}\nestimate {estimate * 1e12:.2f} ps, bench {column.SHORTEST_WRITE_PULSE_S * 1e12:.2f} ps, "
          f"ratio {ratio:.3f}")

    # the figures of the design review, section Write timing
    assert found["trip_v"] == pytest.approx(0.65909, abs=1e-4)
    assert found["node_ff"] == pytest.approx(3.9493, rel=1e-3)
    assert estimate == pytest.approx(110.4e-12, abs=0.5e-12)

    # near enough that an error of a factor of 2 in either would show
    assert 1 / 1.5 < ratio < 1.5


def ideal_column_config(tmp_path, **values):
    """A configuration whose col16 is tests/cases/ideal_col16 with some of its parameters changed."""
    text = (ROOT / "tests" / "cases" / "ideal_col16" / "col16.spice").read_text()
    for name, value in values.items():
        line = re.search(rf"^\.param {name}=\S+$", text, re.M)
        assert line, f"the ideal col16 has no parameter {name}"
        text = text.replace(line.group(0), f".param {name}={value}")
    folder = tmp_path / "_".join(f"{name}_{value}" for name, value in values.items()) if values else tmp_path / "ideal"
    folder.mkdir()
    (folder / "col16.spice").write_text(text)
    return str(pointed_config(folder / "ideal_col16.toml", schematic=folder))


def ideal_run(tmp_path, **values):
    return signoff_sim(tmp_path, "write_pulse", "--corner", "tt", "--schematic", "-j", "1",
                       config=ideal_column_config(tmp_path, **values))["tt"]


def test_write_pulse_bench_on_an_ideal_column(tmp_path):
    # the shortest pulse is cell_tau ln 2 and the fall 10 kohm x 20 fF x ln 10
    found = ideal_run(tmp_path)
    print(found)
    assert found["shortest_pulse_ps"] == pytest.approx(200 * math.log(2), rel=0.02)
    assert found["bitline_fall_ps"] == pytest.approx(200 * math.log(10), rel=0.02)
    assert found["design_bitline_fall_ps"] == pytest.approx(200 * math.log(10), rel=0.02)
    assert found["design_write_ok"] == 1


@pytest.mark.parametrize("heavier", ["wbl3_cap", "wblb4_cap"])
def test_write_pulse_bench_takes_the_slowest_bitline_of_either_kind(tmp_path, heavier):
    # a heavier WBL in an odd column, or a heavier WBLB in an even column
    found = ideal_run(tmp_path, **{heavier: "30f"})
    print(found)
    assert found["bitline_fall_ps"] == pytest.approx(300 * math.log(10), rel=0.02)
    assert found["design_bitline_fall_ps"] == pytest.approx(300 * math.log(10), rel=0.02)


@pytest.mark.parametrize("needed, written", [(0.95, 1), (1.05, 0)])
def test_write_pulse_bench_judges_the_design_pulse(tmp_path, needed, written):
    # cells that need 5% less and 5% more than t_wp
    found = ideal_run(tmp_path, cell_tau=f"{column.WRITE_PULSE_S * needed / math.log(2):.4g}")
    print(found)
    assert found["design_write_ok"] == written
    assert found["shortest_pulse_ps"] == pytest.approx(column.WRITE_PULSE_S * needed * 1e12, rel=0.02)


def test_write_pulse_bench_prints_no_pulse_past_its_bracket(tmp_path):
    # a cell that needs 693 ps, past the widest trial of 400 ps
    found = ideal_run(tmp_path, cell_tau="1n")
    print(found)
    assert found["widest_written"] == 0
    assert "shortest_pulse_ps" not in found


def test_write_pulse_bench_fails_without_the_storage_nodes(tmp_path):
    folder = tmp_path / "renamed"
    folder.mkdir()
    text = (ROOT / "tests" / "cases" / "ideal_col16" / "col16.spice").read_text()
    (folder / "col16.spice").write_text(text.replace("x15_", "row15_"))
    config = str(pointed_config(folder / "ideal_col16.toml", schematic=folder))
    print(f"signoff sim {config} write_pulse --corner tt --schematic")
    result = subprocess.run(["signoff", "sim", config, "write_pulse", "--corner", "tt", "--schematic",
                             "--out", str(tmp_path / "out"), "-j", "1"], cwd=ROOT, capture_output=True, text=True,
                            timeout=300)
    print(result.stdout)
    assert result.returncode != 0
    assert "Error" in result.stdout
