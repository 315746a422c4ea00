* Seevinck noise margin of two ideal inverters with known trip points

* The control section of seevinck_bitcell8t.sp on the tanh inverters of
* ideal_butterfly.sp. With step inverters the cell holding 0 flips at
* min(trip_right, vdd - trip_left) and the cell holding 1 at
* min(vdd - trip_right, trip_left).
.param vdd=1.2
.param gain=2000
.param trip_right=0.5
.param trip_left=0.6
.csparam top={vdd}

* With the default vntol, the gain-2000 sources accept unconverged points
* past the fold and read 0.7 mV high, so the tolerances are tightened
.option reltol=1e-6 vntol=1e-9

* The 1k output resistors let .nodeset set the start value, which it cannot
* do on a node held by an ideal source. They carry no current.
.subckt inverters qg qbg q qb
Bright qb_drive 0 v = {vdd} / 2 * (1 - tanh({gain} * (v(qg) - {trip_right})))
Bleft q_drive 0 v = {vdd} / 2 * (1 - tanh({gain} * (v(qbg) - {trip_left})))
Rright qb_drive qb 1k
Rleft q_drive q 1k
.ends inverters

* cell holding 0, pushed by QG = Q + Vn and QBG = QB - Vn
Vnoise_zero noise_zero 0 0
Eq_zero qg_zero q_zero noise_zero 0 1
Eqb_zero qb_zero qbg_zero noise_zero 0 1
Xzero qg_zero qbg_zero q_zero qb_zero inverters

* cell holding 1, pushed by QG = Q - Vn and QBG = QB + Vn
Vnoise_one noise_one 0 0
Eq_one q_one qg_one noise_one 0 1
Eqb_one qbg_one qb_one noise_one 0 1
Xone qg_one qbg_one q_one qb_one inverters

.nodeset v(q_zero)=0 v(qb_zero)={vdd} v(q_one)={vdd} v(qb_one)=0

.control
save v(q_zero) v(qb_zero) v(q_one) v(qb_one)

* find each flip on a 5 mV sweep, then sweep at 0.2 mV to 20 mV past it
dc vnoise_zero 0 $&top 0.005
meas dc zero_coarse_v when v(q_zero)=v(qb_zero) cross=1
let zero_end = zero_coarse_v + 0.02
dc vnoise_zero 0 $&zero_end 0.0002
meas dc zero_v when v(q_zero)=v(qb_zero) cross=1
let seevinck_zero_mv = 1000 * zero_v
set zero_mv = $&seevinck_zero_mv

dc vnoise_one 0 $&top 0.005
meas dc one_coarse_v when v(q_one)=v(qb_one) cross=1
let one_end = one_coarse_v + 0.02
dc vnoise_one 0 $&one_end 0.0002
meas dc one_v when v(q_one)=v(qb_one) cross=1
let seevinck_one_mv = 1000 * one_v
set one_mv = $&seevinck_one_mv

* print both lobes and the smaller, or nothing when a lobe has no figure
if $?zero_mv
  if $?one_mv
    compose lobes_mv values $zero_mv $one_mv
    let seevinck_snm_mv = vecmin(lobes_mv)
    echo "seevinck_zero_mv = $zero_mv"
    echo "seevinck_one_mv = $one_mv"
    echo "seevinck_snm_mv = $&seevinck_snm_mv"
  end
end
.endc
.end
