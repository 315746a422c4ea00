* Input offset of the extracted sa_pair alone under mismatch

* The pair of the sense amplifier is sa_pair as drawn. Here it sits at the
* sense amplifier's reference common mode with 100 uA in its tail and both
* drains at 0.6 V, and the offset is the input difference at which the two
* drain currents are equal.
.param common=1.149
.param tail=100u

Vdd vdd 0 {vdd}
Vcm cm 0 {common}
Vdiff inp cm 0
Einn inn cm inp cm -1
Vda da 0 0.6
Vdb db 0 0.6
Itail s 0 {tail}
Xpair da db inp inn s 0 sa_pair

.control
save i(vda) i(vdb)
dc vdiff -60m 60m 0.25m
let unequal = i(vda) - i(vdb)
meas dc crossing when unequal=0
let pair_offset_mv = 2000 * crossing
print pair_offset_mv
.endc
.end
