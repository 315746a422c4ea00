* Off-device currents of bitcell8t in standby

* The circuit of benches/leakage.sp on the schematic netlist, where every
* device keeps its name. Run it with signoff sim --schematic.
Vdd_one vdd_one 0 {vdd}
Vwbl_one wbl_one 0 {vdd}
Vwblb_one wblb_one 0 {vdd}
Vrbl_one rbl_one 0 {vdd}
Xone 0 wbl_one wblb_one 0 rbl_one q_one qb_one vdd_one 0 bitcell8t

Vdd_zero vdd_zero 0 {vdd}
Vwbl_zero wbl_zero 0 {vdd}
Vwblb_zero wblb_zero 0 {vdd}
Vrbl_zero rbl_zero 0 {vdd}
Xzero 0 wbl_zero wblb_zero 0 rbl_zero q_zero qb_zero vdd_zero 0 bitcell8t

.nodeset v(q_one)={vdd} v(qb_one)=0 v(q_zero)=0 v(qb_zero)={vdd}
* lower gmin as benches/leakage.sp does
.option gmin=1e-15

.control
op

* sum the drain currents of the devices that are off
let devices_one_pa = 1e12 * (abs(@m.xone.xpu_r.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xone.xpd_l.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xone.xpg_r.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xone.xra.msky130_fd_pr__nfet_01v8[id]))
let devices_zero_pa = 1e12 * (abs(@m.xzero.xpu_l.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xzero.xpd_r.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xzero.xpg_l.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xzero.xra.msky130_fd_pr__nfet_01v8[id]))

* add the junction and GIDL currents of every device, each drawn from a rail,
* a bitline or a storage node; the two junctions on N1 are left out, because
* the off XRA feeds them and its drain current holds them already
let junction_one_pa = 0
let junction_one_pa = junction_one_pa + 1e12 * (abs(@m.xone.xpu_l.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xone.xpu_l.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xone.xpu_l.msky130_fd_pr__pfet_01v8[igidl]) + abs(@m.xone.xpu_l.msky130_fd_pr__pfet_01v8[igisl]))
let junction_one_pa = junction_one_pa + 1e12 * (abs(@m.xone.xpu_r.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xone.xpu_r.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xone.xpu_r.msky130_fd_pr__pfet_01v8[igidl]) + abs(@m.xone.xpu_r.msky130_fd_pr__pfet_01v8[igisl]))
let junction_one_pa = junction_one_pa + 1e12 * (abs(@m.xone.xpd_l.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xone.xpd_l.msky130_fd_pr__nfet_01v8[ibs]) + abs(@m.xone.xpd_l.msky130_fd_pr__nfet_01v8[igidl]) + abs(@m.xone.xpd_l.msky130_fd_pr__nfet_01v8[igisl]))
let junction_one_pa = junction_one_pa + 1e12 * (abs(@m.xone.xpd_r.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xone.xpd_r.msky130_fd_pr__nfet_01v8[ibs]) + abs(@m.xone.xpd_r.msky130_fd_pr__nfet_01v8[igidl]) + abs(@m.xone.xpd_r.msky130_fd_pr__nfet_01v8[igisl]))
let junction_one_pa = junction_one_pa + 1e12 * (abs(@m.xone.xpg_l.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xone.xpg_l.msky130_fd_pr__nfet_01v8[ibs]) + abs(@m.xone.xpg_l.msky130_fd_pr__nfet_01v8[igidl]) + abs(@m.xone.xpg_l.msky130_fd_pr__nfet_01v8[igisl]))
let junction_one_pa = junction_one_pa + 1e12 * (abs(@m.xone.xpg_r.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xone.xpg_r.msky130_fd_pr__nfet_01v8[ibs]) + abs(@m.xone.xpg_r.msky130_fd_pr__nfet_01v8[igidl]) + abs(@m.xone.xpg_r.msky130_fd_pr__nfet_01v8[igisl]))
let junction_one_pa = junction_one_pa + 1e12 * (abs(@m.xone.xra.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xone.xra.msky130_fd_pr__nfet_01v8[igidl]) + abs(@m.xone.xra.msky130_fd_pr__nfet_01v8[igisl]))
let junction_one_pa = junction_one_pa + 1e12 * (abs(@m.xone.xrd.msky130_fd_pr__nfet_01v8[ibs]) + abs(@m.xone.xrd.msky130_fd_pr__nfet_01v8[igidl]) + abs(@m.xone.xrd.msky130_fd_pr__nfet_01v8[igisl]))
let junction_zero_pa = 0
let junction_zero_pa = junction_zero_pa + 1e12 * (abs(@m.xzero.xpu_l.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xzero.xpu_l.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xzero.xpu_l.msky130_fd_pr__pfet_01v8[igidl]) + abs(@m.xzero.xpu_l.msky130_fd_pr__pfet_01v8[igisl]))
let junction_zero_pa = junction_zero_pa + 1e12 * (abs(@m.xzero.xpu_r.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xzero.xpu_r.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xzero.xpu_r.msky130_fd_pr__pfet_01v8[igidl]) + abs(@m.xzero.xpu_r.msky130_fd_pr__pfet_01v8[igisl]))
let junction_zero_pa = junction_zero_pa + 1e12 * (abs(@m.xzero.xpd_l.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xzero.xpd_l.msky130_fd_pr__nfet_01v8[ibs]) + abs(@m.xzero.xpd_l.msky130_fd_pr__nfet_01v8[igidl]) + abs(@m.xzero.xpd_l.msky130_fd_pr__nfet_01v8[igisl]))
let junction_zero_pa = junction_zero_pa + 1e12 * (abs(@m.xzero.xpd_r.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xzero.xpd_r.msky130_fd_pr__nfet_01v8[ibs]) + abs(@m.xzero.xpd_r.msky130_fd_pr__nfet_01v8[igidl]) + abs(@m.xzero.xpd_r.msky130_fd_pr__nfet_01v8[igisl]))
let junction_zero_pa = junction_zero_pa + 1e12 * (abs(@m.xzero.xpg_l.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xzero.xpg_l.msky130_fd_pr__nfet_01v8[ibs]) + abs(@m.xzero.xpg_l.msky130_fd_pr__nfet_01v8[igidl]) + abs(@m.xzero.xpg_l.msky130_fd_pr__nfet_01v8[igisl]))
let junction_zero_pa = junction_zero_pa + 1e12 * (abs(@m.xzero.xpg_r.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xzero.xpg_r.msky130_fd_pr__nfet_01v8[ibs]) + abs(@m.xzero.xpg_r.msky130_fd_pr__nfet_01v8[igidl]) + abs(@m.xzero.xpg_r.msky130_fd_pr__nfet_01v8[igisl]))
let junction_zero_pa = junction_zero_pa + 1e12 * (abs(@m.xzero.xra.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xzero.xra.msky130_fd_pr__nfet_01v8[igidl]) + abs(@m.xzero.xra.msky130_fd_pr__nfet_01v8[igisl]))
let junction_zero_pa = junction_zero_pa + 1e12 * (abs(@m.xzero.xrd.msky130_fd_pr__nfet_01v8[ibs]) + abs(@m.xzero.xrd.msky130_fd_pr__nfet_01v8[igidl]) + abs(@m.xzero.xrd.msky130_fd_pr__nfet_01v8[igisl]))

* sum the currents drawn from the supply and bitlines
let supply_one_pa = -1e12 * (i(vdd_one) + i(vwbl_one) + i(vwblb_one) + i(vrbl_one))
let supply_zero_pa = -1e12 * (i(vdd_zero) + i(vwbl_zero) + i(vwblb_zero) + i(vrbl_zero))

* check the stored values
let q_one_v = v(q_one)
let q_zero_v = v(q_zero)
print devices_one_pa devices_zero_pa junction_one_pa junction_zero_pa supply_one_pa supply_zero_pa q_one_v q_zero_v
.endc
.end
