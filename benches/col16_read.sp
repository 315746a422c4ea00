* One write and read of the farthest row of col16

* The write drivers write an alternating word into row 15 with PCHB low,
* then PCHB releases the read bitlines, RWL15 rises and SAE fires. The run
* measures the time and memory of one transient of the extracted column; the
* sense delay here is a fixed 1.5 ns and not the column's t_sae.
.param edge=50p
.param write_from=0.2n
.param wwl_from=0.5n
.param wwl_to=1.3n
.param write_to=1.6n
.param release_at=2n
.param read_at=2.5n
.param sense_at=4n
.param stop_at=10n
.csparam supply={vdd}

Vdd vdd 0 {vdd}
Vvref vref 0 {vref}
Vwe we 0 pwl(0 0 {write_from} 0 {write_from + edge} {vdd} {write_to} {vdd} {write_to + edge} 0)
Vwwl wwl15 0 pwl(0 0 {wwl_from} 0 {wwl_from + edge} {vdd} {wwl_to} {vdd} {wwl_to + edge} 0)
Vpchb pchb 0 pwl(0 0 {release_at} 0 {release_at + edge} {vdd})
Vrwl rwl15 0 pwl(0 0 {read_at} 0 {read_at + edge} {vdd})
Vsae sae 0 pwl(0 0 {sense_at} 0 {sense_at + edge} {vdd})

* data: ones in the even columns, zeros in the odd
Vone one 0 {vdd}

Xcol
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ one 0 one 0 one 0 one 0 one 0 one 0 one 0 one 0
+ we pchb sae vref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd 0 col16

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.tran 20p {stop_at}

.control
run

* count the columns whose Q is not the written bit at the end of the run
let last = length(time) - 1
let half = supply / 2
let errors = (v(q0)[last] lt half) + (v(q1)[last] gt half) + (v(q2)[last] lt half) + (v(q3)[last] gt half)
let errors = errors + (v(q4)[last] lt half) + (v(q5)[last] gt half) + (v(q6)[last] lt half) + (v(q7)[last] gt half)
let errors = errors + (v(q8)[last] lt half) + (v(q9)[last] gt half) + (v(q10)[last] lt half) + (v(q11)[last] gt half)
let errors = errors + (v(q12)[last] lt half) + (v(q13)[last] gt half) + (v(q14)[last] lt half) + (v(q15)[last] gt half)
echo "read_errors = $&errors"
echo "points = $&last"
.endc
.end
