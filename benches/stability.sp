* CC-CFA follower against a small z load
.param cz=20f
Vdd vdd 0 dc {vdd}

* Bias at the top code, the widest loop bandwidth
XBIAS vdd 0 iref ia1 ia2 ivcm ptat_bias
XDAC vdd 0 iref vdd vdd vdd vdd ib1 ib2 tune_dac
XVCM vdd 0 ivcm vcm vcm_ref
Vib1 ibc ib1 dc 0
Vib2 vdd ib2 dc 0
Via2 vdd ia2 dc 0

* Follower with x tied to w and only the bench capacitor on z
XCFA vdd 0 y w z w ibc ia1 cccfa
Cz z 0 {cz}
Ecm cm 0 vcm 0 1
Vstep src cm pwl(0 0 1u 0 1.001u 20m)
Rs src y 1k
RL w cm 10k
CL w cm 2p

.control
set wr_singlescale
set wr_vecnames
echo "step_time_us = 1"
let cz_ff = 1e15 * @cz[capacitance]
echo "cz_ff = $&cz_ff"

* Start from the operating point, so an unstable follower oscillates from the first step
op
let ib_op = 1e6 * vib1#branch
echo "ib_op_ua = $&ib_op"
save v(w) v(cm) i(vib1)
tran 1n 5u 0 1n
wrdata stability.txt v(w) v(cm) i(vib1)
.endc
.end
