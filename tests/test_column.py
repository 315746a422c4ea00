"""Column design value tests"""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import gdstk
import pytest
from signoffsim import signoff_sim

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


def test_vref_leaves_offset_and_overdrive_below_the_high_level():
    print(f"H {column.RBL_HIGH_V} V, VREF {column.VREF_V} V, V_od {column.DECISION_OVERDRIVE_V} V")
    assert column.RBL_HIGH_V == pytest.approx(1.2 - 11.317e-3, abs=1e-12)
    assert column.RBL_HIGH_V - column.VREF_V == pytest.approx(column.OFFSET_LIMIT_V + column.DECISION_OVERDRIVE_V)


def test_read_budget_line_closes_with_its_margin():
    # A read of 0 falls from the precharged level past VREF moved 30 mV
    # against it, less the offset limit and V_od: the droop and twice the
    # offset limit and V_od
    swing = column.RBL_DROOP_V + 2 * (column.OFFSET_LIMIT_V + column.DECISION_OVERDRIVE_V)
    assert column.READ_SWING_V == pytest.approx(swing)

    # C dV / I by hand at 103.5 fF, 95.3 mV and 10.22 uA, and the switch's lag
    t_sae = 103.50e-15 * 95.317e-3 / 10.22e-6 + 155.6e-12
    print(f"t_sae {column.T_SAE_ESTIMATE_S * 1e9:.4f} ns (hand {t_sae * 1e9:.4f} ns), "
          f"decision {column.DECISION_TIME_S * 1e9} ns, edges {column.EDGES_S * 1e9} ns, "
          f"margin {column.READ_BUDGET_MARGIN_S * 1e9:.4f} ns")
    assert column.T_SAE_ESTIMATE_S == pytest.approx(t_sae, rel=1e-3)
    total = column.T_SAE_ESTIMATE_S + column.DECISION_TIME_S + column.EDGES_S
    assert column.READ_BUDGET_MARGIN_S == pytest.approx(column.READ_ACCESS_LIMIT_S - total)

    # the margin written in the design review, section Read budget
    assert column.READ_BUDGET_MARGIN_S >= 0.55e-9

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
    assert len(re.findall(r"^\.param ", text, re.M)) == 9
    assert parameters(text) == pytest.approx({
        "vref": column.VREF_V, "vod": column.DECISION_OVERDRIVE_V, "sense_offset_limit": column.OFFSET_LIMIT_V,
        "decision_window": column.DECISION_WINDOW_S, "rbl_cap": column.RBL_CAP_F,
        "input_load": column.INPUT_LOAD_F, "read_swing": column.READ_SWING_V,
        "weak_read_current": column.WEAK_READ_CURRENT_A, "weak_rwl": column.WEAK_RWL_V}, rel=1e-9)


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


def test_high_level_is_that_of_the_droop_bench(tmp_path):
    runs = signoff_sim(tmp_path, "review_rbl_droop", "--corner", "ss_hot")
    found = runs["ss_hot"]

    # the precharged level is the corner's 1.2 V supply less its drop
    precharged = 1.2 - found["precharge_drop_mv"] * 1e-3
    high = precharged - max(found["droop_1ns_mv"], found["droop_2ns_mv"]) * 1e-3
    print(f"H {high} V from {found}")
    assert precharged == pytest.approx(column.PRECHARGE_V, abs=1e-6)
    assert high == pytest.approx(column.RBL_HIGH_V, abs=1e-6)
