* Seevinck noise margin of bitcell8t

* The loop of bitcell8t_open is closed through two series sources of equal
* value Vn, poled to push the cell towards the other value (E. Seevinck,
* F. J. List, J. Lohstroh, IEEE JSSC, 1987). The largest Vn at which the cell
* keeps its value is the side of the largest square in that lobe. Both word
* lines are low and every bitline is at VDD.
.csparam top={vdd}
Vdd vdd 0 {vdd}

* cell holding 0, pushed by QG = Q + Vn and QBG = QB - Vn
Vnoise_zero noise_zero 0 0
Eq_zero qg_zero q_zero noise_zero 0 1
Eqb_zero qb_zero qbg_zero noise_zero 0 1
Xzero 0 vdd vdd 0 vdd q_zero qb_zero qg_zero qbg_zero vdd 0 bitcell8t_open

* cell holding 1, pushed by QG = Q - Vn and QBG = QB + Vn
Vnoise_one noise_one 0 0
Eq_one q_one qg_one noise_one 0 1
Eqb_one qbg_one qb_one noise_one 0 1
Xone 0 vdd vdd 0 vdd q_one qb_one qg_one qbg_one vdd 0 bitcell8t_open

.nodeset v(q_zero)=0 v(qb_zero)={vdd} v(q_one)={vdd} v(qb_one)=0

.control
save v(q_zero) v(qb_zero) v(q_one) v(qb_one)

* Each lobe is swept on its own, up from 0. Every point starts from the one
* before, so the cell holds its value up to the fold and flips at the next
* step. A cell that starts in the wrong value never crosses, and the measure
* fails. Past the flip the gates sit beyond the rails and every point needs
* gmin stepping, so a 5 mV sweep finds the flip and the 0.2 mV sweep stops
* 20 mV after it.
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
