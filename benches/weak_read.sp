* RWL level of the six-sigma weak read cell

* resolution of the search on RWL
.param resolution=0.1m
.param rwl_level={vdd}
.csparam target={weak_read_current}
.csparam resolution={resolution}
.csparam supply={vdd}
.csparam low_level={0.1 * vdd}

Vdd vdd 0 {vdd}
Vrwl rwl 0 {rwl_level}
Vrbl rbl 0 {vdd}
Xweak 0 vdd vdd rwl rbl q qb vdd 0 bitcell8t

.nodeset v(q)=0 v(qb)={vdd}
.option gmin=1e-18

.control
* read the full current with RWL at VDD
op
let into = -i(vrbl)
let stored = v(q)
set into = "$&into"
set stored = "$&stored"
destroy all
let full = $into
let lost = $stored gt low_level
echo "weak_read: target $&target A, full read $&full A, q $stored V"

* read the current with RWL at 0
alterparam rwl_level = 0
reset
op
let into = -i(vrbl)
set into = "$&into"
destroy all
let floor = $into
echo "weak_read: rwl 0 V read $&floor A"

* check the target lies within the port's range
let failed = 0
if target le 0
  echo "weak_read: the target $&target A is not positive"
  let failed = 1
end
if target gt full
  echo "weak_read: the target $&target A exceeds the full read current $&full A"
  let failed = 1
end
if target le floor
  echo "weak_read: the target $&target A is within the current at RWL = 0, $&floor A"
  let failed = 1
end
if lost
  echo "weak_read: the cell lost its value 0 with RWL at VDD"
  let failed = 1
end

* halve the bracket on RWL down to the resolution
if failed = 0
  let low = 0
  let high = supply
  let steps = 0
  while high - low gt resolution
    let middle = (low + high) / 2
    alterparam rwl_level = $&middle
    reset
    op
    let into = -i(vrbl)
    set into = "$&into"
    destroy all
    let steps = steps + 1
    echo "weak_read: step $&steps rwl $&middle V read $into A"
    if $into lt target
      let low = middle
    else
      let high = middle
    end
  end

  * read the current at the middle of the last bracket
  let level = (low + high) / 2
  alterparam rwl_level = $&level
  reset
  op
  let into = -i(vrbl)
  let stored = v(q)
  set into = "$&into"
  set stored = "$&stored"
  destroy all
  if $stored gt low_level
    echo "weak_read: the cell lost its value 0 at RWL $&level V"
  else
    let weak_rwl_v = level
    let weak_read_ua = $into * 1e6
    let full_read_ua = full * 1e6
    echo "weak_rwl_v = $&weak_rwl_v"
    echo "weak_read_ua = $&weak_read_ua"
    echo "full_read_ua = $&full_read_ua"
    echo "steps = $&steps"
  end
end
.endc
.end
