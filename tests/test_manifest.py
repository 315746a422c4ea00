"""Manifest union tests"""

import pytest

from vestile.cells.bitcell8t import bitcell8t, bitcell8t_array
from vestile.layout.manifest import union
from vestile.primitives.examples import EXAMPLES

SENSE_NETS = {"DA": "X", "DB": "Y", "GA": "INP", "GB": "INN", "S": "TAIL", "VSS": "VSS"}


@pytest.fixture(scope="module")
def pair():
    return EXAMPLES["sa_pair"]().manifest


def single(gate="G", drain="D", source="S"):
    return {"class": "unmatched", "nf": 1, "terminals": {"d": drain, "g": gate, "s": source, "b": "VSS"}}


def test_devices_are_prefixed_and_their_nets_renamed(pair):
    merged = union("latch", ["X", "Y", "INP", "INN", "TAIL", "VSS"], [(pair, "IN_", SENSE_NETS)])
    print(merged["devices"]["IN_A"])
    assert set(merged["devices"]) == {f"IN_{name}" for name in pair["devices"]}
    assert merged["devices"]["IN_A"]["terminals"] == {"d": "X", "g": "INP", "s": "TAIL", "b": "VSS"}
    assert merged["devices"]["IN_B"]["terminals"] == {"d": "Y", "g": "INN", "s": "TAIL", "b": "VSS"}
    assert merged["devices"]["IN_DUMMY0"]["terminals"]["g"] == "VSS"
    assert merged["internal"] == []
    assert merged["cell"] == "latch"
    assert merged["ports"] == ["X", "Y", "INP", "INN", "TAIL", "VSS"]
    assert merged["grid_um"] == pair["grid_um"]


def test_unnamed_nets_become_prefixed_internal_nets(pair):
    nets = {key: value for key, value in SENSE_NETS.items() if key != "S"}
    merged = union("latch", ["X", "Y", "INP", "INN", "VSS"], [(pair, "IN_", nets)])
    print(merged["internal"])
    assert merged["internal"] == ["IN_S"]
    assert merged["devices"]["IN_A"]["terminals"]["s"] == "IN_S"
    assert merged["devices"]["IN_DUMMY1"]["terminals"]["d"] == "IN_S"


def test_own_internal_nets_become_prefixed_internal_nets():
    cell = bitcell8t().manifest
    merged = union("two", ["VSS"], [(cell, "L_", {"VSS": "VSS"}), (cell, "R_", {"VSS": "VSS"})])
    print(merged["internal"])
    assert "L_N1" in merged["internal"] and "R_N1" in merged["internal"]
    assert merged["devices"]["L_RA"]["terminals"]["s"] == "L_N1"
    assert merged["devices"]["R_RD"]["terminals"]["d"] == "R_N1"


def test_groups_and_rings_keep_their_own_devices(pair):
    merged = union("latch", ["VSS"], [(pair, "IN_", SENSE_NETS), (pair, "LD_", {"VSS": "VSS"})])
    print(merged["groups"], merged["rings"])
    assert merged["groups"] == [{"name": "IN_matched", "devices": ["IN_A", "IN_B"]},
                                {"name": "LD_matched", "devices": ["LD_A", "LD_B"]}]
    assert merged["devices"]["LD_A"]["group"] == "LD_matched"
    rings = {ring["name"]: ring for ring in merged["rings"]}
    assert rings["IN_ring"]["encloses"] == [f"IN_{name}" for name in pair["rings"][0]["encloses"]]
    assert rings["LD_ring"]["encloses"] == [f"LD_{name}" for name in pair["rings"][0]["encloses"]]
    assert rings["IN_ring"]["net"] == "VSS"
    assert rings["IN_ring"]["kind"] == "ptap"


def test_single_devices_join_in_the_parent_nets(pair):
    merged = union("latch", ["X", "VSS"], [(pair, "IN_", SENSE_NETS)],
                   devices={"TAIL_N": single("EN", "TAIL", "VSS")}, internal=["TAIL"])
    print(merged["devices"]["TAIL_N"], merged["internal"])
    assert merged["devices"]["TAIL_N"]["terminals"]["d"] == "TAIL"
    assert merged["internal"] == ["TAIL"]
    assert len(merged["devices"]) == len(pair["devices"]) + 1


def test_map_of_a_net_the_instance_lacks_fails(pair):
    with pytest.raises(ValueError, match="instance IN_ of sa_pair has no net DC"):
        union("latch", [], [(pair, "IN_", {**SENSE_NETS, "DC": "Z"})])


def test_map_of_an_internal_net_fails():
    with pytest.raises(ValueError, match="net N1 is internal to bitcell8t"):
        union("one", [], [(bitcell8t().manifest, "X_", {"N1": "N1"})])


def test_device_placed_twice_fails(pair):
    with pytest.raises(ValueError, match="device IN_A is placed twice"):
        union("latch", [], [(pair, "IN_", SENSE_NETS), (pair, "IN_", SENSE_NETS)])


def test_extra_device_on_a_placed_name_fails(pair):
    with pytest.raises(ValueError, match="device IN_B is placed twice"):
        union("latch", [], [(pair, "IN_", SENSE_NETS)], devices={"IN_B": single()})


@pytest.mark.parametrize("grids", [(0.005, 0.01), (0.01, 0.005)])
def test_instances_on_different_grids_fail(pair, grids):
    first, second = ({**pair, "grid_um": grid} for grid in grids)
    with pytest.raises(ValueError, match="different grids"):
        union("latch", [], [(first, "L_", SENSE_NETS), (second, "R_", SENSE_NETS)])


def test_tile_lists_every_placed_device():
    cell = bitcell8t().manifest
    merged = bitcell8t_array(2, 2).manifest
    print(len(merged["devices"]), merged["internal"])
    assert len(merged["devices"]) == 4 * len(cell["devices"]) == 32
    assert merged["devices"]["X1_0_PG_L"]["terminals"] == {"d": "WBL0", "g": "WWL1", "s": "X1_0_Q", "b": "VSS"}
    assert merged["devices"]["X0_1_RA"]["terminals"] == {"d": "RBL1", "g": "RWL0", "s": "X0_1_N1", "b": "VSS"}
    assert merged["devices"]["X1_1_PU_R"]["terminals"] == {"d": "X1_1_QB", "g": "X1_1_Q", "s": "VDD", "b": "VDD"}
    assert merged["internal"] == [f"X{row}_{col}_{net}" for row in range(2) for col in range(2)
                                  for net in ("Q", "QB", "N1")]
    assert merged["pitch_um"] == cell["pitch_um"]
    assert merged["grid_um"] == cell["grid_um"]
    assert (merged["rows"], merged["cols"]) == (2, 2)
