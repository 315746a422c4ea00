"""Read timing of col16 against hand calculations"""

import pytest

from vestile.cells import column

# Figures of the access bench on the extracted col16 at fs_hot, from
#   signoff sim signoff/col16.toml access --corner tt,ss_hot,ff_cold,fs_hot,sf_cold
# on the design values of vestile/cells/column.py
ACCESS_FS_HOT = {
    "swing_mv": 483.59, "weak_swing_mv": 124.2, "nominal0_odd_ns": 2.8515, "weak0_odd_ns": 3.0144,
    "margin0_mv": 385.43, "weak_margin_mv": 25.55, "margin1_mv": 37.173,
}

# Worst access at each corner from the same run, the worse of the two
# columns and both values, and the weak-cell read at fs_hot
ACCESS_NS = {"tt": 2.6917, "ss_hot": 3.138, "ff_cold": 2.3926, "fs_hot": 3.0144, "sf_cold": 2.8105}

# The smaller of the read-1 margins at SAE over the five corners (ff_cold)
LEAST_HIGH_MARGIN_MV = 36.256

# Decision delay from SAE at half VDD to Q at half VDD, through the SR
# latch, with Q falling, for the margins at SAE of the weak and the nominal
# read of 0, from
#   signoff sim signoff/col16.toml decision --corner fs_hot --at delay_input=0.0256,0.386
DECISION_FALL_S = {0.0256: 1.756e-9, 0.386: 1.4579e-9}

# Read current at RBL = VDD with RWL at VDD, nominal at fs_hot (bitcell
# datasheet, section Read current under mismatch)
NOMINAL_READ_A = 34.67e-6

# SAE starts to rise half an edge before its 50% point, and the swing is
# taken at 5% of it
SWING_SAMPLE_S = column.T_SAE_S - 25e-12 + 0.05 * 50e-12
LOAD_F = column.RBL_CAP_F + column.INPUT_LOAD_F


def test_swing_at_sense_is_current_times_time_over_capacitance():
    nominal = NOMINAL_READ_A * SWING_SAMPLE_S / LOAD_F
    weak = column.WEAK_READ_CURRENT_A * SWING_SAMPLE_S / LOAD_F
    print(f"nominal {nominal * 1e3:.1f} mV against {ACCESS_FS_HOT['swing_mv']} mV, "
          f"weak {weak * 1e3:.1f} mV against {ACCESS_FS_HOT['weak_swing_mv']} mV")
    assert ACCESS_FS_HOT["swing_mv"] == pytest.approx(nominal * 1e3, rel=0.2)
    assert ACCESS_FS_HOT["weak_swing_mv"] == pytest.approx(weak * 1e3, rel=0.05)


def test_access_is_sense_delay_plus_decision_and_latch():
    for margin, access in ((0.0256, ACCESS_FS_HOT["weak0_odd_ns"]), (0.386, ACCESS_FS_HOT["nominal0_odd_ns"])):
        hand = column.T_SAE_S + DECISION_FALL_S[margin]
        print(f"input {margin * 1e3:.1f} mV: t_sae + decision {hand * 1e9:.4f} ns, bench {access} ns")
        assert access == pytest.approx(hand * 1e9, rel=0.06)


def test_margins_at_sense_match_the_decision_runs():
    assert ACCESS_FS_HOT["weak_margin_mv"] == pytest.approx(25.6, abs=0.1)
    assert ACCESS_FS_HOT["margin0_mv"] == pytest.approx(386, abs=1)


def test_t_sae_is_the_weak_crossing_with_its_margin():
    print(f"weak cell past the margin at {column.WEAK_MARGIN_CROSS_S * 1e9} ns, t_sae {column.T_SAE_S * 1e9} ns")
    assert column.WEAK_MARGIN_CROSS_S <= column.T_SAE_S < column.WEAK_MARGIN_CROSS_S + 10e-12
    assert column.SAE_SWING_MARGIN_V == pytest.approx(0.2 * column.READ_SWING_V)

    # the margin covers the lag of GP behind RBL at the weak cell's slope
    slope = column.WEAK_READ_CURRENT_A / LOAD_F
    assert column.SAE_SWING_MARGIN_V > slope * column.INPUT_SWITCH_TAU_S


def test_t_sae_by_hand_from_the_released_level():
    # from VDD plus the lift at release to VREF less the offset limit, V_od
    # and the margin, at the weak current on the whole load
    lift = 16.753e-3
    target = column.VREF_V - column.OFFSET_LIMIT_V - column.DECISION_OVERDRIVE_V - column.SAE_SWING_MARGIN_V
    hand = LOAD_F * (column.PRECHARGE_V + lift - target) / column.WEAK_READ_CURRENT_A
    print(f"hand {hand * 1e9:.4f} ns, bench {column.WEAK_MARGIN_CROSS_S * 1e9} ns")
    assert column.WEAK_MARGIN_CROSS_S == pytest.approx(hand, rel=0.1)


def test_read_budget_closes_with_the_simulated_t_sae():
    total = column.T_SAE_S + column.DECISION_TIME_S + column.EDGES_S
    print(f"t_sae {column.T_SAE_S * 1e9} + decision {column.DECISION_TIME_S * 1e9} + edges "
          f"{column.EDGES_S * 1e9} = {total * 1e9:.4f} ns")
    assert column.READ_TIMING_MARGIN_S == pytest.approx(column.READ_ACCESS_LIMIT_S - total)
    assert column.READ_TIMING_MARGIN_S >= 0.41e-9

    # every corner's access lies inside the line, which takes the slowest decision
    assert max(ACCESS_NS.values()) * 1e-9 <= total


def test_unread_high_level_stays_above_vref_by_the_overdrive():
    assert LEAST_HIGH_MARGIN_MV * 1e-3 > column.DECISION_OVERDRIVE_V
