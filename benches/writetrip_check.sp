* Write trip of bitcell8t, checked by held word-line writes

* Each direction is written twice with WWL held flat for a long pulse, once
* 20 mV above its trip voltage, where the cell must flip, and once 20 mV
* below, where it must hold. Pass trip_1to0 and trip_0to1 with --at.
.param offset=20m
.param pulse=500n
.param above_one={trip_1to0 + offset}
.param below_one={trip_1to0 - offset}
.param above_zero={trip_0to1 + offset}
.param below_zero={trip_0to1 - offset}

Vdd vdd 0 {vdd}
Vone_above wwl_one_above 0 pulse(0 {above_one} 10n 1n 1n {pulse} 1)
Vone_below wwl_one_below 0 pulse(0 {below_one} 10n 1n 1n {pulse} 1)
Vzero_above wwl_zero_above 0 pulse(0 {above_zero} 10n 1n 1n {pulse} 1)
Vzero_below wwl_zero_below 0 pulse(0 {below_zero} 10n 1n 1n {pulse} 1)
Xone_above wwl_one_above 0 vdd 0 vdd q_one_above qb_one_above vdd 0 bitcell8t
Xone_below wwl_one_below 0 vdd 0 vdd q_one_below qb_one_below vdd 0 bitcell8t
Xzero_above wwl_zero_above vdd 0 0 vdd q_zero_above qb_zero_above vdd 0 bitcell8t
Xzero_below wwl_zero_below vdd 0 0 vdd q_zero_below qb_zero_below vdd 0 bitcell8t

* Start each cell in its stored value
.ic v(q_one_above)={vdd} v(qb_one_above)=0 v(q_one_below)={vdd} v(qb_one_below)=0
.ic v(q_zero_above)=0 v(qb_zero_above)={vdd} v(q_zero_below)=0 v(qb_zero_below)={vdd}

* Keep the run 30 ns past the pulse, so Q is read with WWL low
.tran 0.1n {pulse + 42n} 0 1n

.control
save v(wwl_one_above) v(wwl_one_below) v(wwl_zero_above) v(wwl_zero_below)
+ v(q_one_above) v(qb_one_above) v(q_one_below) v(qb_one_below)
+ v(q_zero_above) v(qb_zero_above) v(q_zero_below) v(qb_zero_below)
run

* print the word-line levels and where each Q ends
let wwl_one_above_v = vecmax(v(wwl_one_above))
let wwl_one_below_v = vecmax(v(wwl_one_below))
let wwl_zero_above_v = vecmax(v(wwl_zero_above))
let wwl_zero_below_v = vecmax(v(wwl_zero_below))
echo "wwl_one_above_v = $&wwl_one_above_v"
echo "wwl_one_below_v = $&wwl_one_below_v"
echo "wwl_zero_above_v = $&wwl_zero_above_v"
echo "wwl_zero_below_v = $&wwl_zero_below_v"
let last = length(time) - 1
let q_one_above_v = v(q_one_above)[last]
let q_one_below_v = v(q_one_below)[last]
let q_zero_above_v = v(q_zero_above)[last]
let q_zero_below_v = v(q_zero_below)[last]
echo "q_one_above_v = $&q_one_above_v"
echo "q_one_below_v = $&q_one_below_v"
echo "q_zero_above_v = $&q_zero_above_v"
echo "q_zero_below_v = $&q_zero_below_v"

* time from the WWL edge to the Q and QB crossing of the flipping cells
meas tran flip_one_s when v(q_one_above)=v(qb_one_above)
meas tran flip_zero_s when v(q_zero_above)=v(qb_zero_above)
let flip_one_ns = (flip_one_s - 10n) * 1e9
let flip_zero_ns = (flip_zero_s - 10n) * 1e9
echo "flip_one_ns = $&flip_one_ns"
echo "flip_zero_ns = $&flip_zero_ns"
.endc
.end
