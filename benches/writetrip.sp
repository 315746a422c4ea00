* Write trip of bitcell8t

* One cell holds 1 and is written to 0 through WBL, the other holds 0 and
* is written to 1 through WBLB, while WWL ramps slowly from 0 to VDD
.param ramp=1u
.param settle=200n

Vdd vdd 0 {vdd}
Vwwl wwl 0 pwl(0 0 {ramp} {vdd})
Xone wwl 0 vdd 0 vdd q_one qb_one vdd 0 bitcell8t
Xzero wwl vdd 0 0 vdd q_zero qb_zero vdd 0 bitcell8t

* Start each cell in its stored value. Only the port nets take an .ic, and
* the run starts from an operating point (no uic) that settles the
* extracted sub-nodes behind them.
.ic v(q_one)={vdd} v(qb_one)=0 v(q_zero)=0 v(qb_zero)={vdd}

* Hold WWL at VDD after the ramp, so that a late flip completes
.tran 1n {ramp + settle} 0 1n

.control
set wr_singlescale
save v(wwl) v(q_one) v(qb_one) v(q_zero) v(qb_zero)
run
wrdata writetrip.txt v(wwl) v(q_one) v(qb_one) v(q_zero) v(qb_zero)
.endc
.end
