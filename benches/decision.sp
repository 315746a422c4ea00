* Decision delay, overdrive and input capacitance of sense_latch

* INP floats on the read bitline of sixteen cells and starts at VREF + dv,
* so the amplifier's own input load and kickback act on it. Q starts at the
* opposite of the value it must reach, as in a read that toggles Q.
* decision_window, vod and rbl_cap come from the column's generated values.

* overdrive search and the input of the delay runs
.param vod_bracket=256m
.param vod_resolution=0.5m
.param delay_input={sense_offset_limit + vod}

.param fire_at=100p
.param edge=20p
.param sae_level={vdd}
.param probe_current=0
.param probe_width=100p
.param probe_at={fire_at + 2 * decision_window}
* While SAE is low, the hold capacitor and the input device's gate lie behind
* the input switch, which takes them along with a time constant of 156 to 522
* ps over the corners on the cell as drawn (tests/cases/input_load_ac.sp). INP
* is read 3 ns after the probe, so that the figure is the whole load that a
* bitline discharging over a nanosecond or more sees.
.param probe_settle=3n
.csparam vod_bracket={vod_bracket}
.csparam vod_resolution={vod_resolution}
.csparam delay_input={delay_input}
.csparam reference={vref}
.csparam supply={vdd}
.csparam sae_half={fire_at + edge / 2}
.csparam half_level={0.5 * vdd}
.csparam high_level={0.9 * vdd}
.csparam low_level={0.1 * vdd}
.csparam rbl_cap={rbl_cap}
.csparam probe_charge={10u * probe_width}
.csparam probe_before={probe_at}
.csparam probe_after={probe_at + probe_width + probe_settle}
.csparam probe_end={probe_at + probe_width + probe_settle + 100p}

* The decision is read one window after SAE crosses half VDD, and the delay
* and the capacitance runs go on for four windows
.csparam window_end={fire_at + edge / 2 + decision_window}
.csparam long_end={fire_at + edge / 2 + 4 * decision_window}

Vdd vdd 0 {vdd}
Vinn inn 0 {vref}
Crbl inp 0 {rbl_cap}
Iprobe 0 inp pwl(0 0 {probe_at} 0 {probe_at + 10p} {probe_current} {probe_at + probe_width} {probe_current} {probe_at + probe_width + 10p} 0)
Vsae sae 0 pwl(0 0 {fire_at} 0 {fire_at + edge} {sae_level})
Xsense inp inn sae q qb vdd 0 sense_latch

* Hold INP at its start and Q and QB at their old values through the
* operating point, and let go before SAE rises. The runs set these with
* alter, which keeps the circuit and so needs no reset.
Vinp_start inp_start 0 dc {vref}
Vq_old q_old 0 dc 0
Vqb_old qb_old 0 dc {vdd}
Vrelease release 0 pwl(0 {vdd} {fire_at / 2} {vdd} {fire_at / 2 + edge} 0)
Sinp_start inp inp_start release 0 hold_input
Sq_old q q_old release 0 hold
Sqb_old qb qb_old release 0 hold
.model hold sw vt={vdd / 2} vh=0.1 ron=1 roff=1e12
.model hold_input sw vt={vdd / 2} vh=0.1 ron=1 roff=1e16

.tran 100p {fire_at + edge / 2 + decision_window}

.control
save v(q) v(qb) v(inp)

* time Q rising from 0 and falling from 1 at the budget's input
let start = reference + delay_input
alter vinp_start dc = $&start
alter vq_old dc = 0
alter vqb_old dc = $&supply
tran 100p $&long_end
let last = length(time) - 1
let done = v(q)[last] gt high_level
set done = "$&done"
if $done = 1
  meas tran q_rise when v(q)=$&half_level rise=1 > /dev/null
  let delay_rise_ps = (q_rise - sae_half) * 1e12
else
  let delay_rise_ps = (time[last] - sae_half) * 1e12
end
set delay_rise_ps = "$&delay_rise_ps"
destroy all

let start = reference - delay_input
alter vinp_start dc = $&start
alter vq_old dc = $&supply
alter vqb_old dc = 0
tran 100p $&long_end
let last = length(time) - 1
let done = v(q)[last] lt low_level
set done = "$&done"
if $done = 1
  meas tran q_fall when v(q)=$&half_level fall=1 > /dev/null
  let delay_fall_ps = (q_fall - sae_half) * 1e12
else
  let delay_fall_ps = (time[last] - sae_half) * 1e12
end
set delay_fall_ps = "$&delay_fall_ps"
destroy all
echo "decision: input $&delay_input V, rise $delay_rise_ps ps, fall $delay_fall_ps ps"

* Search each direction for the least input that Q resolves to its full
* level within the window, from the opposite old value: INP above VREF for
* Q rising, below it for Q falling. A kickback that helps one direction can
* make its figure negative. A direction that fails at the top of the
* bracket prints 1000.
let vod_rise_mv = 1000
let vod_fall_mv = 1000
let steps = 0
foreach side 1 -1
  let sign = $side
  let q_old = (1 - sign) / 2 * supply
  let qb_old = supply - q_old
  alter vq_old dc = $&q_old
  alter vqb_old dc = $&qb_old
  let level = high_level
  if sign lt 0
    let level = low_level
  end
  let lo = 0 - vod_bracket
  let width = 2 * vod_bracket
  let trial = vod_bracket
  let passed = 1
  let first = 1
  while (first + (width gt vod_resolution * 1.000001)) gt 0
    if first = 0
      let width = width / 2
      let trial = lo + width
    end
    let input = sign * trial
    let start = reference + input
    alter vinp_start dc = $&start
    tran 100p $&window_end
    let last = length(time) - 1
    let pass = (sign * (v(q)[last] - v(qb)[last]) gt 0) & (sign * v(q)[last] gt sign * level)
    set pass = "$&pass"
    destroy all
    let steps = steps + 1
    echo "decision: side $side step $&steps input $&input V resolved $pass"
    if $pass = 0
      let lo = trial
    end
    if (first = 1) & ($pass = 0)
      let passed = 0
      break
    end
    let first = 0
  end
  if (passed = 1) & (sign gt 0)
    let vod_rise_mv = (lo + width) * 1000
  end
  if (passed = 1) & (sign lt 0)
    let vod_fall_mv = (lo + width) * 1000
  end
end
let vod_mv = vod_rise_mv
if vod_fall_mv gt vod_rise_mv
  let vod_mv = vod_fall_mv
end

* Measure the capacitance on INP with SAE low, then after a decision to
* high. The probe current and SAE's level are parameters, so these two runs
* reset the circuit and set the start again.
alterparam probe_current = 10u
alterparam sae_level = 0
reset
let start = reference + delay_input
alter vinp_start dc = $&start
alter vq_old dc = 0
alter vqb_old dc = $&supply
tran 100p $&probe_end
meas tran before find v(inp) at=$&probe_before > /dev/null
meas tran after find v(inp) at=$&probe_after > /dev/null
let inp_cap_reset_ff = (probe_charge / (after - before) - rbl_cap) * 1e15
set inp_cap_reset_ff = "$&inp_cap_reset_ff"
destroy all

alterparam sae_level = $&supply
reset
alter vinp_start dc = $&start
alter vq_old dc = 0
alter vqb_old dc = $&supply
tran 100p $&probe_end
meas tran before find v(inp) at=$&probe_before > /dev/null
meas tran after find v(inp) at=$&probe_after > /dev/null
let inp_cap_ff = (probe_charge / (after - before) - rbl_cap) * 1e15
set inp_cap_ff = "$&inp_cap_ff"
destroy all

* the slower of the two directions
let delay_ps = $delay_rise_ps
if $delay_fall_ps gt $delay_rise_ps
  let delay_ps = $delay_fall_ps
end
echo "delay_rise_ps = $delay_rise_ps"
echo "delay_fall_ps = $delay_fall_ps"
echo "delay_ps = $&delay_ps"
echo "vod_rise_mv = $&vod_rise_mv"
echo "vod_fall_mv = $&vod_fall_mv"
echo "vod_mv = $&vod_mv"
echo "vod_steps = $&steps"
echo "inp_cap_ff = $inp_cap_ff"
echo "inp_cap_reset_ff = $inp_cap_reset_ff"
.endc
.end
