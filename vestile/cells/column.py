"""Column design values"""

# High level H of RBL at ss_hot: the precharged level less the larger of the
# two droops, with the read cell's N1 discharged. Both from
#   signoff sim signoff/col16.toml review_rbl_droop --corner ss_hot
# which printed before = 1.2 and droop_2ns_mv = 11.946 (droop_1ns_mv = 10.449).
PRECHARGE_V = 1.2
RBL_DROOP_V = 11.946e-3
RBL_HIGH_V = PRECHARGE_V - RBL_DROOP_V

# Limit of the sense_offset row in signoff/col16.limits.toml
OFFSET_LIMIT_V = 30e-3

# Decision window, from SAE at half VDD to Q at its full level (0.9 or 0.1
# VDD), which benches/decision.sp uses for vod_mv. The read budget below
# leaves about 2.8 ns for it, and 2.5 ns is the shortest window tried at which
# V_od stays near 10 mV. On the amplifier as drawn, with VREF at 1.1387 V and
# INP on 59.1 fF (RBL_CAP_F on the shorter amplifier), the runs
#   .venv/bin/python benches/sense_study.py w8p4h2 pair_w=8 pair_nf=8 gate_p_w=4 hold_w=2
#       --at decision_window=2.5e-9
#   signoff sim build/study/w8p4h2/sense_study_w8p4h2.toml decision
#       --corner tt,ss_hot,ff_cold,fs_hot,sf_cold --at decision_window=2e-9,2.25e-9
# printed a worst vod_mv of 11.5, 61.5 and 22.5 mV for windows of 2.5, 2 and
# 2.25 ns, each at ss_hot with Q falling (sf_cold gave 11.5, 18.5 and 14 mV).
DECISION_WINDOW_S = 2.5e-9

# Decision overdrive, the larger of the rising and falling figures at the
# worst of the five corners: 11.5 mV in the runs above, and 13 mV at ss_hot
# with VREF and RBL_CAP_F at this file's values (the run under
# DECISION_TIME_S)
DECISION_OVERDRIVE_V = 13e-3

# Capacitance of RBL in one extracted bitcell8t, the sum of every capacitor
# with one terminal on RBL or RBL__* and the other elsewhere, from
#   signoff extract signoff/col16.toml bitcell8t
#   awk '$1 ~ /^C/ && (($2 ~ /^RBL(__|$)/) != ($3 ~ /^RBL(__|$)/)) {s += $4} END {print s}' \
#       build/extracted/bitcell8t.spice
# which printed 1.3064e-15 over 26 capacitors. The drain junction of RA is
# in the device model and not in this sum.
RBL_CELL_CAP_F = 1.3064e-15
ROWS = 16

# Load of the odd read bitline of col16, which runs over the even column's
# amplifier and is the heavier of the two, without the amplifier's own
# devices, which the benches hold. Its wiring is the largest sum of the same
# kind over the odd RBLs of the extracted col16, from
#   signoff extract signoff/col16.toml col16
#   awk -v n=rbl1 '$1 ~ /^C/ && (($2 == n) != ($3 == n)) {s += $4} END {print s}' build/extracted/col16.spice
# which gave 46.49 to 49.68 fF on the odd and 28.05 to 29.81 fF on the even
# bitlines (benches/rbl_coupling.py prints the same sums for every column).
# The devices add the junction and overlap capacitance of sixteen cells and
# one precharge, each the capacitance that
#   signoff sim signoff/col16.toml rbl_load --corner tt,ss_hot,ff_cold,fs_hot,sf_cold
# printed less its wiring (1.306 fF in the cell, 0.621 fF in the precharge,
# summed as above). The largest was at fs_hot, 1.966 fF for a cell holding 0
# and 1.756 fF for the precharge, so the devices add 16 * 0.660 + 1.135 fF.
RBL_WIRING_F = 49.675e-15
RBL_CELL_DEVICE_F = 1.9664e-15 - RBL_CELL_CAP_F
RBL_PRECHARGE_DEVICE_F = 1.756e-15 - 0.621e-15
RBL_CAP_F = RBL_WIRING_F + ROWS * RBL_CELL_DEVICE_F + RBL_PRECHARGE_DEVICE_F

# Read budget (design review R18): t_sae plus the decision time at V_od at
# the worst corner, plus the edges, is at most the 4 ns of read_access.
READ_ACCESS_LIMIT_S = 4e-9

# Read current of a cell six sigma weak, mean - 6 sigma of 40 samples at
# fs_hot, the lowest of the five corners, from the runs of make characterise
# (bitcell datasheet, section Read current under mismatch).
WEAK_READ_CURRENT_A = 10.22e-6

# RWL level at which the nominal extracted cell reads WEAK_READ_CURRENT_A, the
# weak cell that the access bench makes at the farthest row. It is found once
# and never again on the cells under test, so that a fault that weakens every
# cell reads below the current t_sae was set for. From
#   signoff sim signoff/col16.toml weak_read --corner fs_hot --out build/signoff/weak
# which printed weak_rwl_v = 0.922375, weak_read_ua = 10.218 and
# full_read_ua = 34.6704.
WEAK_RWL_V = 0.922375

# The amplifier's load on RBL while SAE is low, and the time constant with
# which its input device's gate GP follows INP through the input switch, at
# fs_hot, from
#   signoff sim signoff/col16.toml input_load_ac --corner fs_hot
# which printed load_ff = 43.411 and tau_ps = 162.47 with VREF at 1.11702 V.
INPUT_LOAD_F = 43.411e-15
INPUT_SWITCH_TAU_S = 162.47e-12

# Fall of a read bitline that must stay high when the read nodes of the
# other columns fall to 0 V before SAE, through the capacitance between them:
# mostly the read ports of the neighbouring cells in the array, which face
# each other across the cell edge, and the routing of the pair to its
# amplifiers. It is the largest over the sixteen columns of the coupling
# over the column's whole load (wiring, devices and INPUT_LOAD_F) times
# PRECHARGE_V, from
#   signoff extract signoff/col16.toml col16
#   .venv/bin/python benches/rbl_coupling.py build/extracted/col16.spice
# which printed for the worst column, an even one, coupling_ff = 1.9828,
# wiring_ff = 29.7792 and droop_mv = 28.0307. The even bitlines carry less
# wiring than the odd, so the same coupling moves them further.
RBL_COUPLING_V = 28.0307e-3

VREF_V = RBL_HIGH_V - RBL_COUPLING_V - OFFSET_LIMIT_V - DECISION_OVERDRIVE_V

# The swing that a read of 0 must develop from the precharged level: to VREF
# less the offset limit and V_od, with VREF moved 30 mV against it.
READ_SWING_V = PRECHARGE_V - (VREF_V - OFFSET_LIMIT_V - DECISION_OVERDRIVE_V)

# Estimate of t_sae from RWL: the weak cell's current on the bitline and the
# input load, plus the lag of GP behind INP, which the switch adds to a ramp.
T_SAE_ESTIMATE_S = (RBL_CAP_F + INPUT_LOAD_F) * READ_SWING_V / WEAK_READ_CURRENT_A + INPUT_SWITCH_TAU_S

# Decision time from SAE at half VDD to Q at half VDD for an input of V_od,
# the slower direction at the slowest corner, from
#   signoff sim signoff/col16.toml decision --corner tt,ss_hot,ff_cold,fs_hot,sf_cold
#       --at delay_input=0.013
# which printed delay_ps = 1865.8, 2253.1, 1593.2, 1977.3 and 2005.1, and
# vod_mv = 7, 13, 6.5, 4.5 and 11.5, with VREF at 1.11702 V and RBL_CAP_F at
# this file's value.
DECISION_TIME_S = 2.2531e-9

# RWL from half VDD to the cell's full current, and SAE's own edge
EDGES_S = 100e-12

READ_BUDGET_MARGIN_S = READ_ACCESS_LIMIT_S - (T_SAE_ESTIMATE_S + DECISION_TIME_S + EDGES_S)

# Sense delay t_sae, from RWL at half its level to SAE at half VDD, set at
# fs_hot, where the six-sigma weak cell reads least. It is the time at which
# the weak cell (RWL at WEAK_RWL_V) has taken the odd RBL of the extracted
# col16 past VREF less the offset limit and V_od, and further by a margin of
# SAE_SWING_MARGIN of READ_SWING_V (25.2 mV). The margin covers the lag of
# GP behind RBL through the input switch, INPUT_SWITCH_TAU_S at the weak
# cell's slope of about 100 mV/ns, or 16 mV. The run
#   signoff sim signoff/col16.toml access --corner fs_hot --at t_sae=3e-9
# which fires SAE late so that RBL falls on the amplifier's input load alone,
# printed weak_cross_ns = 1.3797 and weak_margin_cross_ns = 1.6303, from a
# released level 16.795 mV above VDD (lift_mv), and t_sae is the second
# rounded up to 10 ps.
T_SAE_CORNER = "fs_hot"
SAE_SWING_MARGIN = 0.2
SAE_SWING_MARGIN_V = SAE_SWING_MARGIN * READ_SWING_V
WEAK_MARGIN_CROSS_S = 1.6303e-9
T_SAE_S = 1.64e-9

# The read budget of R18 with t_sae from that run in place of the estimate
READ_TIMING_MARGIN_S = READ_ACCESS_LIMIT_S - (T_SAE_S + DECISION_TIME_S + EDGES_S)

# Write recovery, from WE at half VDD falling to PCHB at half VDD rising.
# The write driver brings a low write bitline back to VDD through a 0.84 um
# p-channel device in about 2 ns, and an odd RBL released before that takes
# the rest of the rise through the 6.7 fF between WBL and RBL. Released
# 0.15 ns after WE, RBL rose 87 mV over VDD during the weak read at fs_hot.
WRITE_RECOVERY_S = 2e-9

# Precharge between reads, from SAE at half VDD falling to PCHB at half VDD
# rising, with PCHB falling with SAE. A read of 0 leaves the amplifier's
# held input node low, and when SAE falls the node rejoins RBL; the
# precharge then lifts both, through the input switch for the node. A lone 1
# read next must also hold its bitline up while every other bitline falls,
# so the read-after-read bench reads row 15 right after a read of 0 as
# 0xFFFF (row read_after_read) and as 0x0842 (row read_after_read_lone). The
# runs
#   signoff sim signoff/col16.toml read_after_read --corner sf_cold
#       --at t_read_precharge=5e-9,5.1e-9,5.2e-9,5.3e-9,5.4e-9,5.5e-9 --at read1_word=2114
#   signoff sim signoff/col16.toml read_after_read --corner tt,ss_hot,ff_cold,fs_hot,sf_cold
#       --at t_read_precharge=5.1e-9
# read every bit of both words right at all five corners from 5.1 ns, where
# sf_cold, the slowest, printed margin_mv = 12.655 and access_ns = 3.8455
# for 0x0842 and margin_mv = 33.575 for 0xFFFF; at 5 ns column 1 of 0x0842
# read 0 there. The design value adds 0.5 ns. The access bench keeps at
# least this time between its reads. Run once at the crossings with the
# design value, --at temp=-40 on ss_hot and fs_hot and --at temp=85 on
# sf_cold and ff_cold, the bench read every bit of both words right, with
# margin_mv = 39.398 (ss_cold), 52.526, 38.82 and 40.288 for 0x0842 and
# 58.654, 67.439, 64.925 and 65.992 for 0xFFFF.
LEAST_READ_PRECHARGE_S = 5.1e-9
READ_PRECHARGE_S = 5.6e-9

# Write timing. All times are at 50% of VDD, from the runs
#   signoff sim signoff/col16.toml write_pulse --corner tt,ss_hot,ff_cold,fs_hot,sf_cold
#       -j 2 --out build/signoff/wp
#   signoff sim signoff/col16.toml write_pulse --corner fs_hot --at wwl_high=1.089
#       -j 1 --out build/signoff/wp_weak
# on the extracted col16, which wrote row 15 with this file's setup, pulse
# and hold at all five corners (design_write_ok = 1).

# Shortest WWL pulse that writes row 15 through the drivers with WE set
# 1 ns and D 2.3 ns ahead, at fs_hot, the slowest corner. The first run printed
# shortest_pulse_ps = 89.0625, 105.078, 74.2187, 107.422 and 79.2969.
SHORTEST_WRITE_PULSE_S = 107.422e-12

# The same search with WWL at 1.089 V, which stands in for a cell whose
# write trip is the mean + 6 sigma of 40 samples at fs_hot (0.877 V and
# 17.0 mV, design review, Bitcell write margin), 111 mV over the nominal
# 0.868 V. The second run printed shortest_pulse_ps = 163.281.
WEAK_WRITE_PULSE_S = 163.281e-12

# t_wp is three times the nominal shortest pulse, rounded up to 10 ps, and
# twice the weak cell's. The rest covers the row driver and wiring of WWL,
# which the bench's ideal source leaves out, and the fs_cold crossing.
WRITE_PULSE_MARGIN = 3
WRITE_PULSE_S = 330e-12

# Slowest fall of a low write bitline to 10% of VDD, from WE at 50%: with D
# set 1.3 ns ahead (bitline_fall_ps, largest 179.146 at ss_hot), and with D
# and WE changing together (design_bitline_fall_ps, largest 961.997 at
# sf_cold). The second is slower because a write of 0 waits for the
# driver's inverter to raise DB, and its 0.84 um pull-up is slowest at
# sf_cold.
WE_BITLINE_FALL_S = 179.146e-12
BITLINE_FALL_S = 961.997e-12

# D and WE before WWL rises, 1.5 times the slower fall
WRITE_SETUP_MARGIN = 1.5
WRITE_SETUP_S = 1.5e-9

# D and WE after WWL falls. With the bench's 50 ps edges WWL reaches 0 V
# 25 ps after its 50% point and D starts to move 25 ps before its own, so
# the hold leaves 50 ps between the two.
WORD_LINE_EDGE_S = 50e-12
WRITE_HOLD_S = 100e-12

HEADER = "* Generated by vestile build from vestile/cells/column.py; edit that file, not this one"


def spice() -> str:
    """The column's values as SPICE parameters, for build/spice/column.spice."""
    values = {
        "vref": VREF_V,
        "vod": DECISION_OVERDRIVE_V,
        "sense_offset_limit": OFFSET_LIMIT_V,
        "decision_window": DECISION_WINDOW_S,
        "rbl_cap": RBL_CAP_F,
        "input_load": INPUT_LOAD_F,
        "read_swing": READ_SWING_V,
        "weak_read_current": WEAK_READ_CURRENT_A,
        "weak_rwl": WEAK_RWL_V,
        "t_sae": T_SAE_S,
        "sae_swing_margin": SAE_SWING_MARGIN_V,
        "t_wp": WRITE_PULSE_S,
        "t_write_setup": WRITE_SETUP_S,
        "t_write_hold": WRITE_HOLD_S,
        "t_write_recovery": WRITE_RECOVERY_S,
        "t_read_precharge": READ_PRECHARGE_S,
    }
    lines = [HEADER] + [f".param {name}={value:.10g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"
