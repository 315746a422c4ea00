* Shortest write word-line pulse that writes bitcell8t

* The cell holds 1 and is written to 0 through ideal bitline drivers. The
* pulse width is halved in one process until the write just succeeds.
.param width=2n

Vdd vdd 0 {vdd}
Vwwl wwl 0 pwl(0 0 0.5n 0 0.52n {vdd} {0.52n + width} {vdd} {0.54n + width} 0)
X0 wwl 0 vdd 0 vdd q qb vdd 0 bitcell8t
.ic v(q)={vdd} v(qb)=0
.tran 2p 5n

.control
save v(q) v(wwl)
let low = 0
let high = 2e-9
let step = 0
repeat 14
  let middle = (low + high) / 2
  alterparam width = $&middle
  reset
  run
  meas tran final find v(q) at=4.9n
  if final < 0.6
    let high = middle
  else
    let low = middle
  end
end
let shortest_pulse_ps = high * 1e12
print shortest_pulse_ps
.endc
.end
