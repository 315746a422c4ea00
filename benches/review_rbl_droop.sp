* Read-1 droop of a read bitline with sixteen cells

* Cell 0 holds 0, so its N1 is discharged, and is then written to 1 through
* its write bitlines. Its read then leaves only charge sharing with N1 and the
* leakage of the fifteen cells that hold 0 to pull RBL below its precharge.
.param write_at=1n
.param read_at=4n

Vdd vdd 0 {vdd}
Vwwl wwl0 0 pwl(0 0 {write_at} 0 {write_at + 0.1n} {vdd} {write_at + 1.5n} {vdd} {write_at + 1.6n} 0)
Vrwl rwl0 0 pwl(0 0 {read_at} 0 {read_at + 0.1n} {vdd})
Vwbl wbl 0 {vdd}
Vwblb wblb 0 0

* Precharge RBL through an ideal switch until just before the read
Vpc pc 0 pwl(0 {vdd} {read_at - 0.2n} {vdd} {read_at - 0.1n} 0)
Spre vdd rbl pc 0 precharge
.model precharge sw vt=0.6 vh=0.1 ron=100 roff=1e12

X0 wwl0 wbl wblb rwl0 rbl q0 qb0 vdd 0 bitcell8t
X1 0 vdd vdd 0 rbl q1 qb1 vdd 0 bitcell8t
X2 0 vdd vdd 0 rbl q2 qb2 vdd 0 bitcell8t
X3 0 vdd vdd 0 rbl q3 qb3 vdd 0 bitcell8t
X4 0 vdd vdd 0 rbl q4 qb4 vdd 0 bitcell8t
X5 0 vdd vdd 0 rbl q5 qb5 vdd 0 bitcell8t
X6 0 vdd vdd 0 rbl q6 qb6 vdd 0 bitcell8t
X7 0 vdd vdd 0 rbl q7 qb7 vdd 0 bitcell8t
X8 0 vdd vdd 0 rbl q8 qb8 vdd 0 bitcell8t
X9 0 vdd vdd 0 rbl q9 qb9 vdd 0 bitcell8t
X10 0 vdd vdd 0 rbl q10 qb10 vdd 0 bitcell8t
X11 0 vdd vdd 0 rbl q11 qb11 vdd 0 bitcell8t
X12 0 vdd vdd 0 rbl q12 qb12 vdd 0 bitcell8t
X13 0 vdd vdd 0 rbl q13 qb13 vdd 0 bitcell8t
X14 0 vdd vdd 0 rbl q14 qb14 vdd 0 bitcell8t
X15 0 vdd vdd 0 rbl q15 qb15 vdd 0 bitcell8t

.ic v(q0)=0 v(qb0)={vdd} v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd} v(q4)=0 v(qb4)={vdd} v(q5)=0 v(qb5)={vdd} v(q6)=0 v(qb6)={vdd} v(q7)=0 v(qb7)={vdd} v(q8)=0 v(qb8)={vdd} v(q9)=0 v(qb9)={vdd} v(q10)=0 v(qb10)={vdd} v(q11)=0 v(qb11)={vdd} v(q12)=0 v(qb12)={vdd} v(q13)=0 v(qb13)={vdd} v(q14)=0 v(qb14)={vdd} v(q15)=0 v(qb15)={vdd}
.tran 10p 7n

.control
save v(rbl) v(q0) v(vdd)
run
meas tran supply find v(vdd) at=3n
meas tran stored find v(q0) at=3.9n
meas tran before find v(rbl) at=3.85n
meas tran after_1ns find v(rbl) at=5.05n
meas tran after_2ns find v(rbl) at=6.05n
let droop_1ns_mv = (before - after_1ns) * 1000
let droop_2ns_mv = (before - after_2ns) * 1000
let precharge_drop_mv = (supply - before) * 1000
let written_q_v = stored
print written_q_v precharge_drop_mv droop_1ns_mv droop_2ns_mv
.endc
.end
