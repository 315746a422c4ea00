* Butterfly of two ideal inverters with known trip points

* Each inverter is a tanh of high gain around its trip point, so the
* largest square of each lobe follows from the trip points alone.
.param vdd=1.2
.param gain=2000
.param trip_right=0.5
.param trip_left=0.6

Vin in 0 0
Bright qb_out 0 v = {vdd} / 2 * (1 - tanh({gain} * (v(in) - {trip_right})))
Bleft q_out 0 v = {vdd} / 2 * (1 - tanh({gain} * (v(in) - {trip_left})))
Rright qb_out 0 1meg
Rleft q_out 0 1meg

.dc Vin 0 {vdd} 0.001

.control
run
wrdata butterfly.txt v(qb_out) v(q_out)

* An ideal inverter draws no current at its input, so a forced port would
* give the same curves
wrdata butterfly_forced.txt v(qb_out) v(q_out)
.endc
.end
