* Q of sense_latch held through reset, both values

* Two decisions, INP 50 mV above INN and then 50 mV below it, each given
* the decision window and followed by 6 ns with SAE low. Q must keep each
* decision while the comparator is reset, because the SR latch holds it.
.param step=0.05

Vdd vdd 0 {vdd}
Vinn inn 0 {vref}
Vinp inp 0 pwl(0 {vref + step} 10.9n {vref + step} 11n {vref - step})
Vsae sae 0 pwl(0 0 1n 0 1.02n {vdd} 5n {vdd} 5.02n 0 12n 0 12.02n {vdd} 16n {vdd} 16.02n 0)
Xsense inp inn sae q qb vdd 0 sense_latch

.tran 100p 22n

.control
save v(q) v(qb)
run
meas tran q_decided_high find v(q) at=4.9n
meas tran q_held_high find v(q) at=10.9n
meas tran q_decided_low find v(q) at=15.9n
meas tran q_held_low find v(q) at=21.9n
meas tran qb_held_low find v(qb) at=21.9n
print q_decided_high q_held_high q_decided_low q_held_low qb_held_low
.endc
.end
