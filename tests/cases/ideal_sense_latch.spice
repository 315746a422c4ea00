* Behavioural sense_latch with a set offset, hysteresis, delays and input load

* While SAE is high, Q is pulled with time constant rise or fall towards
* swing * VDD when INP - INN is above the threshold, and towards
* (1 - swing) * VDD when it is below. While SAE is low, Q holds on its
* capacitor. The threshold is offset + hysteresis while Q is low and
* offset - hysteresis while Q is high. QB is VDD - Q. While SAE is low, INP
* also charges behind_cap on GP through behind_res, as the real cell's hold
* capacitor lies behind its input switch.
.subckt sense_latch INP INN SAE Q QB VDD VSS params: offset=0 hysteresis=0 rise=100p fall=100p swing=1 input_cap=1e-18 behind_cap=1e-18 behind_res=1k
Cin INP VSS {input_cap}
Cbehind GP VSS {behind_cap}
Bswitch INP GP i = u(0.5 * v(VDD, VSS) - v(SAE, VSS)) * v(INP, GP) / {behind_res}
Cq Q VSS 10f
Bpull VSS Q i = 10f * u(v(SAE, VSS) - 0.5 * v(VDD, VSS)) * (v(target, VSS) - v(Q, VSS))
+ / (v(target, VSS) > v(Q, VSS) ? {rise} : {fall})
Btarget target VSS v = v(VDD, VSS) * ((1 - {swing}) + (2 * {swing} - 1)
+ * 0.5 * (1 + tanh((v(INP, INN) - {offset} - {hysteresis} * (1 - 2 * v(Q, VSS) / v(VDD, VSS))) / 10u)))
Eqb qb_drive VSS VDD Q 1
Rqb qb_drive QB 1k
.ends sense_latch
