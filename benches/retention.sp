* Data retention voltage of bitcell8t

* The hold butterflies of benches/butterfly.sp, from the opened cell and from
* the forced-port pair, taken again at every 10 mV step of a falling supply,
* down to 20 mV
.param supply={vdd}
.csparam top={vdd}
Vdd vdd 0 {supply}
Vin in 0 0
Xopen 0 vdd vdd 0 vdd q_open qb_open in in vdd 0 bitcell8t_open
Xright 0 vdd vdd 0 vdd in qb_forced vdd 0 bitcell8t
Xleft 0 vdd vdd 0 vdd q_forced in vdd 0 bitcell8t

.dc Vin 0 {supply} {supply/100}

.control
save v(in) v(qb_open) v(q_open) v(qb_forced) v(q_forced)
set wr_singlescale

* sweep every supply step and append its curves with the supply as a column
let index = 0
let supply = top
while supply > 0.015
  alterparam supply = $&supply
  reset
  run
  let level = v(in) * 0 + $&supply
  wrdata retention.txt level v(qb_open) v(q_open)
  wrdata retention_forced.txt level v(qb_forced) v(q_forced)
  set appendwrite
  let index = index + 1
  let supply = top - 0.01 * index
end
.endc
.end
