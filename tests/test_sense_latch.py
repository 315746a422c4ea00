"""Sense amplifier layout and netlist tests"""

import re
from dataclasses import replace

import pytest
from signoffsim import signoff_sim

from vestile.build import write_build
from vestile.cells.bitcell8t import bitcell8t
from vestile.cells.sense_latch import PORTS, Sizes, sense_latch
from vestile.check.layout import check, format_report
from vestile.tech.sky130 import LAYERS, NFET, PFET


@pytest.fixture(scope="module")
def built():
    return sense_latch()


def devices(spice):
    """Device lines of the subcircuit as name to (d, g, s, b, model, w, l, nf)."""
    found = {}
    for line in spice.splitlines():
        if line.startswith("X"):
            name, d, g, s, b, model, *values = line.split()
            sizes = dict(value.split("=") for value in values)
            found[name[1:]] = (d, g, s, b, model, float(sizes["w"]), float(sizes["l"]), int(sizes["nf"]))
    return found


def test_ports_in_order(built):
    header = built.spice.splitlines()[0]
    print(header)
    assert header == ".subckt sense_latch " + " ".join(PORTS)
    assert PORTS == ["INP", "INN", "SAE", "Q", "QB", "VDD", "VSS"]


def test_input_pair_is_the_chosen_one(built):
    # eight fingers of 1 um by 0.5 um each, chosen in the design review's
    # section Sense amplifier offset; the user's sa_pair keeps its own size
    assert (Sizes().pair_w, Sizes().pair_l, Sizes().pair_nf) == (8.0, 0.5, 8)
    found = devices(built.spice)
    print(found["IN_A"], found["IN_B"])
    assert found["IN_A"] == ("X", "GP", "TAIL", "VSS", NFET, 8.0, 0.5, 8)
    assert found["IN_B"] == ("Y", "GN", "TAIL", "VSS", NFET, 8.0, 0.5, 8)


def test_column_places_the_amplifier_with_the_chosen_pair(built):
    from vestile.cells.col16 import column

    # the small array is drawn by the same code as col16
    spice = column("bitcell8t", 4, 2, "latch", "col4x2").spice
    start = spice.index(".subckt sense_latch ")
    amplifier = spice[start:spice.index(".ends", start)]
    found = devices(amplifier)
    print(found["IN_A"], found["IN_B"])
    assert amplifier.strip() == built.spice[:built.spice.index(".ends")].strip()
    assert found["IN_A"][5:] == found["IN_B"][5:] == (8.0, 0.5, 8)


def test_comparator_and_sr_latch_connections(built):
    found = {name: value[:4] for name, value in devices(built.spice).items() if "DUMMY" not in name}
    expected = {
        "TAIL_A": ("TAIL", "SAE", "VSS", "VSS"), "TAIL_B": ("TAIL", "SAE", "VSS", "VSS"),
        "LN_A": ("ON", "OP", "X", "VSS"), "LN_B": ("OP", "ON", "Y", "VSS"),
        "LP_A": ("ON", "OP", "VDD", "VDD"), "LP_B": ("OP", "ON", "VDD", "VDD"),
        "RXY_A": ("X", "SAE", "VDD", "VDD"), "RXY_B": ("Y", "SAE", "VDD", "VDD"),
        "RO_A": ("ON", "SAE", "VDD", "VDD"), "RO_B": ("OP", "SAE", "VDD", "VDD"),
        # Q = NAND(ON, QB) and QB = NAND(OP, Q)
        "PU1_A": ("Q", "ON", "VDD", "VDD"), "PU2_A": ("Q", "QB", "VDD", "VDD"),
        "PD1_A": ("Q", "QB", "NQ", "VSS"), "PD2_A": ("NQ", "ON", "VSS", "VSS"),
        "PU1_B": ("QB", "OP", "VDD", "VDD"), "PU2_B": ("QB", "Q", "VDD", "VDD"),
        "PD1_B": ("QB", "Q", "NQB", "VSS"), "PD2_B": ("NQB", "OP", "VSS", "VSS"),
        "IN_A": ("X", "GP", "TAIL", "VSS"), "IN_B": ("Y", "GN", "TAIL", "VSS"),
        # input switches on SAE low and hold capacitors on the pair's gates
        "SW_A": ("GP", "SAE", "INP", "VDD"), "SW_B": ("GN", "SAE", "INN", "VDD"),
        "CAP_A": ("VSS", "GN", "VSS", "VSS"), "CAP_B": ("VSS", "GP", "VSS", "VSS"),
    }
    print(f"{len(found)} devices besides dummies")
    assert found == expected


def test_dummies_are_written_as_lvs_drops_them(built):
    dummies = {name: value for name, value in devices(built.spice).items() if "DUMMY" in name}
    print(f"{len(dummies)} dummies")
    assert dummies
    for name, (d, g, s, b, model, w, l, nf) in dummies.items():
        # shorted: both diffusions on one net, gate on the bulk rail, one finger
        assert d == s, name
        assert g == b == ("VDD" if model == PFET else "VSS"), name
        assert nf == 1, name


def test_netlist_and_manifest_list_the_same_devices(built):
    found = devices(built.spice)
    listed = built.manifest["devices"]
    assert set(found) == set(listed)
    for name, (d, g, s, b, model, w, l, nf) in found.items():
        device = listed[name]
        assert device["terminals"] == {"d": d, "g": g, "s": s, "b": b}, name
        assert (device["model"], device["w"], device["l"], device["nf"]) == (model, w, l, nf), name
        assert device["class"] == ("dummy" if "DUMMY" in name else "unmatched" if name.startswith(("TAIL_", "CAP_"))
                                   else "matched"), name


def test_no_multiplier_on_any_device(built):
    assert not re.search(r"\bm=", built.spice)


def test_rings_record_only_their_own_pairs(built):
    rings = {ring["name"]: ring["encloses"] for ring in built.manifest["rings"]}
    print(sorted(rings))
    assert len(rings) == 12
    for name, encloses in rings.items():
        prefix = name[:-len("ring")]
        assert encloses and all(device.startswith(prefix) for device in encloses), name
    assert sorted(rings["IN_ring"]) == ["IN_A", "IN_B", "IN_DUMMY0", "IN_DUMMY1"]


def test_slot_spans_whole_columns(built):
    slot = built.manifest["slot"]
    column = bitcell8t().manifest["pitch_um"][0]
    (x0, y0), (x1, y1) = built.cell.bounding_box()
    print(f"slot {slot}, box ({x0}, {y0}) ({x1}, {y1}), column pitch {column}")
    assert slot["width_um"] == pytest.approx(slot["columns"] * column)
    assert (round(x0, 4), round(y0, 4)) == (0, 0)
    assert (round(x1, 4), round(y1, 4)) == (slot["width_um"], slot["height_um"])


def test_ports_are_labelled_on_metal_in_the_top_cell(built):
    labels = {label.text for label in built.cell.labels}
    print(sorted(labels))
    assert labels == set(PORTS)
    metal = {LAYERS[name][0] for name in ("li", "met1", "met2", "met3")}
    assert all(label.layer in metal for label in built.cell.labels)


def test_pair_too_wide_for_the_slot_is_refused():
    with pytest.raises(ValueError, match="wider than the 2-column slot"):
        sense_latch(replace(Sizes(), latch_p_w=8.0))


def test_finger_under_the_kit_minimum_is_refused():
    with pytest.raises(ValueError, match="under 0.42 um"):
        sense_latch(replace(Sizes(), gate_n_w=1.6))


def test_wrong_kit_is_refused():
    with pytest.raises(ValueError, match="kit 'nokit' is not supported"):
        sense_latch(kit="nokit")


def test_layout_check_proves_every_device_of_the_clean_cell(tmp_path, built):
    write_build(built, tmp_path)
    report = check("sense_latch", tmp_path)
    print(format_report(report))
    assert report.passed
    assert f"{len(built.manifest['devices'])} devices of the manifest" in report.lines[0]
    rings = [line for line in report.lines if line.startswith("pass  ring")]
    assert len(rings) == len(built.manifest["rings"])


def test_sr_latch_holds_q_through_reset(tmp_path):
    runs = signoff_sim(tmp_path, "sense_hold", "--corner", "tt,ss_hot,ff_cold,fs_hot,sf_cold", "-j", "2")
    assert len(runs) == 5
    for corner, found in runs.items():
        print(corner, found)
        # decided and held high, then decided and held low, at full levels
        assert found["q_decided_high"] > 1.08 and found["q_held_high"] > 1.08, corner
        assert found["q_decided_low"] < 0.12 and found["q_held_low"] < 0.12, corner
        assert found["qb_held_low"] > 1.08, corner
