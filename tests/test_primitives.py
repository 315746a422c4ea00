"""Matched primitive tests"""

import re

import pytest
from rowgeometry import gate_centres

from vestile import primitives
from vestile.primitives.examples import EXAMPLES
from vestile.primitives.pattern import PatternError, centred, parse_ratio, place


def diffusion_left(built):
    return min(r.x0 for r in built.canvas.rects if r.layer == "diff")


def test_abba_centroids_match_hand_calculation():
    built = primitives.diff_pair(w=2, l=0.5, nf=4, pattern="ABBA", dummies=1, ring="ptap")
    # sources shared by two conducting fingers take two contact columns
    gates = gate_centres([1, 1, 1, 2, 1, 2, 1, 2, 1, 1, 1], 0.5)
    a = (gates[1] + gates[2] + gates[7] + gates[8]) / 4
    b = sum(gates[3:7]) / 4
    left = diffusion_left(built)
    print(f"hand calculation A {a:.4f} B {b:.4f}, drawn {built.centroids}")
    assert a == pytest.approx(b)
    assert a == pytest.approx((gates[0] + gates[9]) / 2)
    assert built.centroids["A"][0] - left == pytest.approx(a, abs=1e-6)
    assert built.centroids["B"][0] - left == pytest.approx(b, abs=1e-6)
    assert built.centroids["A"][1] == pytest.approx(built.centroids["B"][1], abs=1e-6)


def test_two_row_mirror_centroids_at_array_centre():
    built = primitives.mirror("1:2", w=2, l=1, nf=4, pattern="ABAB", dummies=1)
    assert built.manifest["rows"] == [["A", "B", "B"], ["B", "B", "A"]]
    # each row: dummy, A's unit, B's two units, dummy; sources between two
    # conducting fingers take two contact columns
    gates = gate_centres([1, 1, 1, 2, 1, 2, 1, 1, 1], 1.0)
    a_first = (gates[1] + gates[2]) / 2
    a_second = (gates[5] + gates[6]) / 2
    a = (a_first + a_second) / 2
    centre = (gates[0] + gates[7]) / 2
    left = diffusion_left(built)
    diff_rows = sorted({(r.y0, r.y1) for r in built.canvas.rects if r.layer == "diff"})
    middle = (diff_rows[0][0] + diff_rows[-1][1]) / 2
    print(f"hand calculation A {a:.4f}, centre {centre:.4f}, drawn {built.centroids}")
    assert a == pytest.approx(centre)
    for device in ("A", "B"):
        assert built.centroids[device][0] - left == pytest.approx(centre, abs=1e-6)
        assert built.centroids[device][1] == pytest.approx(middle, abs=1e-6)


@pytest.mark.parametrize("name", sorted(EXAMPLES))
def test_netlist_has_total_width_over_fingers(name):
    built = EXAMPLES[name]()
    lines = [line for line in built.spice.splitlines() if line.startswith("X")]
    drawn = {device: len(boxes) for device, boxes in built.drains.items()}
    for line in lines:
        values = dict(re.findall(r"(\w+)=([\d.]+)", line))
        w, nf = float(values["w"]), int(values["nf"])
        assert w / nf >= 0.42 - 1e-9
        device = line.split()[0][1:]
        if device in built.manifest["devices"]:
            assert built.manifest["devices"][device]["w"] == pytest.approx(w)
            assert built.manifest["devices"][device]["nf"] == nf
    print(name, drawn)
    assert " m=" not in built.spice


@pytest.mark.parametrize("name", sorted(EXAMPLES))
def test_matched_devices_share_centroid(name):
    built = EXAMPLES[name]()
    (ax, ay), (bx, by) = built.centroids["A"], built.centroids["B"]
    print(name, built.centroids)
    assert (ax, ay) == pytest.approx((bx, by), abs=0.0025)


def test_unequal_rows_go_to_two_rows_in_both_orders():
    # A off centre, then B off centre
    assert place("ABAB", {"A": 2, "B": 2}).rows == (("A", "B"), ("B", "A"))
    assert place("BABA", {"A": 2, "B": 2}).rows == (("B", "A"), ("A", "B"))
    assert centred(("A", "B", "B", "A"))
    assert not centred(("A", "B", "A", "B"))
    assert not centred(("B", "A", "B", "A"))


@pytest.mark.parametrize("call, message", [
    (lambda: primitives.diff_pair(nf=3), "even"),
    (lambda: primitives.diff_pair(w=1.66, nf=4), "0.42"),
    (lambda: primitives.diff_pair(l=0.145), "0.15"),
    (lambda: primitives.diff_pair(pattern="ABCA"), "not a device"),
    (lambda: primitives.diff_pair(ring="ntap"), "ptap"),
    (lambda: primitives.diff_pair(ring="nring"), "ptap or ntap"),
    (lambda: primitives.diff_pair(kit="nokit"), "nokit"),
    (lambda: primitives.pair(kind="quad"), "diffpair or cross"),
    (lambda: primitives.mirror("2:0"), "positive"),
    (lambda: primitives.mirror("1:x"), "positive"),
    (lambda: primitives.mirror("0:1"), "positive"),
    (lambda: primitives.mirror("1:2", nf=2, w=1), "common centroid"),
    (lambda: primitives.diff_pair(w=1, nf=2, dummies=1), "no dummies"),
])
def test_bad_input_refused(call, message):
    with pytest.raises(ValueError, match=message):
        call()


def test_refused_pattern_says_what_would_work():
    with pytest.raises(PatternError, match="even number of units"):
        place("ABBA", {"A": 3, "B": 3})
    with pytest.raises(PatternError, match="never places B"):
        place("AAAA", {"A": 2, "B": 2})
    assert parse_ratio("2:4") == (1, 2)


def test_package_draws_the_users_pair_as_written():
    import vestile

    built = vestile.diff_pair(w=2, l=0.5, nf=4, pattern='ABBA', dummies=1, ring='ptap')
    print(built.spice.splitlines()[0], built.centroids)
    assert built.manifest["rings"][0]["kind"] == "ptap"
    assert built.centroids["A"] == built.centroids["B"]


def test_pfet_pair_takes_an_ntap_ring_by_default():
    built = primitives.pair("cross", device="pfet")
    assert built.manifest["rings"][0]["kind"] == "ntap"
    assert built.manifest["ports"][-1] == "VDD"
