* Read access of the farthest row of col16

* Row 15 is written through the write drivers and read four times: a 0,
* a 1, a 0 of the weak cell, whose RWL rises only to weak_rwl, and the word
* 0x0842. In the first three every column gets the same data, so VREF can be
* moved 30 mV against each read. The word's lone 1s in columns 1, 6 and 11
* are read while every neighbouring read bitline discharges, with VREF moved
* 30 mV up against them. Q starts high, so every read but the last toggles
* every Q, and a lost write or a wrong read leaves Q where it was; in the
* last the lone 1s toggle and the other Qs must stay at 0. A fill pulse
* writes the unselected rows all at once, meant to leave the opposite of
* row 15 in them: 0 under a read of 1, which leaks RBL down, and 1 under a
* read of 0. At fs_hot the fills of 1 in the third and fourth phases leave
* those rows at 0 (vestile:misses:access_fill in signoff/pending).
* Only the instance line names col16. The sources and the measurement use
* row 15, every Q and the top-cell labels RBL0, RBL1, RBL6 and RBL11, so
* another array of sixteen rows and columns takes this deck with its own
* instance line.
.param edge=50p
.param fill_width=1.5n
.param fill_setup=0.5n
.param fill_hold=0.3n
.param settle=0.2n
.param window=8n
.param tran_step=50p

* one write phase: rows 0 to 14 with a long pulse, then row 15 with the
* column's own setup, pulse and hold; every edge takes 50 ps, so each of
* these times holds between the 50% points of its edges
.param fill_to={fill_setup + edge + fill_width}
.param swap_at={fill_to + edge + fill_hold}
.param row_on={swap_at + t_write_setup}
.param row_off={row_on + t_wp}
.param write_end={row_off + t_write_hold}
* PCHB rises t_write_recovery after WE falls, and no sooner than
* t_read_precharge after SAE fell at the end of the phase before
.param release={max(write_end + t_write_recovery, t_read_precharge - edge)}
.param rwl_on={release + edge + settle}
.param phase={rwl_on + window + edge}

.param phase1=0
.param phase2={phase}
.param phase3={2 * phase}
.param phase4={3 * phase}
.csparam read0_at={phase1 + rwl_on}
.csparam read1_at={phase2 + rwl_on}
.csparam weak_at={phase3 + rwl_on}
.csparam lone_at={phase4 + rwl_on}
.csparam window_s={window}
.csparam sense_s={t_sae}
.csparam overdrive_v={vod}
.csparam swing_margin_v={sae_swing_margin}
.csparam vref_low={vref - sense_offset_limit}
.csparam vref_high={vref + sense_offset_limit}
.csparam supply={vdd}
.csparam weak_level={weak_rwl}
.param stop={4 * phase}

Vdd vdd 0 {vdd}

* write enable: high through each write phase
Vwe we 0 pwl(0 0
+ {phase1} 0 {phase1 + edge} {vdd} {phase1 + write_end} {vdd} {phase1 + write_end + edge} 0
+ {phase2} 0 {phase2 + edge} {vdd} {phase2 + write_end} {vdd} {phase2 + write_end + edge} 0
+ {phase3} 0 {phase3 + edge} {vdd} {phase3 + write_end} {vdd} {phase3 + write_end + edge} 0
+ {phase4} 0 {phase4 + edge} {vdd} {phase4 + write_end} {vdd} {phase4 + write_end + edge} 0)

* data: 1 then 0 for the first read, 0 then 1 for the second, 1 then 0 for
* the weak read; the first phase writes 1 into all sixteen rows. For the
* word, d of columns 1, 6 and 11 gives 0 then 1, and dn of the others 1 then 0.
Vd d 0 pwl(0 {vdd}
+ {phase1 + swap_at} {vdd} {phase1 + swap_at + edge} 0
+ {phase2} 0 {phase2 + swap_at} 0 {phase2 + swap_at + edge} {vdd}
+ {phase3} {vdd} {phase3 + edge} {vdd} {phase3 + swap_at} {vdd} {phase3 + swap_at + edge} 0
+ {phase4} 0 {phase4 + swap_at} 0 {phase4 + swap_at + edge} {vdd})
Vdn dn 0 pwl(0 {vdd}
+ {phase1 + swap_at} {vdd} {phase1 + swap_at + edge} 0
+ {phase2} 0 {phase2 + swap_at} 0 {phase2 + swap_at + edge} {vdd}
+ {phase3} {vdd} {phase3 + edge} {vdd} {phase3 + swap_at} {vdd} {phase3 + swap_at + edge} 0
+ {phase4} 0 {phase4 + edge} {vdd} {phase4 + swap_at} {vdd} {phase4 + swap_at + edge} 0)

* word lines of the unselected rows
Vfill fill 0 pwl(0 0
+ {phase1 + fill_setup} 0 {phase1 + fill_setup + edge} {vdd} {phase1 + fill_to} {vdd} {phase1 + fill_to + edge} 0
+ {phase2 + fill_setup} 0 {phase2 + fill_setup + edge} {vdd} {phase2 + fill_to} {vdd} {phase2 + fill_to + edge} 0
+ {phase3 + fill_setup} 0 {phase3 + fill_setup + edge} {vdd} {phase3 + fill_to} {vdd} {phase3 + fill_to + edge} 0
+ {phase4 + fill_setup} 0 {phase4 + fill_setup + edge} {vdd} {phase4 + fill_to} {vdd} {phase4 + fill_to + edge} 0)

* row 15: the first phase's fill pulse, then one write pulse in each phase
Vwwl wwl15 0 pwl(0 0
+ {phase1 + fill_setup} 0 {phase1 + fill_setup + edge} {vdd} {phase1 + fill_to} {vdd} {phase1 + fill_to + edge} 0
+ {phase1 + row_on} 0 {phase1 + row_on + edge} {vdd} {phase1 + row_off} {vdd} {phase1 + row_off + edge} 0
+ {phase2 + row_on} 0 {phase2 + row_on + edge} {vdd} {phase2 + row_off} {vdd} {phase2 + row_off + edge} 0
+ {phase3 + row_on} 0 {phase3 + row_on + edge} {vdd} {phase3 + row_off} {vdd} {phase3 + row_off + edge} 0
+ {phase4 + row_on} 0 {phase4 + row_on + edge} {vdd} {phase4 + row_off} {vdd} {phase4 + row_off + edge} 0)

* precharge released at `release`, and low again after the window
Vpchb pchb 0 pwl(0 0
+ {phase1 + release} 0 {phase1 + release + edge} {vdd}
+ {phase2 - edge} {vdd} {phase2} 0
+ {phase2 + release} 0 {phase2 + release + edge} {vdd}
+ {phase3 - edge} {vdd} {phase3} 0
+ {phase3 + release} 0 {phase3 + release + edge} {vdd}
+ {phase4 - edge} {vdd} {phase4} 0
+ {phase4 + release} 0 {phase4 + release + edge} {vdd})

* read word line of row 15, weak_rwl for the third read and full for the others
Vrwl rwl15 0 pwl(0 0
+ {phase1 + rwl_on} 0 {phase1 + rwl_on + edge} {vdd} {phase2 - edge} {vdd} {phase2} 0
+ {phase2 + rwl_on} 0 {phase2 + rwl_on + edge} {vdd} {phase3 - edge} {vdd} {phase3} 0
+ {phase3 + rwl_on} 0 {phase3 + rwl_on + edge} {weak_rwl} {phase4 - edge} {weak_rwl} {phase4} 0
+ {phase4 + rwl_on} 0 {phase4 + rwl_on + edge} {vdd})

* sense enable t_sae after each RWL edge, low again at the end of the window
Vsae sae 0 pwl(0 0
+ {phase1 + rwl_on + t_sae} 0 {phase1 + rwl_on + t_sae + edge} {vdd} {phase2 - edge} {vdd} {phase2} 0
+ {phase2 + rwl_on + t_sae} 0 {phase2 + rwl_on + t_sae + edge} {vdd} {phase3 - edge} {vdd} {phase3} 0
+ {phase3 + rwl_on + t_sae} 0 {phase3 + rwl_on + t_sae + edge} {vdd} {phase4 - edge} {vdd} {phase4} 0
+ {phase4 + rwl_on + t_sae} 0 {phase4 + rwl_on + t_sae + edge} {vdd})

* VREF moved 30 mV against each read: down for a 0, up for a 1 and for the word's lone 1s
Vvref vref 0 pwl(0 {vref - sense_offset_limit}
+ {phase2} {vref - sense_offset_limit} {phase2 + edge} {vref + sense_offset_limit}
+ {phase3} {vref + sense_offset_limit} {phase3 + edge} {vref - sense_offset_limit}
+ {phase4} {vref - sense_offset_limit} {phase4 + edge} {vref + sense_offset_limit})

Xcol
+ fill fill fill fill fill fill fill fill fill fill fill fill fill fill fill wwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ dn d dn dn dn dn d dn dn dn dn d dn dn dn dn
+ we pchb sae vref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd 0 col16

* Q high before the first read of 0
.ic v(q0)={vdd} v(q1)={vdd} v(q2)={vdd} v(q3)={vdd} v(q4)={vdd} v(q5)={vdd} v(q6)={vdd} v(q7)={vdd}
+ v(q8)={vdd} v(q9)={vdd} v(q10)={vdd} v(q11)={vdd} v(q12)={vdd} v(q13)={vdd} v(q14)={vdd} v(q15)={vdd}

.options klu
.save v(rwl15) v(sae) v(q0) v(q1) v(xcol.rbl0) v(xcol.rbl1)
+ v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xcol.rbl6) v(xcol.rbl11)
.tran {tran_step} {stop}

.control
run

* each read's start, expected value, VREF and RWL level, then the waveforms
echo "supply $&supply" > access_reads.txt
echo "window $&window_s" >> access_reads.txt
echo "sense $&sense_s" >> access_reads.txt
echo "overdrive $&overdrive_v" >> access_reads.txt
echo "swing_margin $&swing_margin_v" >> access_reads.txt
echo "read $&read0_at 0 $&vref_low $&supply nominal" >> access_reads.txt
echo "read $&read1_at 1 $&vref_high $&supply nominal" >> access_reads.txt
echo "read $&weak_at 0 $&vref_low $&weak_level weak" >> access_reads.txt
echo "read $&lone_at 1 $&vref_high $&supply nominal 0x0842" >> access_reads.txt
set wr_singlescale
set wr_vecnames
wrdata access_wave.txt v(rwl15) v(sae) v(q0) v(q1) v(xcol.rbl0) v(xcol.rbl1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xcol.rbl6) v(xcol.rbl11)
.endc
.end
