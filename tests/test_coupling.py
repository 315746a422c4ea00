"""Read bitline coupling"""

import subprocess
import sys
from pathlib import Path

import pytest

from vestile.measure import MeasureError
from vestile.measure.coupling import droops, read_couplings, worst_column

ROOT = Path(__file__).parent.parent

NETLIST = """* col16 extracted
.subckt col16 rbl0 rbl1 vss
Cw0 rbl0 VSS 2e-15
Cw1 RBL0 rbl1 0.5e-15
cw2 rbl1 vss 3e-15
Cw3 XSA1_GP rbl0 0.25e-15
Cw4 xsa1_gp vss 4e-15
Cw5 rbl0 xsa0_gp 1e-15
M0 rbl0 rwl15 vss vss nfet w=1 l=0.15
.ends
"""


def netlist(tmp_path, text=NETLIST):
    path = tmp_path / "col16.spice"
    path.write_text(text)
    return path


def test_wiring_is_every_capacitor_on_each_rbl(tmp_path):
    wiring, _ = read_couplings(netlist(tmp_path))
    print("wiring", wiring)
    assert wiring == pytest.approx({0: 3.75e-15, 1: 3.5e-15})


def test_coupling_joins_rbl_and_held_node_of_other_columns(tmp_path):
    _, coupling = read_couplings(netlist(tmp_path))
    # rbl0 to rbl1 and to xsa1_gp; rbl0 to xsa0_gp is column 0's own
    assert coupling == pytest.approx({0: 0.75e-15, 1: 0.75e-15})


def test_case_of_node_names_does_not_matter(tmp_path):
    upper = read_couplings(netlist(tmp_path, NETLIST.upper()))
    lower = read_couplings(netlist(tmp_path, NETLIST.lower()))
    assert upper == lower == read_couplings(netlist(tmp_path))

def test_droop_is_the_coupled_share_of_the_supply(tmp_path):
    wiring, coupling = read_couplings(netlist(tmp_path))
    droop = droops(wiring, coupling, load=10e-15, supply=1.2)
    assert droop[0] == pytest.approx(0.75 / 13.75 * 1.2)
    assert droop[1] == pytest.approx(0.75 / 13.5 * 1.2)


@pytest.mark.parametrize("values, column", [({0: 1.0, 1: 2.0}, 1), ({0: 2.0, 1: 1.0}, 0),
                                            ({3: 2.0, 1: 2.0, 2: 1.0}, 1)])
def test_worst_column_takes_the_larger_and_the_lower_on_a_tie(values, column):
    assert worst_column(values) == column


def test_worst_column_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst_column({})


def test_netlist_without_an_rbl_capacitor_fails(tmp_path):
    with pytest.raises(MeasureError, match="no capacitor on a read bitline"):
        read_couplings(netlist(tmp_path, "Cw0 xsa0_gp vss 1e-15\nCw1 rbl vss 1e-15\n"))


@pytest.mark.parametrize("value", ["1.2fF", "nan", "-1e-15"])
def test_garbled_capacitance_fails(tmp_path, value):
    with pytest.raises(MeasureError, match="not a capacitance"):
        read_couplings(netlist(tmp_path, NETLIST.replace("0.5e-15", value)))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_couplings(tmp_path / "absent.spice")


@pytest.mark.parametrize("load, supply", [(0, 1.2), (10e-15, 0)])
def test_zero_load_or_supply_fails(tmp_path, load, supply):
    wiring, coupling = read_couplings(netlist(tmp_path))
    with pytest.raises(MeasureError, match="must be positive"):
        droops(wiring, coupling, load, supply)


def run_script(path):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "rbl_coupling.py"), str(path)], cwd=ROOT,
                          capture_output=True, text=True)


def test_script_prints_the_worst_column(tmp_path):
    result = run_script(netlist(tmp_path))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    # equal coupling, so the lighter wiring of column 1 droops further
    assert "worst column 1: coupling_ff = 0.7500, wiring_ff = 3.5000" in result.stdout


def test_script_fails_on_a_missing_netlist(tmp_path):
    result = run_script(tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "rbl_coupling:" in result.stderr
