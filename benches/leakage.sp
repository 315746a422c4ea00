* Standby leakage of bitcell8t

* One cell stores 1 and the other 0, each with its own supply and bitline
* sources so that its current is read alone
Vdd_one vdd_one 0 {vdd}
Vwbl_one wbl_one 0 {vdd}
Vwblb_one wblb_one 0 {vdd}
Vrbl_one rbl_one 0 {vdd}
Xone 0 wbl_one wblb_one 0 rbl_one q_one qb_one vdd_one 0 bitcell8t

Vdd_zero vdd_zero 0 {vdd}
Vwbl_zero wbl_zero 0 {vdd}
Vwblb_zero wblb_zero 0 {vdd}
Vrbl_zero rbl_zero 0 {vdd}
Xzero 0 wbl_zero wblb_zero 0 rbl_zero q_zero qb_zero vdd_zero 0 bitcell8t

.nodeset v(q_one)={vdd} v(qb_one)=0 v(q_zero)=0 v(qb_zero)={vdd}

* Lower gmin from its default of 1e-12 S. ngspice places gmin across every
* junction, and at 1.2 V that adds about 1.2 pA for each reverse-biased drain,
* which doubled the figure of a 7 pA cell.
.option gmin=1e-15

.control
op

* write supply, Q, QB and the drawn current of each cell
let supply_one = v(vdd_one)
let node_one = v(q_one)
let bar_one = v(qb_one)
let drawn_one = -(i(vdd_one) + i(vwbl_one) + i(vwblb_one) + i(vrbl_one))
let supply_zero = v(vdd_zero)
let node_zero = v(q_zero)
let bar_zero = v(qb_zero)
let drawn_zero = -(i(vdd_zero) + i(vwbl_zero) + i(vwblb_zero) + i(vrbl_zero))
echo "$&supply_one $&node_one $&bar_one $&drawn_one" > leakage.txt
echo "$&supply_zero $&node_zero $&bar_zero $&drawn_zero" >> leakage.txt
.endc
.end
