* Systematic offset and ratio error of the matched primitives

.param vcm=0.7
.param vdrain=0.6
.param tail=20u
.param reference=10u

* split the gates of every pair around the common mode by the swept diff
Vdiff diff 0 0
Vcm cm 0 {vcm}
Ega ga cm diff 0 0.5
Egb gb cm diff 0 -0.5

* hold the drains of each pair and sink its tail from the common source
Vsa_pair_da sa_pair_da 0 {vdrain}
Vsa_pair_db sa_pair_db 0 {vdrain}
Isa_pair sa_pair_s 0 {tail}
Xsa_pair sa_pair_da sa_pair_db ga gb sa_pair_s 0 sa_pair

Vdiffpair_nf2_da diffpair_nf2_da 0 {vdrain}
Vdiffpair_nf2_db diffpair_nf2_db 0 {vdrain}
Idiffpair_nf2 diffpair_nf2_s 0 {tail}
Xdiffpair_nf2 diffpair_nf2_da diffpair_nf2_db ga gb diffpair_nf2_s 0 diffpair_nf2

Vdiffpair_nf8_da diffpair_nf8_da 0 {vdrain}
Vdiffpair_nf8_db diffpair_nf8_db 0 {vdrain}
Idiffpair_nf8 diffpair_nf8_s 0 {tail}
Xdiffpair_nf8 diffpair_nf8_da diffpair_nf8_db ga gb diffpair_nf8_s 0 diffpair_nf8

* tie both sources of the cross pair to one tail
Vcrosspair_da crosspair_da 0 {vdrain}
Vcrosspair_db crosspair_db 0 {vdrain}
Icrosspair crosspair_s 0 {tail}
Xcrosspair crosspair_da crosspair_db ga gb crosspair_s crosspair_s 0 crosspair

* feed each nfet mirror into DA and hold DB at the voltage of DA
Imirror_1to1 0 mirror_1to1_ref {reference}
Vmirror_1to1_a mirror_1to1_ref mirror_1to1_da 0
Emirror_1to1 mirror_1to1_hold 0 mirror_1to1_da 0 1
Vmirror_1to1_b mirror_1to1_hold mirror_1to1_db 0
Xmirror_1to1 mirror_1to1_da mirror_1to1_db 0 0 mirror_1to1

Imirror_1to2 0 mirror_1to2_ref {reference}
Vmirror_1to2_a mirror_1to2_ref mirror_1to2_da 0
Emirror_1to2 mirror_1to2_hold 0 mirror_1to2_da 0 1
Vmirror_1to2_b mirror_1to2_hold mirror_1to2_db 0
Xmirror_1to2 mirror_1to2_da mirror_1to2_db 0 0 mirror_1to2

Imirror_1to3 0 mirror_1to3_ref {reference}
Vmirror_1to3_a mirror_1to3_ref mirror_1to3_da 0
Emirror_1to3 mirror_1to3_hold 0 mirror_1to3_da 0 1
Vmirror_1to3_b mirror_1to3_hold mirror_1to3_db 0
Xmirror_1to3 mirror_1to3_da mirror_1to3_db 0 0 mirror_1to3

* draw the pfet mirror's reference out of DA, with S at VDD
Vdd vdd 0 {vdd}
Ipmirror_1to2 pmirror_1to2_ref 0 {reference}
Vpmirror_1to2_a pmirror_1to2_da pmirror_1to2_ref 0
Epmirror_1to2 pmirror_1to2_hold 0 pmirror_1to2_da 0 1
Vpmirror_1to2_b pmirror_1to2_db pmirror_1to2_hold 0
Xpmirror_1to2 pmirror_1to2_da pmirror_1to2_db vdd vdd pmirror_1to2

.control
op

* compare each output with its ratio times the reference, in percent
let mirror_1to1_error_pct = (i(vmirror_1to1_b) / (1 * i(vmirror_1to1_a)) - 1) * 100
let mirror_1to2_error_pct = (i(vmirror_1to2_b) / (2 * i(vmirror_1to2_a)) - 1) * 100
let mirror_1to3_error_pct = (i(vmirror_1to3_b) / (3 * i(vmirror_1to3_a)) - 1) * 100
let pmirror_1to2_error_pct = (i(vpmirror_1to2_b) / (2 * i(vpmirror_1to2_a)) - 1) * 100
echo "mirror_1to1_error_pct = $&mirror_1to1_error_pct"
echo "mirror_1to2_error_pct = $&mirror_1to2_error_pct"
echo "mirror_1to3_error_pct = $&mirror_1to3_error_pct"
echo "pmirror_1to2_error_pct = $&pmirror_1to2_error_pct"

* Sweep the gate difference in 10 uV steps and take the point where the two
* drain currents cross, interpolated between the steps. A pair whose offset
* lies outside the sweep fails its measure, which voids the run.
dc vdiff -10m 10m 10u
meas dc sa_pair_offset_v when i(vsa_pair_da)=i(vsa_pair_db)
meas dc diffpair_nf2_offset_v when i(vdiffpair_nf2_da)=i(vdiffpair_nf2_db)
meas dc diffpair_nf8_offset_v when i(vdiffpair_nf8_da)=i(vdiffpair_nf8_db)
meas dc crosspair_offset_v when i(vcrosspair_da)=i(vcrosspair_db)
let sa_pair_offset_mv = sa_pair_offset_v * 1000
let diffpair_nf2_offset_mv = diffpair_nf2_offset_v * 1000
let diffpair_nf8_offset_mv = diffpair_nf8_offset_v * 1000
let crosspair_offset_mv = crosspair_offset_v * 1000
echo "sa_pair_offset_mv = $&sa_pair_offset_mv"
echo "diffpair_nf2_offset_mv = $&diffpair_nf2_offset_mv"
echo "diffpair_nf8_offset_mv = $&diffpair_nf8_offset_mv"
echo "crosspair_offset_mv = $&crosspair_offset_mv"
.endc
.end
