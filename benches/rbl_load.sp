* Small-signal capacitance on RBL of one extracted bitcell8t and one precharge

* RBL sits at VDD, where the precharge leaves it, with RWL and the precharge
* off. One cell holds 0 and one holds 1, each on its own RBL source, and the
* capacitance is the imaginary part of each source's current at 1 MHz. It is
* the cell's wiring and its devices' junction and overlap capacitance
* together; vestile/cells/column.py subtracts the wiring, which the extracted
* col16 already counts.
Vdd vdd 0 {vdd}
Vrbl_zero rbl_zero 0 dc {vdd} ac 1
Xzero 0 vdd vdd 0 rbl_zero q_zero qb_zero vdd 0 bitcell8t
Vrbl_one rbl_one 0 dc {vdd} ac 1
Xone 0 vdd vdd 0 rbl_one q_one qb_one vdd 0 bitcell8t
Vrbl_pre rbl_pre 0 dc {vdd} ac 1
Xpre rbl_pre vdd vdd precharge
.nodeset v(q_zero)=0 v(qb_zero)={vdd} v(q_one)={vdd} v(qb_one)=0

.control
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
let cell_zero_ff = -imag(i(vrbl_zero)) * scale
let cell_one_ff = -imag(i(vrbl_one)) * scale
let precharge_ff = -imag(i(vrbl_pre)) * scale
echo "cell_zero_ff = $&cell_zero_ff"
echo "cell_one_ff = $&cell_one_ff"
echo "precharge_ff = $&precharge_ff"
.endc
.end
