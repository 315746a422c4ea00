* Read current and read-bitline leakage of bitcell8t

* Three cells, each with its own RBL source so that its current is read alone:
* the read cell holds 0 with RWL up, the selected cell holds 1 with RWL up,
* and the unselected cell holds 0 with RWL down
Vdd vdd 0 {vdd}
Vrbl_read rbl_read 0 {vdd}
Vrbl_one rbl_one 0 {vdd}
Vrbl_zero rbl_zero 0 {vdd}
Xread 0 vdd vdd vdd rbl_read q_read qb_read vdd 0 bitcell8t
Xone 0 vdd vdd vdd rbl_one q_one qb_one vdd 0 bitcell8t
Xzero 0 vdd vdd 0 rbl_zero q_zero qb_zero vdd 0 bitcell8t

* Start each latch in its value with a nodeset, so no source holds a storage
* node. The post script checks that every cell kept its value.
.nodeset v(q_read)=0 v(qb_read)={vdd} v(q_one)={vdd} v(qb_one)=0 v(q_zero)=0 v(qb_zero)={vdd}

* Lower gmin to 1e-17 S. The leakage into RBL is a few fA at the cold corners,
* and the 1e-15 S of benches/leakage.sp still added 6 fA at sf_cold. At 1e-18 S
* an unselected cell at ff_cold, whose leakage lies below the model's
* resolution, read exactly 0 A; gmin across its junctions adds at most 0.1 fA.
.option gmin=1e-17

.control
op

* write supply, Q, QB and the current into RBL of each cell
let supply = v(vdd)
let node_read = v(q_read)
let bar_read = v(qb_read)
let into_read = -i(vrbl_read)
let node_one = v(q_one)
let bar_one = v(qb_one)
let into_one = -i(vrbl_one)
let node_zero = v(q_zero)
let bar_zero = v(qb_zero)
let into_zero = -i(vrbl_zero)
echo "$&supply $&node_read $&bar_read $&into_read" > read_current.txt
echo "$&supply $&node_one $&bar_one $&into_one" >> read_current.txt
echo "$&supply $&node_zero $&bar_zero $&into_zero" >> read_current.txt
.endc
.end
