* Ideal col16 for the write pulse bench

* Each cell of row 15 moves a state node towards its WBL with the time
* constant cell_tau while WWL15 is above half VDD, so a pulse writes it when
* it is at least cell_tau ln 2 wide. Each write bitline settles with 10 kohm on
* its capacitance once WE crosses half VDD, and so reaches 10% of VDD after
* 10 kohm x C x ln 10. WBL3 and WBLB4 have their own capacitance.
.param cell_tau=200p
.param bitline_cap=20f
.param wbl3_cap=20f
.param wblb4_cap=20f

.subckt col16 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE PCHB SAE VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS
* column 0
Bdrive0 drive0 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh(({vdd} / 2 - v(D0)) / 0.01)))
Rwbl0 drive0 wbl0 10k
Cwbl0 wbl0 VSS {bitline_cap}
Bdriveb0 driveb0 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh((v(D0) - {vdd} / 2) / 0.01)))
Rwblb0 driveb0 wblb0 10k
Cwblb0 wblb0 VSS {bitline_cap}
Cstate0 state0 VSS 1f
Rstate0 state0 VSS 1e15
Bstate0 VSS state0 I = 1f / {cell_tau} * (v(wbl0) - v(state0)) * (0.5 + 0.5 * tanh((v(WWL15) - {vdd} / 2) / 0.01))
Bq0 x15_0_q VSS V = {vdd} * (0.5 + 0.5 * tanh((v(state0) - {vdd} / 2) / 0.01))
Bqb0 x15_0_qb VSS V = {vdd} - v(x15_0_q)
* column 1
Bdrive1 drive1 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh(({vdd} / 2 - v(D1)) / 0.01)))
Rwbl1 drive1 wbl1 10k
Cwbl1 wbl1 VSS {bitline_cap}
Bdriveb1 driveb1 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh((v(D1) - {vdd} / 2) / 0.01)))
Rwblb1 driveb1 wblb1 10k
Cwblb1 wblb1 VSS {bitline_cap}
Cstate1 state1 VSS 1f
Rstate1 state1 VSS 1e15
Bstate1 VSS state1 I = 1f / {cell_tau} * (v(wbl1) - v(state1)) * (0.5 + 0.5 * tanh((v(WWL15) - {vdd} / 2) / 0.01))
Bq1 x15_1_q VSS V = {vdd} * (0.5 + 0.5 * tanh((v(state1) - {vdd} / 2) / 0.01))
Bqb1 x15_1_qb VSS V = {vdd} - v(x15_1_q)
* column 2
Bdrive2 drive2 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh(({vdd} / 2 - v(D2)) / 0.01)))
Rwbl2 drive2 wbl2 10k
Cwbl2 wbl2 VSS {bitline_cap}
Bdriveb2 driveb2 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh((v(D2) - {vdd} / 2) / 0.01)))
Rwblb2 driveb2 wblb2 10k
Cwblb2 wblb2 VSS {bitline_cap}
Cstate2 state2 VSS 1f
Rstate2 state2 VSS 1e15
Bstate2 VSS state2 I = 1f / {cell_tau} * (v(wbl2) - v(state2)) * (0.5 + 0.5 * tanh((v(WWL15) - {vdd} / 2) / 0.01))
Bq2 x15_2_q VSS V = {vdd} * (0.5 + 0.5 * tanh((v(state2) - {vdd} / 2) / 0.01))
Bqb2 x15_2_qb VSS V = {vdd} - v(x15_2_q)
* column 3
Bdrive3 drive3 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh(({vdd} / 2 - v(D3)) / 0.01)))
Rwbl3 drive3 wbl3 10k
Cwbl3 wbl3 VSS {wbl3_cap}
Bdriveb3 driveb3 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh((v(D3) - {vdd} / 2) / 0.01)))
Rwblb3 driveb3 wblb3 10k
Cwblb3 wblb3 VSS {bitline_cap}
Cstate3 state3 VSS 1f
Rstate3 state3 VSS 1e15
Bstate3 VSS state3 I = 1f / {cell_tau} * (v(wbl3) - v(state3)) * (0.5 + 0.5 * tanh((v(WWL15) - {vdd} / 2) / 0.01))
Bq3 x15_3_q VSS V = {vdd} * (0.5 + 0.5 * tanh((v(state3) - {vdd} / 2) / 0.01))
Bqb3 x15_3_qb VSS V = {vdd} - v(x15_3_q)
* column 4
Bdrive4 drive4 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh(({vdd} / 2 - v(D4)) / 0.01)))
Rwbl4 drive4 wbl4 10k
Cwbl4 wbl4 VSS {bitline_cap}
Bdriveb4 driveb4 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh((v(D4) - {vdd} / 2) / 0.01)))
Rwblb4 driveb4 wblb4 10k
Cwblb4 wblb4 VSS {wblb4_cap}
Cstate4 state4 VSS 1f
Rstate4 state4 VSS 1e15
Bstate4 VSS state4 I = 1f / {cell_tau} * (v(wbl4) - v(state4)) * (0.5 + 0.5 * tanh((v(WWL15) - {vdd} / 2) / 0.01))
Bq4 x15_4_q VSS V = {vdd} * (0.5 + 0.5 * tanh((v(state4) - {vdd} / 2) / 0.01))
Bqb4 x15_4_qb VSS V = {vdd} - v(x15_4_q)
* column 5
Bdrive5 drive5 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh(({vdd} / 2 - v(D5)) / 0.01)))
Rwbl5 drive5 wbl5 10k
Cwbl5 wbl5 VSS {bitline_cap}
Bdriveb5 driveb5 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh((v(D5) - {vdd} / 2) / 0.01)))
Rwblb5 driveb5 wblb5 10k
Cwblb5 wblb5 VSS {bitline_cap}
Cstate5 state5 VSS 1f
Rstate5 state5 VSS 1e15
Bstate5 VSS state5 I = 1f / {cell_tau} * (v(wbl5) - v(state5)) * (0.5 + 0.5 * tanh((v(WWL15) - {vdd} / 2) / 0.01))
Bq5 x15_5_q VSS V = {vdd} * (0.5 + 0.5 * tanh((v(state5) - {vdd} / 2) / 0.01))
Bqb5 x15_5_qb VSS V = {vdd} - v(x15_5_q)
* column 6
Bdrive6 drive6 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh(({vdd} / 2 - v(D6)) / 0.01)))
Rwbl6 drive6 wbl6 10k
Cwbl6 wbl6 VSS {bitline_cap}
Bdriveb6 driveb6 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh((v(D6) - {vdd} / 2) / 0.01)))
Rwblb6 driveb6 wblb6 10k
Cwblb6 wblb6 VSS {bitline_cap}
Cstate6 state6 VSS 1f
Rstate6 state6 VSS 1e15
Bstate6 VSS state6 I = 1f / {cell_tau} * (v(wbl6) - v(state6)) * (0.5 + 0.5 * tanh((v(WWL15) - {vdd} / 2) / 0.01))
Bq6 x15_6_q VSS V = {vdd} * (0.5 + 0.5 * tanh((v(state6) - {vdd} / 2) / 0.01))
Bqb6 x15_6_qb VSS V = {vdd} - v(x15_6_q)
* column 7
Bdrive7 drive7 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh(({vdd} / 2 - v(D7)) / 0.01)))
Rwbl7 drive7 wbl7 10k
Cwbl7 wbl7 VSS {bitline_cap}
Bdriveb7 driveb7 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh((v(D7) - {vdd} / 2) / 0.01)))
Rwblb7 driveb7 wblb7 10k
Cwblb7 wblb7 VSS {bitline_cap}
Cstate7 state7 VSS 1f
Rstate7 state7 VSS 1e15
Bstate7 VSS state7 I = 1f / {cell_tau} * (v(wbl7) - v(state7)) * (0.5 + 0.5 * tanh((v(WWL15) - {vdd} / 2) / 0.01))
Bq7 x15_7_q VSS V = {vdd} * (0.5 + 0.5 * tanh((v(state7) - {vdd} / 2) / 0.01))
Bqb7 x15_7_qb VSS V = {vdd} - v(x15_7_q)
* column 8
Bdrive8 drive8 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh(({vdd} / 2 - v(D8)) / 0.01)))
Rwbl8 drive8 wbl8 10k
Cwbl8 wbl8 VSS {bitline_cap}
Bdriveb8 driveb8 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh((v(D8) - {vdd} / 2) / 0.01)))
Rwblb8 driveb8 wblb8 10k
Cwblb8 wblb8 VSS {bitline_cap}
Cstate8 state8 VSS 1f
Rstate8 state8 VSS 1e15
Bstate8 VSS state8 I = 1f / {cell_tau} * (v(wbl8) - v(state8)) * (0.5 + 0.5 * tanh((v(WWL15) - {vdd} / 2) / 0.01))
Bq8 x15_8_q VSS V = {vdd} * (0.5 + 0.5 * tanh((v(state8) - {vdd} / 2) / 0.01))
Bqb8 x15_8_qb VSS V = {vdd} - v(x15_8_q)
* column 9
Bdrive9 drive9 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh(({vdd} / 2 - v(D9)) / 0.01)))
Rwbl9 drive9 wbl9 10k
Cwbl9 wbl9 VSS {bitline_cap}
Bdriveb9 driveb9 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh((v(D9) - {vdd} / 2) / 0.01)))
Rwblb9 driveb9 wblb9 10k
Cwblb9 wblb9 VSS {bitline_cap}
Cstate9 state9 VSS 1f
Rstate9 state9 VSS 1e15
Bstate9 VSS state9 I = 1f / {cell_tau} * (v(wbl9) - v(state9)) * (0.5 + 0.5 * tanh((v(WWL15) - {vdd} / 2) / 0.01))
Bq9 x15_9_q VSS V = {vdd} * (0.5 + 0.5 * tanh((v(state9) - {vdd} / 2) / 0.01))
Bqb9 x15_9_qb VSS V = {vdd} - v(x15_9_q)
* column 10
Bdrive10 drive10 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh(({vdd} / 2 - v(D10)) / 0.01)))
Rwbl10 drive10 wbl10 10k
Cwbl10 wbl10 VSS {bitline_cap}
Bdriveb10 driveb10 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh((v(D10) - {vdd} / 2) / 0.01)))
Rwblb10 driveb10 wblb10 10k
Cwblb10 wblb10 VSS {bitline_cap}
Cstate10 state10 VSS 1f
Rstate10 state10 VSS 1e15
Bstate10 VSS state10 I = 1f / {cell_tau} * (v(wbl10) - v(state10)) * (0.5 + 0.5 * tanh((v(WWL15) - {vdd} / 2) / 0.01))
Bq10 x15_10_q VSS V = {vdd} * (0.5 + 0.5 * tanh((v(state10) - {vdd} / 2) / 0.01))
Bqb10 x15_10_qb VSS V = {vdd} - v(x15_10_q)
* column 11
Bdrive11 drive11 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh(({vdd} / 2 - v(D11)) / 0.01)))
Rwbl11 drive11 wbl11 10k
Cwbl11 wbl11 VSS {bitline_cap}
Bdriveb11 driveb11 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh((v(D11) - {vdd} / 2) / 0.01)))
Rwblb11 driveb11 wblb11 10k
Cwblb11 wblb11 VSS {bitline_cap}
Cstate11 state11 VSS 1f
Rstate11 state11 VSS 1e15
Bstate11 VSS state11 I = 1f / {cell_tau} * (v(wbl11) - v(state11)) * (0.5 + 0.5 * tanh((v(WWL15) - {vdd} / 2) / 0.01))
Bq11 x15_11_q VSS V = {vdd} * (0.5 + 0.5 * tanh((v(state11) - {vdd} / 2) / 0.01))
Bqb11 x15_11_qb VSS V = {vdd} - v(x15_11_q)
* column 12
Bdrive12 drive12 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh(({vdd} / 2 - v(D12)) / 0.01)))
Rwbl12 drive12 wbl12 10k
Cwbl12 wbl12 VSS {bitline_cap}
Bdriveb12 driveb12 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh((v(D12) - {vdd} / 2) / 0.01)))
Rwblb12 driveb12 wblb12 10k
Cwblb12 wblb12 VSS {bitline_cap}
Cstate12 state12 VSS 1f
Rstate12 state12 VSS 1e15
Bstate12 VSS state12 I = 1f / {cell_tau} * (v(wbl12) - v(state12)) * (0.5 + 0.5 * tanh((v(WWL15) - {vdd} / 2) / 0.01))
Bq12 x15_12_q VSS V = {vdd} * (0.5 + 0.5 * tanh((v(state12) - {vdd} / 2) / 0.01))
Bqb12 x15_12_qb VSS V = {vdd} - v(x15_12_q)
* column 13
Bdrive13 drive13 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh(({vdd} / 2 - v(D13)) / 0.01)))
Rwbl13 drive13 wbl13 10k
Cwbl13 wbl13 VSS {bitline_cap}
Bdriveb13 driveb13 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh((v(D13) - {vdd} / 2) / 0.01)))
Rwblb13 driveb13 wblb13 10k
Cwblb13 wblb13 VSS {bitline_cap}
Cstate13 state13 VSS 1f
Rstate13 state13 VSS 1e15
Bstate13 VSS state13 I = 1f / {cell_tau} * (v(wbl13) - v(state13)) * (0.5 + 0.5 * tanh((v(WWL15) - {vdd} / 2) / 0.01))
Bq13 x15_13_q VSS V = {vdd} * (0.5 + 0.5 * tanh((v(state13) - {vdd} / 2) / 0.01))
Bqb13 x15_13_qb VSS V = {vdd} - v(x15_13_q)
* column 14
Bdrive14 drive14 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh(({vdd} / 2 - v(D14)) / 0.01)))
Rwbl14 drive14 wbl14 10k
Cwbl14 wbl14 VSS {bitline_cap}
Bdriveb14 driveb14 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh((v(D14) - {vdd} / 2) / 0.01)))
Rwblb14 driveb14 wblb14 10k
Cwblb14 wblb14 VSS {bitline_cap}
Cstate14 state14 VSS 1f
Rstate14 state14 VSS 1e15
Bstate14 VSS state14 I = 1f / {cell_tau} * (v(wbl14) - v(state14)) * (0.5 + 0.5 * tanh((v(WWL15) - {vdd} / 2) / 0.01))
Bq14 x15_14_q VSS V = {vdd} * (0.5 + 0.5 * tanh((v(state14) - {vdd} / 2) / 0.01))
Bqb14 x15_14_qb VSS V = {vdd} - v(x15_14_q)
* column 15
Bdrive15 drive15 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh(({vdd} / 2 - v(D15)) / 0.01)))
Rwbl15 drive15 wbl15 10k
Cwbl15 wbl15 VSS {bitline_cap}
Bdriveb15 driveb15 VSS V = {vdd} * (1 - (0.5 + 0.5 * tanh((v(WE) - {vdd} / 2) / 0.01)) * (0.5 + 0.5 * tanh((v(D15) - {vdd} / 2) / 0.01)))
Rwblb15 driveb15 wblb15 10k
Cwblb15 wblb15 VSS {bitline_cap}
Cstate15 state15 VSS 1f
Rstate15 state15 VSS 1e15
Bstate15 VSS state15 I = 1f / {cell_tau} * (v(wbl15) - v(state15)) * (0.5 + 0.5 * tanh((v(WWL15) - {vdd} / 2) / 0.01))
Bq15 x15_15_q VSS V = {vdd} * (0.5 + 0.5 * tanh((v(state15) - {vdd} / 2) / 0.01))
Bqb15 x15_15_qb VSS V = {vdd} - v(x15_15_q)
.ends col16
