* Threshold of one read-port finger

* One 0.42 by 0.15 um finger of RA or RD, on in saturation
Vdd vdd 0 {vdd}
Xfinger vdd vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1

* Place an idle cell because signoff runs only decks that place a cell of
* the project. It holds 0 with both word lines low and takes no part.
Xidle 0 vdd vdd 0 vdd q qb vdd 0 bitcell8t
.nodeset v(q)=0 v(qb)={vdd}

.control
op
let vth_mv = @m.xfinger.msky130_fd_pr__nfet_01v8[vth] * 1000
let drain_ua = -i(vdd) * 1e6
echo "vth_mv = $&vth_mv"
echo "drain_ua = $&drain_ua"
.endc
.end
