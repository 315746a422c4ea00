* Hold butterfly of bitcell8t

* bitcell8t_open is bitcell8t with its storage loop cut inside the cell. One
* source drives both gates, so QB is read against QG and Q against QBG, and
* no inverter fights the source. Both word lines are low and every bitline
* is at VDD.
Vdd vdd 0 {vdd}
Vin in 0 0
Xopen 0 vdd vdd 0 vdd q_open qb_open in in vdd 0 bitcell8t_open

* The forced-port pair of bitcell8t gives hold_snm_forced_mv, which no row
* judges. Here the other inverter fights the source through the cell's rail
* and contact resistance, and the lobes read about 12 mV high.
Xright 0 vdd vdd 0 vdd in qb_forced vdd 0 bitcell8t
Xleft 0 vdd vdd 0 vdd q_forced in vdd 0 bitcell8t

* Steps of 1 mV, because the forced curves at sf_cold read 2 mV lower at 5 mV
.dc Vin 0 {vdd} 0.001

.control
save v(in) v(qb_open) v(q_open) v(qb_forced) v(q_forced)
run
wrdata butterfly.txt v(qb_open) v(q_open)
wrdata butterfly_forced.txt v(qb_forced) v(q_forced)
.endc
.end
