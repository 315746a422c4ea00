"""Read timing of col16 against hand calculations"""

import pytest

from vestile.cells import column

# Figures of the access bench on the extracted col16 at fs_hot, from
#   signoff sim signoff/col16.toml access --corner tt,ss_hot,ff_cold,fs_hot,sf_cold
# on the design values of vestile/cells/column.py
ACCESS_FS_HOT = {
    "swing_mv": 631.3699, "weak_swing_mv": 161.7885, "nominal0_odd_ns": 3.29488, "weak0_odd_ns": 3.38087,
    "margin0_mv": 503.5995, "weak_margin_mv": 33.4996, "margin1_mv": 67.1127,
}

# Worst access at each corner from the same run, the worse of the two
# columns, both values and the word's lone 1s, and the weak-cell read at
# fs_hot
ACCESS_NS = {"tt": 3.12907, "ss_hot": 3.58674, "ff_cold": 2.82859, "fs_hot": 3.42171, "sf_cold": 3.30382}

# The smaller of the read-1 margins at SAE over the five corners (ff_cold),
# and the least margin of the word's lone 1s (column 6 at ff_cold)
LEAST_HIGH_MARGIN_MV = 66.3997
LEAST_LONE_MARGIN_MV = 38.1314

# Level of the even RBL6 at SAE at ff_cold in the same run, in the read of a
# whole word of 1s and in the read of 0x0842, where its neighbours fall to
# about 9 mV (RBL0) before SAE
RBL6_HIGH_MV = {"whole": 1214.1, "lone": 1185.2}

# Decision delay from SAE at half VDD to Q at half VDD, through the SR
# latch, with Q falling, for the margins at SAE of the weak and the nominal
# read of 0, from
#   signoff sim signoff/col16.toml decision --corner fs_hot --at delay_input=0.0335,0.5036
DECISION_FALL_S = {0.0335: 1.7595e-9, 0.5036: 1.5017e-9}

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
    for margin, access in ((0.0335, ACCESS_FS_HOT["weak0_odd_ns"]), (0.5036, ACCESS_FS_HOT["nominal0_odd_ns"])):
        hand = column.T_SAE_S + DECISION_FALL_S[margin]
        print(f"input {margin * 1e3:.1f} mV: t_sae + decision {hand * 1e9:.4f} ns, bench {access} ns")
        assert access == pytest.approx(hand * 1e9, rel=0.06)


def test_margins_at_sense_match_the_decision_runs():
    assert ACCESS_FS_HOT["weak_margin_mv"] == pytest.approx(33.5, abs=0.1)
    assert ACCESS_FS_HOT["margin0_mv"] == pytest.approx(503.6, abs=1)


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
    lift = 16.795e-3
    target = column.VREF_V - column.OFFSET_LIMIT_V - column.DECISION_OVERDRIVE_V - column.SAE_SWING_MARGIN_V
    hand = LOAD_F * (column.PRECHARGE_V + lift - target) / column.WEAK_READ_CURRENT_A
    print(f"hand {hand * 1e9:.4f} ns, bench {column.WEAK_MARGIN_CROSS_S * 1e9} ns")
    assert column.WEAK_MARGIN_CROSS_S == pytest.approx(hand, rel=0.1)


def test_read_budget_closes_with_the_simulated_t_sae():
    total = column.T_SAE_S + column.DECISION_TIME_S + column.EDGES_S
    print(f"t_sae {column.T_SAE_S * 1e9} + decision {column.DECISION_TIME_S * 1e9} + edges "
          f"{column.EDGES_S * 1e9} = {total * 1e9:.4f} ns")
    assert column.READ_TIMING_MARGIN_S == pytest.approx(column.READ_ACCESS_LIMIT_S - total)
    assert column.READ_TIMING_MARGIN_S >= 0.0069e-9

    # every corner's access lies inside the line, which takes the slowest decision
    assert max(ACCESS_NS.values()) * 1e-9 <= total


def test_unread_high_level_stays_above_vref_by_the_overdrive():
    assert LEAST_HIGH_MARGIN_MV * 1e-3 > column.DECISION_OVERDRIVE_V
    assert LEAST_LONE_MARGIN_MV * 1e-3 > column.DECISION_OVERDRIVE_V


def test_fall_of_a_lone_one_is_the_coupling_term():
    # the neighbours are at 0 V by SAE at ff_cold, as the coupling term takes them
    fall = (RBL6_HIGH_MV["whole"] - RBL6_HIGH_MV["lone"]) * 1e-3
    print(f"RBL6 falls {fall * 1e3:.1f} mV, coupling term {column.RBL_COUPLING_V * 1e3:.2f} mV")
    assert fall == pytest.approx(column.RBL_COUPLING_V, rel=0.1)
