* Hold butterfly of bitcell8t

* Q is forced and QB read in one cell, QB forced and Q read in the other,
* with both word lines low and every bitline at VDD
Vdd vdd 0 {vdd}
Vin in 0 0
Xright 0 vdd vdd 0 vdd in qb_out vdd 0 bitcell8t
Xleft 0 vdd vdd 0 vdd q_out in vdd 0 bitcell8t

.dc Vin 0 {vdd} 0.005

.control
save v(in) v(qb_out) v(q_out)
run
wrdata butterfly.txt v(qb_out) v(q_out)
.endc
.end
