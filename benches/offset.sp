* Input offset of sense_latch by bisection at the reference

* settling window, bracket and resolution of the search
.param window=12n
.param bracket=256m
.param resolution=0.5m

* SAE is low through the operating point and rises once, so every step
* starts from reset
.param fire_at=100p
.param edge=20p
.csparam bracket={bracket}
.csparam resolution={resolution}
.csparam reference={vref}
.csparam supply={vdd}
.csparam high_level={0.9 * vdd}
.csparam low_level={0.1 * vdd}

Vdd vdd 0 {vdd}
Vinn inn 0 {vref}
Vinp inp 0 dc {vref}
Vsae sae 0 pwl(0 0 {fire_at} 0 {fire_at + edge} {vdd})
Xsense inp inn sae q qb vdd 0 sense_latch

* Hold Q and QB at their old values through the operating point, and let go
* before SAE rises. The steps set the input and the old value with alter,
* which keeps the circuit and so needs no reset.
Vq_old q_old 0 dc 0
Vqb_old qb_old 0 dc {vdd}
Vrelease release 0 pwl(0 {vdd} {fire_at / 2} {vdd} {fire_at / 2 + edge} 0)
Sq_old q q_old release 0 hold
Sqb_old qb qb_old release 0 hold
.model hold sw vt={vdd / 2} vh=0.1 ron=1 roff=1e12

.tran 100p {fire_at + window}

.control
save v(q) v(qb)
let steps = 0
let transients = 0
let undecided = 0
let missed_top = 0
let missed_bottom = 0
let from_low = 0
let from_high = 0

* The value that Q held before SAE moves the threshold by a few mV, so the
* search runs once from each. offset_mv is the mean of the two thresholds,
* and the decision bench starts from the opposite value.
foreach old 0 1
  let q_old = $old * supply
  let qb_old = supply - q_old
  alter vq_old dc = $&q_old
  alter vqb_old dc = $&qb_old

  * check the bracket, +B high and -B low
  let level = reference + bracket
  alter vinp dc = $&level
  run
  let q_end = v(q)[length(v(q)) - 1]
  let qb_end = v(qb)[length(v(qb)) - 1]
  let verdict = (q_end gt qb_end) & (q_end gt high_level)
  set q_end = "$&q_end"
  set qb_end = "$&qb_end"
  set verdict = "$&verdict"
  destroy all
  let transients = transients + 1
  echo "offset: held $old bracket top dv $&bracket V q $q_end qb $qb_end high $verdict"
  if $verdict = 0
    let missed_top = 1
  end

  let bottom = 0 - bracket
  let level = reference + bottom
  alter vinp dc = $&level
  run
  let q_end = v(q)[length(v(q)) - 1]
  let qb_end = v(qb)[length(v(qb)) - 1]
  let verdict = (q_end lt qb_end) & (q_end lt low_level)
  set q_end = "$&q_end"
  set qb_end = "$&qb_end"
  set verdict = "$&verdict"
  destroy all
  let transients = transients + 1
  echo "offset: held $old bracket bottom dv $&bottom V q $q_end qb $qb_end low $verdict"
  if $verdict = 0
    let missed_bottom = 1
  end

  * halve the bracket down to the resolution
  let lo = 0 - bracket
  let width = 2 * bracket
  if (missed_top = 0) & (missed_bottom = 0)
    * A bracket and a resolution written in decimal rarely halve to each
    * other exactly in binary, so a width within one part in a million of the
    * resolution stops the search.
    while width gt resolution * 1.000001
      let width = width / 2
      let mid = lo + width
      let level = reference + mid
      alter vinp dc = $&level
      run
      let q_end = v(q)[length(v(q)) - 1]
      let qb_end = v(qb)[length(v(qb)) - 1]
      let verdict = ((q_end gt qb_end) & (q_end gt high_level)) - ((q_end lt qb_end) & (q_end lt low_level))
      set q_end = "$&q_end"
      set qb_end = "$&qb_end"
      set verdict = "$&verdict"
      destroy all
      let transients = transients + 1
      let steps = steps + 1
      echo "offset: held $old step $&steps dv $&mid V q $q_end qb $qb_end verdict $verdict"

      * An undecided step, with Q short of a full level at the end of the
      * window, counts as low, so each threshold is the least input that Q
      * resolves high within the window.
      if $verdict lt 1
        let lo = mid
      end
      if $verdict = 0
        let undecided = undecided + 1
      end
    end
    if $old = 0
      let from_low = lo + width / 2
    else
      let from_high = lo + width / 2
    end
  end
end

* A sample that misses the bracket prints 1000 mV with the sign of the side
* it missed, a figure beyond the limit, rather than voiding the run.
if (missed_top = 0) & (missed_bottom = 0)
  let offset_mv = (from_low + from_high) / 2 * 1000
  let hysteresis_mv = (from_low - from_high) / 2 * 1000
  echo "hysteresis_mv = $&hysteresis_mv"
else
  let offset_mv = (missed_top - missed_bottom) * 1000
  if (missed_top = 1) & (missed_bottom = 1)
    let offset_mv = 1000
  end
end
echo "offset_mv = $&offset_mv"
echo "steps = $&steps"
echo "transients = $&transients"
echo "undecided = $&undecided"
.endc
.end
