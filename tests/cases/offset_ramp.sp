* Input offset of sense_latch from a slow ramp of INP through VREF

* INP ramps from VREF - span to VREF + span while SAE fires once a period,
* so each decision sees an input one step above the last, and then from
* VREF + span down in a second run. Q starts low on the way up and high on
* the way down. The last rise of Q on the way up gives the threshold from a
* held 0, and its last fall on the way down the threshold from a held 1.
* The last edge is taken because a decision within a fraction of a mV of
* the threshold can pulse Q before it settles.
.param span=128m

* SAE stays high as long as the bisection's window, because a decision
* within a few mV of the threshold, above all a falling one, can take
* longer than 3 ns, and low long enough to reset
.param period=40n
.param sae_high=12n
.param step=0.5m
.param fire_at=1n
.param edge=20p
.param ramp_time={2 * span * period / step}
.param direction=1
.csparam span={span}
.csparam period={period}
.csparam step={step}
.csparam fire_at={fire_at}
.csparam ramp_time={ramp_time}
.csparam half_level={0.5 * vdd}

Vdd vdd 0 {vdd}
Vinn inn 0 {vref}
Vinp inp 0 pwl(0 {vref - direction * span} {ramp_time} {vref + direction * span})
Vsae sae 0 pulse(0 {vdd} {fire_at} {edge} {edge} {sae_high} {period})
Xsense inp inn sae q qb vdd 0 sense_latch
.ic v(q)={(1 - direction) / 2 * vdd} v(qb)={(1 + direction) / 2 * vdd}

.tran 1n {ramp_time}

.control
save v(q)
run
meas tran up when v(q)=$&half_level rise=last > /dev/null
set up = "$&up"
destroy all
alterparam direction=-1
reset
run
meas tran down when v(q)=$&half_level fall=last > /dev/null
let up = $up

* find the SAE edge of each flip and the input at that edge
let up_edge = fire_at + floor((up - fire_at) / period) * period
let down_edge = fire_at + floor((down - fire_at) / period) * period
let up_input = step * (up_edge / period) - span
let down_input = span - step * (down_edge / period)

* The threshold lies between the input of the flip and that of the step
* before it
let from_low = up_input - step / 2
let from_high = down_input + step / 2
let ramp_from_low_mv = from_low * 1000
let ramp_from_high_mv = from_high * 1000
let ramp_offset_mv = (from_low + from_high) / 2 * 1000
let ramp_hysteresis_mv = (from_low - from_high) / 2 * 1000
echo "ramp: Q rose at $&up s (edge $&up_edge s), fell at $&down s (edge $&down_edge s)"
echo "ramp_from_low_mv = $&ramp_from_low_mv"
echo "ramp_from_high_mv = $&ramp_from_high_mv"
echo "ramp_offset_mv = $&ramp_offset_mv"
echo "ramp_hysteresis_mv = $&ramp_hysteresis_mv"
.endc
.end
