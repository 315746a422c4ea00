* Read of a word right after a read of 0 on col16

* The write drivers write 0 into rows 0 to 14, one row at a time, and then
* the word read1_word into row 15, with the column's write timing. A driver
* cannot always write many rows at once, because their cells hold its low
* write bitline up (0.27 V under sixteen rows at fs_hot). Row 0 is read, a 0
* in every column, and SAE, RWL0 and PCHB fall together at the end of the
* decision window. PCHB rises t_read_precharge after SAE falls, RWL15 rises
* 0.25 ns later as in the access bench, and row 15 is read while rows 0 to
* 14 hold 0 and leak RBL down. VREF stands 30 mV above its design value
* through both reads, against each read of 1. Q starts high, so the read of
* 0 toggles every Q and the read of row 15 toggles each Q of a 1.
* The word is 0xFFFF (65535) unless the row sets read1_word: then every
* bitline stays high together. Under 0x0842 (2114) the lone 1s of columns
* 1, 6 and 11 must hold their bitlines up while every neighbour falls.
* The read of 0 leaves each amplifier's held input node low. When SAE
* falls the node rejoins RBL, and the precharge must lift both.
* Only the instance line names col16. The sources and the measurement use
* rows 0 and 15, PCHB, SAE, every Q and the top-cell labels RBL0 to RBL15.
.param edge=50p
.param settle=0.2n
.param row_gap=0.1n
.param tran_step=50p
.param read1_word=65535

* bit c of the word that row 15 holds, column c's D after row 14's write
.param bit0={floor(read1_word / 1) - 2 * floor(read1_word / 2)}
.param bit1={floor(read1_word / 2) - 2 * floor(read1_word / 4)}
.param bit2={floor(read1_word / 4) - 2 * floor(read1_word / 8)}
.param bit3={floor(read1_word / 8) - 2 * floor(read1_word / 16)}
.param bit4={floor(read1_word / 16) - 2 * floor(read1_word / 32)}
.param bit5={floor(read1_word / 32) - 2 * floor(read1_word / 64)}
.param bit6={floor(read1_word / 64) - 2 * floor(read1_word / 128)}
.param bit7={floor(read1_word / 128) - 2 * floor(read1_word / 256)}
.param bit8={floor(read1_word / 256) - 2 * floor(read1_word / 512)}
.param bit9={floor(read1_word / 512) - 2 * floor(read1_word / 1024)}
.param bit10={floor(read1_word / 1024) - 2 * floor(read1_word / 2048)}
.param bit11={floor(read1_word / 2048) - 2 * floor(read1_word / 4096)}
.param bit12={floor(read1_word / 4096) - 2 * floor(read1_word / 8192)}
.param bit13={floor(read1_word / 8192) - 2 * floor(read1_word / 16384)}
.param bit14={floor(read1_word / 16384) - 2 * floor(read1_word / 32768)}
.param bit15={floor(read1_word / 32768) - 2 * floor(read1_word / 65536)}

* the writes; every time holds between the 50% points of the edges. WE and
* D are set at the start, row r's WWL rises at on_r for t_wp, and each D
* turns to its bit of the word the hold time after row 14's WWL falls
.param step={t_wp + row_gap}
.param on0={t_write_setup}
.param on1={on0 + step}
.param on2={on1 + step}
.param on3={on2 + step}
.param on4={on3 + step}
.param on5={on4 + step}
.param on6={on5 + step}
.param on7={on6 + step}
.param on8={on7 + step}
.param on9={on8 + step}
.param on10={on9 + step}
.param on11={on10 + step}
.param on12={on11 + step}
.param on13={on12 + step}
.param on14={on13 + step}
.param swap_at={on14 + t_wp + t_write_hold}
.param on15={swap_at + t_write_setup}
.param write_end={on15 + t_wp + t_write_hold}
.param release0={write_end + t_write_recovery}
.param read0_on={release0 + edge + settle}
* SAE rises t_sae after RWL0 and falls decision_window later, with RWL0 and PCHB
.param sae0_on={read0_on + t_sae}
.param sae0_off={sae0_on + decision_window}
* PCHB at half VDD rising t_read_precharge after SAE at half VDD falling
.param release1={sae0_off + t_read_precharge}
.param read1_on={release1 + edge + settle}
.param sae1_on={read1_on + t_sae}
.param window={t_sae + decision_window}
.param stop={read1_on + edge + window + 0.2n}

.csparam supply={vdd}
.csparam vref_moved={vref + sense_offset_limit}
.csparam window_s={window}
.csparam read0_at={read0_on}
.csparam read1_at={read1_on}
.csparam precharge_s={t_read_precharge}
.csparam word1={read1_word}

Vdd vdd 0 {vdd}
Vwe we 0 pwl(0 0 {edge} {vdd} {write_end} {vdd} {write_end + edge} 0)
* 0 for rows 0 to 14, then the word's bit for row 15
Vd0 d0 0 pwl(0 0 {swap_at} 0 {swap_at + edge} {vdd * bit0})
Vd1 d1 0 pwl(0 0 {swap_at} 0 {swap_at + edge} {vdd * bit1})
Vd2 d2 0 pwl(0 0 {swap_at} 0 {swap_at + edge} {vdd * bit2})
Vd3 d3 0 pwl(0 0 {swap_at} 0 {swap_at + edge} {vdd * bit3})
Vd4 d4 0 pwl(0 0 {swap_at} 0 {swap_at + edge} {vdd * bit4})
Vd5 d5 0 pwl(0 0 {swap_at} 0 {swap_at + edge} {vdd * bit5})
Vd6 d6 0 pwl(0 0 {swap_at} 0 {swap_at + edge} {vdd * bit6})
Vd7 d7 0 pwl(0 0 {swap_at} 0 {swap_at + edge} {vdd * bit7})
Vd8 d8 0 pwl(0 0 {swap_at} 0 {swap_at + edge} {vdd * bit8})
Vd9 d9 0 pwl(0 0 {swap_at} 0 {swap_at + edge} {vdd * bit9})
Vd10 d10 0 pwl(0 0 {swap_at} 0 {swap_at + edge} {vdd * bit10})
Vd11 d11 0 pwl(0 0 {swap_at} 0 {swap_at + edge} {vdd * bit11})
Vd12 d12 0 pwl(0 0 {swap_at} 0 {swap_at + edge} {vdd * bit12})
Vd13 d13 0 pwl(0 0 {swap_at} 0 {swap_at + edge} {vdd * bit13})
Vd14 d14 0 pwl(0 0 {swap_at} 0 {swap_at + edge} {vdd * bit14})
Vd15 d15 0 pwl(0 0 {swap_at} 0 {swap_at + edge} {vdd * bit15})
Vwwl0 wwl0 0 pwl(0 0 {on0} 0 {on0 + edge} {vdd} {on0 + t_wp} {vdd} {on0 + t_wp + edge} 0)
Vwwl1 wwl1 0 pwl(0 0 {on1} 0 {on1 + edge} {vdd} {on1 + t_wp} {vdd} {on1 + t_wp + edge} 0)
Vwwl2 wwl2 0 pwl(0 0 {on2} 0 {on2 + edge} {vdd} {on2 + t_wp} {vdd} {on2 + t_wp + edge} 0)
Vwwl3 wwl3 0 pwl(0 0 {on3} 0 {on3 + edge} {vdd} {on3 + t_wp} {vdd} {on3 + t_wp + edge} 0)
Vwwl4 wwl4 0 pwl(0 0 {on4} 0 {on4 + edge} {vdd} {on4 + t_wp} {vdd} {on4 + t_wp + edge} 0)
Vwwl5 wwl5 0 pwl(0 0 {on5} 0 {on5 + edge} {vdd} {on5 + t_wp} {vdd} {on5 + t_wp + edge} 0)
Vwwl6 wwl6 0 pwl(0 0 {on6} 0 {on6 + edge} {vdd} {on6 + t_wp} {vdd} {on6 + t_wp + edge} 0)
Vwwl7 wwl7 0 pwl(0 0 {on7} 0 {on7 + edge} {vdd} {on7 + t_wp} {vdd} {on7 + t_wp + edge} 0)
Vwwl8 wwl8 0 pwl(0 0 {on8} 0 {on8 + edge} {vdd} {on8 + t_wp} {vdd} {on8 + t_wp + edge} 0)
Vwwl9 wwl9 0 pwl(0 0 {on9} 0 {on9 + edge} {vdd} {on9 + t_wp} {vdd} {on9 + t_wp + edge} 0)
Vwwl10 wwl10 0 pwl(0 0 {on10} 0 {on10 + edge} {vdd} {on10 + t_wp} {vdd} {on10 + t_wp + edge} 0)
Vwwl11 wwl11 0 pwl(0 0 {on11} 0 {on11 + edge} {vdd} {on11 + t_wp} {vdd} {on11 + t_wp + edge} 0)
Vwwl12 wwl12 0 pwl(0 0 {on12} 0 {on12 + edge} {vdd} {on12 + t_wp} {vdd} {on12 + t_wp + edge} 0)
Vwwl13 wwl13 0 pwl(0 0 {on13} 0 {on13 + edge} {vdd} {on13 + t_wp} {vdd} {on13 + t_wp + edge} 0)
Vwwl14 wwl14 0 pwl(0 0 {on14} 0 {on14 + edge} {vdd} {on14 + t_wp} {vdd} {on14 + t_wp + edge} 0)
Vwwl15 wwl15 0 pwl(0 0 {on15} 0 {on15 + edge} {vdd} {on15 + t_wp} {vdd} {on15 + t_wp + edge} 0)
Vpchb pchb 0 pwl(0 0 {release0} 0 {release0 + edge} {vdd} {sae0_off} {vdd} {sae0_off + edge} 0
+ {release1} 0 {release1 + edge} {vdd})
Vrwl0 rwl0 0 pwl(0 0 {read0_on} 0 {read0_on + edge} {vdd} {sae0_off} {vdd} {sae0_off + edge} 0)
Vrwl15 rwl15 0 pwl(0 0 {read1_on} 0 {read1_on + edge} {vdd})
Vsae sae 0 pwl(0 0 {sae0_on} 0 {sae0_on + edge} {vdd} {sae0_off} {vdd} {sae0_off + edge} 0
+ {sae1_on} 0 {sae1_on + edge} {vdd})
Vvref vref 0 {vref + sense_offset_limit}

Xcol
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ we pchb sae vref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd 0 col16

.ic v(q0)={vdd} v(q1)={vdd} v(q2)={vdd} v(q3)={vdd} v(q4)={vdd} v(q5)={vdd} v(q6)={vdd} v(q7)={vdd}
+ v(q8)={vdd} v(q9)={vdd} v(q10)={vdd} v(q11)={vdd} v(q12)={vdd} v(q13)={vdd} v(q14)={vdd} v(q15)={vdd}

.options klu
.save v(rwl0) v(rwl15) v(sae) v(pchb)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xcol.rbl0) v(xcol.rbl1) v(xcol.rbl2) v(xcol.rbl3) v(xcol.rbl4) v(xcol.rbl5) v(xcol.rbl6) v(xcol.rbl7)
+ v(xcol.rbl8) v(xcol.rbl9) v(xcol.rbl10) v(xcol.rbl11) v(xcol.rbl12) v(xcol.rbl13) v(xcol.rbl14) v(xcol.rbl15)
.tran {tran_step} {stop}

.control
run
echo "supply $&supply" > read_after_read_settings.txt
echo "vref $&vref_moved" >> read_after_read_settings.txt
echo "window $&window_s" >> read_after_read_settings.txt
echo "read0_at $&read0_at" >> read_after_read_settings.txt
echo "read1_at $&read1_at" >> read_after_read_settings.txt
echo "precharge $&precharge_s" >> read_after_read_settings.txt
echo "word1 $&word1" >> read_after_read_settings.txt
set wr_singlescale
set wr_vecnames
wrdata read_after_read_wave.txt v(rwl0) v(rwl15) v(sae) v(pchb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xcol.rbl0) v(xcol.rbl1) v(xcol.rbl2) v(xcol.rbl3) v(xcol.rbl4) v(xcol.rbl5) v(xcol.rbl6) v(xcol.rbl7) v(xcol.rbl8) v(xcol.rbl9) v(xcol.rbl10) v(xcol.rbl11) v(xcol.rbl12) v(xcol.rbl13) v(xcol.rbl14) v(xcol.rbl15)
.endc
.end
