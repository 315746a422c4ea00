* Read port with every finger's threshold shifted

* Threshold sigma of one 0.42 by 0.15 um finger of nfet_01v8, from the kit's
* mismatch model (models_fet.spice and models_global.spice under
* $PDK_ROOT/sky130A/libs.tech/combined/continuous): 3.356 mV / sqrt(w l)
* times its width and length factors 1.4187, 1.5483 and 1.8879, which is
* 55.45 mV at every corner. The kit varies only the threshold under mismatch.
.param sigma_vth=55.45m
.param shift_sigma=6
.param shift={shift_sigma * sigma_vth}

* search for the equal shift that reads the weak cell's current
.param shift_top=8
.param shift_resolution=0.001
.param window=40n
.param load={rbl_cap + input_load}
.csparam target={weak_read_current}
.csparam window={window}
.csparam shift_top={shift_top}
.csparam shift_resolution={shift_resolution}
.csparam load={load}
.csparam swing={read_swing}
.csparam level={vdd - read_swing}
.csparam low_level={0.1 * vdd}

Vdd vdd 0 {vdd}
Vweak weak 0 {weak_rwl}

* The kit's nfet_01v8 computes its own delvto and takes none from the
* instance, so every finger's shift is a source in series with its gate.
* RA and RD are written as single fingers, as extraction gives them, because
* two-finger devices read more current at fs in a schematic run.
Vrbl_shift rbl_shift 0 {vdd}
Vga_shift1 vdd ga_shift1 {shift}
Vga_shift2 vdd ga_shift2 {shift}
Vgd_shift1 vdd gd_shift1 {shift}
Vgd_shift2 vdd gd_shift2 {shift}
XRA_shift1 rbl_shift ga_shift1 n1_shift 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XRA_shift2 rbl_shift ga_shift2 n1_shift 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XRD_shift1 n1_shift gd_shift1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XRD_shift2 n1_shift gd_shift2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1

* same shifted port on the floating bitline
Cshift rbl_shift_float 0 {load}
Vga_float1 vdd ga_float1 {shift}
Vga_float2 vdd ga_float2 {shift}
Vgd_float1 vdd gd_float1 {shift}
Vgd_float2 vdd gd_float2 {shift}
XRA_float1 rbl_shift_float ga_float1 n1_float 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XRA_float2 rbl_shift_float ga_float2 n1_float 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XRD_float1 n1_float gd_float1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XRD_float2 n1_float gd_float2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1

* nominal port with RWL lowered, held and floating
Vrbl_lowered rbl_lowered 0 {vdd}
XRA_lowered1 rbl_lowered weak n1_lowered 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XRA_lowered2 rbl_lowered weak n1_lowered 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XRD_lowered1 n1_lowered vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XRD_lowered2 n1_lowered vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
Clowered rbl_lowered_float 0 {load}
XRA_lowered_float1 rbl_lowered_float weak n1_lowered_float 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XRA_lowered_float2 rbl_lowered_float weak n1_lowered_float 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XRD_lowered_float1 n1_lowered_float vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XRD_lowered_float2 n1_lowered_float vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1

* nominal port with RWL at VDD
Vrbl_port rbl_port 0 {vdd}
XRA_port1 rbl_port vdd n1_port 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XRA_port2 rbl_port vdd n1_port 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XRD_port1 n1_port vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XRD_port2 n1_port vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1

* The whole cell holding 0 with RWL lowered, held and floating. Under
* --schematic it is the schematic's two-finger cell, and without it the
* extracted cell that benches/weak_read.sp calibrates.
Vrbl_cell rbl_cell 0 {vdd}
Xcell 0 vdd vdd weak rbl_cell q_cell qb_cell vdd 0 bitcell8t
Ccell rbl_cell_float 0 {load}
Xcell_float 0 vdd vdd weak rbl_cell_float q_cell_float qb_cell_float vdd 0 bitcell8t
.nodeset v(q_cell)=0 v(qb_cell)={vdd}

* Hold every floating bitline at VDD through the operating point (no uic),
* so that each port starts in its steady state when it is released
.ic v(rbl_shift_float)={vdd} v(rbl_lowered_float)={vdd} v(rbl_cell_float)={vdd}
.ic v(q_cell_float)=0 v(qb_cell_float)={vdd}
.option gmin=1e-18

.control
* read the currents at RBL = VDD
op
let shifted_read_ua = -i(vrbl_shift) * 1e6
let lowered_read_ua = -i(vrbl_lowered) * 1e6
let port_read_ua = -i(vrbl_port) * 1e6
let cell_read_ua = -i(vrbl_cell) * 1e6
echo "shifted_read_ua = $&shifted_read_ua"
echo "lowered_read_ua = $&lowered_read_ua"
echo "port_read_ua = $&port_read_ua"
echo "cell_read_ua = $&cell_read_ua"
destroy all

* time each bitline's swing from the release
save v(rbl_shift_float) v(rbl_lowered_float) v(rbl_cell_float) v(q_cell_float)
tran 1p $&window
meas tran shifted_fall when v(rbl_shift_float)=$&level fall=1
meas tran lowered_fall when v(rbl_lowered_float)=$&level fall=1
meas tran cell_fall when v(rbl_cell_float)=$&level fall=1
let shifted_discharge_ps = shifted_fall * 1e12
let lowered_discharge_ps = lowered_fall * 1e12
let cell_discharge_ps = cell_fall * 1e12
let cell_q_v = v(q_cell_float)[length(v(q_cell_float)) - 1]
if cell_q_v gt low_level
  echo "read_port_shifted: the floating cell lost its value 0, q $&cell_q_v V"
else
  echo "shifted_discharge_ps = $&shifted_discharge_ps"
  echo "lowered_discharge_ps = $&lowered_discharge_ps"
  echo "cell_discharge_ps = $&cell_discharge_ps"
end
destroy all

* check the bracket, the port reads the target between no shift and the top
let low = 0
let high = shift_top
let steps = 0
alterparam shift_sigma = 0
reset
op
let into = -i(vrbl_shift)
set unshifted = "$&into"
destroy all
alterparam shift_sigma = $&high
reset
op
let into = -i(vrbl_shift)
set into = "$&into"
destroy all
echo "read_port_shifted: target $&target A, no shift $unshifted A, $&high sigma $into A"
let failed = 0
if $into gt target
  echo "read_port_shifted: a shift of $&high sigma still reads more than the target"
  let failed = 1
end
if $unshifted le target
  echo "read_port_shifted: the unshifted port reads no more than the target"
  let failed = 1
end

* halve the bracket on the shift down to its resolution
if failed = 0
  while high - low gt shift_resolution
    let middle = (low + high) / 2
    alterparam shift_sigma = $&middle
    reset
    op
    let into = -i(vrbl_shift)
    set into = "$&into"
    destroy all
    let steps = steps + 1
    echo "read_port_shifted: step $&steps shift $&middle sigma read $into A"
    if $into gt target
      let low = middle
    else
      let high = middle
    end
  end

  * read and time the port at the equal shift
  let equal = (low + high) / 2
  alterparam shift_sigma = $&equal
  reset
  op
  let equal_read_ua = -i(vrbl_shift) * 1e6
  set equal_read = "$&equal_read_ua"
  destroy all
  save v(rbl_shift_float)
  tran 1p $&window
  meas tran equal_fall when v(rbl_shift_float)=$&level fall=1
  let equal_discharge_ps = equal_fall * 1e12
  set equal_discharge = "$&equal_discharge_ps"
  destroy all
  let equal_shift_sigma = equal
  echo "equal_shift_sigma = $&equal_shift_sigma"
  echo "equal_read_ua = $equal_read"
  echo "equal_discharge_ps = $equal_discharge"
end
.endc
.end
