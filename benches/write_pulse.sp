* Shortest write pulse of the extracted col16 through its write drivers

.options klu

* times at 50% of VDD
.param edge=50p
.param first_from=0.1n
.param first_to=0.55n
.param write_at=2n
.param settle=0.8n

* the design timing first; the search then sets D early and keeps it
.param width={t_wp}
.param setup={t_write_setup}
.param hold={t_write_hold}
.param data_lead=0

* a lower word-line level stands in for a cell whose write trip is higher
.param wwl_high={vdd}

.csparam supply={vdd}
.csparam search_setup=1n
.csparam search_lead=1.3n
.csparam widest=400p

Vdd vdd 0 {vdd}
Vvref vref 0 {vref}
* the inverse word first, then WE low for 1.4 ns before the write
Vwe we 0 pwl(0 {vdd} {first_to + 50p - edge / 2} {vdd} {first_to + 50p + edge / 2} 0
+ {write_at - edge / 2} 0 {write_at + edge / 2} {vdd})
* A pulse narrower than one edge is a triangle that peaks below the high
* level, so the width stays defined down to zero.
Vwwl wwl15 0 pwl(0 0 {first_from} 0 {first_from + edge} {wwl_high} {first_to - edge} {wwl_high} {first_to} 0
+ {write_at + setup - edge / 2} 0
+ {write_at + setup - edge / 2 + min(edge, (width + edge) / 2)} {wwl_high * min(1, (width + edge) / (2 * edge))}
+ {write_at + setup - edge / 2 + min(edge, (width + edge) / 2) + max(0, width - edge)} {wwl_high * min(1, (width + edge) / (2 * edge))}
+ {write_at + setup - edge / 2 + 2 * min(edge, (width + edge) / 2) + max(0, width - edge)} 0)

* data: ones in the even columns and zeros in the odd, the inverse before
* the write and again after the hold
Veven data_even 0 pwl(0 0 {write_at - data_lead - edge / 2} 0 {write_at - data_lead + edge / 2} {vdd}
+ {write_at + setup + width + hold - edge / 2} {vdd} {write_at + setup + width + hold + edge / 2} 0)
Vodd data_odd 0 pwl(0 {vdd} {write_at - data_lead - edge / 2} {vdd} {write_at - data_lead + edge / 2} 0
+ {write_at + setup + width + hold - edge / 2} 0 {write_at + setup + width + hold + edge / 2} {vdd})

Xcol
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ data_even data_odd data_even data_odd data_even data_odd data_even data_odd
+ data_even data_odd data_even data_odd data_even data_odd data_even data_odd
+ we 0 0 vref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd 0 col16

.save v(we) v(wwl15)
.save v(xcol.x15_0_q) v(xcol.x15_1_q) v(xcol.x15_2_q) v(xcol.x15_3_q) v(xcol.x15_4_q) v(xcol.x15_5_q)
.save v(xcol.x15_6_q) v(xcol.x15_7_q) v(xcol.x15_8_q) v(xcol.x15_9_q) v(xcol.x15_10_q) v(xcol.x15_11_q)
.save v(xcol.x15_12_q) v(xcol.x15_13_q) v(xcol.x15_14_q) v(xcol.x15_15_q)
.save v(xcol.x15_0_qb) v(xcol.x15_1_qb) v(xcol.x15_2_qb) v(xcol.x15_3_qb) v(xcol.x15_4_qb) v(xcol.x15_5_qb)
.save v(xcol.x15_6_qb) v(xcol.x15_7_qb) v(xcol.x15_8_qb) v(xcol.x15_9_qb) v(xcol.x15_10_qb) v(xcol.x15_11_qb)
.save v(xcol.x15_12_qb) v(xcol.x15_13_qb) v(xcol.x15_14_qb) v(xcol.x15_15_qb)
.save v(xcol.wblb0) v(xcol.wbl1) v(xcol.wblb2) v(xcol.wbl3) v(xcol.wblb4) v(xcol.wbl5) v(xcol.wblb6) v(xcol.wbl7)
.save v(xcol.wblb8) v(xcol.wbl9) v(xcol.wblb10) v(xcol.wbl11) v(xcol.wblb12) v(xcol.wbl13) v(xcol.wblb14) v(xcol.wbl15)
.tran 20p {write_at + setup + width + settle}

.control
let half = supply / 2
let low_level = supply / 10

* vectors made before the first run stay visible after every later run
let low = 0
let high = widest
let middle = 0
let trial = 0
let written = 0
let level = 0
let slowest = 0

* trial 0 writes with the design timing, D and WE changing together, and
* trial 1 with the widest pulse of the search
repeat 12
  if trial = 1
    alterparam setup = $&search_setup
    alterparam data_lead = $&search_lead
    alterparam hold = 10n
    alterparam width = $&widest
  end
  if trial gt 1
    let middle = (low + high) / 2
    alterparam width = $&middle
  end
  reset
  run

  * judge every cell of row 15 at the end of the run
  let written = 1
  foreach column 0 2 4 6 8 10 12 14
    let level = v(xcol.x15_{$column}_q)[length(time) - 1] - v(xcol.x15_{$column}_qb)[length(time) - 1]
    if level lt half
      let written = 0
    end
  end
  foreach column 1 3 5 7 9 11 13 15
    let level = v(xcol.x15_{$column}_qb)[length(time) - 1] - v(xcol.x15_{$column}_q)[length(time) - 1]
    if level lt half
      let written = 0
    end
  end

  * time the slowest low write bitline from WE at 50% to 10% of VDD
  if trial lt 2
    meas tran we_rise when v(we)=half rise=1 > /dev/null
    let slowest = 0
    foreach bitline wblb0 wbl1 wblb2 wbl3 wblb4 wbl5 wblb6 wbl7 wblb8 wbl9 wblb10 wbl11 wblb12 wbl13 wblb14 wbl15
      let low_at = -1
      meas tran low_at when v(xcol.$bitline)=low_level fall=1 td=$&we_rise > /dev/null
      let level = low_at - we_rise
      * a bitline that never falls counts as the rest of the run
      if low_at lt 0
        let level = time[length(time) - 1] - we_rise
      end
      if level gt slowest
        let slowest = level
      end
    end
  end

  if trial = 0
    let design_bitline_fall_ps = slowest * 1e12
    echo "design_write_ok = $&written"
    echo "design_bitline_fall_ps = $&design_bitline_fall_ps"
  end
  if trial = 1
    let bitline_fall_ps = slowest * 1e12
    echo "bitline_fall_ps = $&bitline_fall_ps"
    echo "widest_written = $&written"
    if written = 0
      break
    end
  end

  * halve the bracket, to under 0.5 ps after ten trials
  if trial gt 1
    if written = 1
      let high = middle
    else
      let low = middle
    end
  end
  let trial = trial + 1
end

if trial = 12
  let shortest_pulse_ps = high * 1e12
  echo "shortest_pulse_ps = $&shortest_pulse_ps"
end
.endc
.end
