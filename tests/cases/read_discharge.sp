* Read current and read-bitline leakage of bitcell8t from capacitor discharge

* The cells of benches/read_current.sp, each with its RBL on a capacitor to
* ground charged to VDD in place of a source. The current is C dV/dt over the
* first drop of RBL. Every cell is placed twice, the second time on twice the
* capacitance, so that the difference of the two times also gives the current
* without the cell's own RBL capacitance.
.param cread=100f
.param cleak=10f
.param dread=0.05
.param dleak=0.01
.csparam cread={cread}
.csparam cleak={cleak}
.csparam dread={dread}
.csparam dleak={dleak}
.csparam level_read={vdd - dread}
.csparam level_leak={vdd - dleak}

Vdd vdd 0 {vdd}
Cread rbl_read 0 {cread}
Cread2 rbl_read2 0 {2 * cread}
Cone rbl_one 0 {cleak}
Cone2 rbl_one2 0 {2 * cleak}
Czero rbl_zero 0 {cleak}
Czero2 rbl_zero2 0 {2 * cleak}
Xread 0 vdd vdd vdd rbl_read q_read qb_read vdd 0 bitcell8t
Xread2 0 vdd vdd vdd rbl_read2 q_read2 qb_read2 vdd 0 bitcell8t
Xone 0 vdd vdd vdd rbl_one q_one qb_one vdd 0 bitcell8t
Xone2 0 vdd vdd vdd rbl_one2 q_one2 qb_one2 vdd 0 bitcell8t
Xzero 0 vdd vdd 0 rbl_zero q_zero qb_zero vdd 0 bitcell8t
Xzero2 0 vdd vdd 0 rbl_zero2 q_zero2 qb_zero2 vdd 0 bitcell8t

* Hold RBL at VDD and the latches in their values through the operating point
* (no uic), so every read port starts in its steady state when RBL is released
.ic v(rbl_read)={vdd} v(rbl_read2)={vdd} v(rbl_one)={vdd} v(rbl_one2)={vdd} v(rbl_zero)={vdd} v(rbl_zero2)={vdd}
.ic v(q_read)=0 v(qb_read)={vdd} v(q_read2)=0 v(qb_read2)={vdd}
.ic v(q_one)={vdd} v(qb_one)=0 v(q_one2)={vdd} v(qb_one2)=0
.ic v(q_zero)=0 v(qb_zero)={vdd} v(q_zero2)=0 v(qb_zero2)={vdd}
.option gmin=1e-18

.control
save v(rbl_read) v(rbl_read2) v(rbl_one) v(rbl_one2) v(rbl_zero) v(rbl_zero2) v(q_read) v(q_one) v(q_zero)

* time the read drops on a short run
tran 1p 1n
meas tran read_fall when v(rbl_read)=$&level_read fall=1
meas tran read2_fall when v(rbl_read2)=$&level_read fall=1
let discharge_read_ua = 1e6 * cread * dread / read_fall
let difference_read_ua = 1e6 * cread * dread / (read2_fall - read_fall)
print discharge_read_ua difference_read_ua

* Time the leakage drops on a run of milliseconds. A fine step here would
* make hundreds of millions of points, so the run gets its own coarse step.
tran 1u 20m
meas tran one_fall when v(rbl_one)=$&level_leak fall=1
meas tran one2_fall when v(rbl_one2)=$&level_leak fall=1
meas tran zero_fall when v(rbl_zero)=$&level_leak fall=1
meas tran zero2_fall when v(rbl_zero2)=$&level_leak fall=1
let discharge_one_fa = 1e15 * cleak * dleak / one_fall
let difference_one_fa = 1e15 * cleak * dleak / (one2_fall - one_fall)
let discharge_zero_fa = 1e15 * cleak * dleak / zero_fall
let difference_zero_fa = 1e15 * cleak * dleak / (zero2_fall - zero_fall)

* check the stored values at the end
let last = length(v(q_read)) - 1
let q_read_v = v(q_read)[last]
let q_one_v = v(q_one)[last]
let q_zero_v = v(q_zero)[last]
print discharge_one_fa difference_one_fa discharge_zero_fa difference_zero_fa q_read_v q_one_v q_zero_v
.endc
.end
