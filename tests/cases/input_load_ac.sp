* Second method of the decision bench's inp_cap_reset_ff: small-signal load on INP with SAE low

* INP and INN sit at VREF with SAE low, so the input switches are on. The
* load is the imaginary part of the INP source's current at 1 MHz, where the
* hold capacitor and the input device behind the switch have long settled.
* tau_ps is the time constant with which GP follows INP, from the frequency
* at which v(gp) falls to 0.7071 of v(inp).
Vdd vdd 0 {vdd}
Vinn inn 0 {vref}
Vinp inp 0 dc {vref} ac 1
Vsae sae 0 0
Xsense inp inn sae q qb vdd 0 sense_latch
.nodeset v(q)=0 v(qb)={vdd}

.control
ac dec 20 1meg 100g
let follows = mag(v(xsense.gp))
meas ac corner_hz when follows=0.7071 fall=1
let tau_ps = 1e12 / (2 * pi * corner_hz)
let load = -imag(i(vinp)) / (2 * pi * frequency) * 1e15
let load_ff = load[0]
echo "load_ff = $&load_ff"
echo "tau_ps = $&tau_ps"
.endc
.end
