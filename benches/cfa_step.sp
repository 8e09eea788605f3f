* One CC-CFA as a unity-gain amplifier
* Start from the operating point, which the bias holds at every corner, with no supply ramp
Vdd vdd 0 dc {vdd}

* Bias at the top code, the widest loop bandwidth
XBIAS vdd 0 iref ia1 ia2 ivcm ptat_bias
XDAC vdd 0 iref vdd vdd vdd vdd ib1 ib2 tune_dac
XVCM vdd 0 ivcm vcm vcm_ref
Vib1 ibc ib1 dc 0
Vib2 vdd ib2 dc 0
Via2 vdd ia2 dc 0

* Follower with x tied to w and z on the integrator capacitor it sees in the filter
XCFA vdd 0 y w z w ibc ia1 cccfa
XCZ z 0 cap_cmim w=49.12u l=49.12u
Ecm cm 0 vcm 0 1
Vstep src cm pwl(0 0 2u 0 2.001u 20m)
Rs src y 1k
RL w cm 10k
CL w cm 2p

* Force 2 ns steps in the measuring window only, which samples ringing up to 250 MHz
Vtick tick 0 pwl(0 0 1.8u 0 1.801u 1m 1.802u 0 r=1.8u)
Rtick tick 0 1k

.control
set wr_singlescale
set wr_vecnames
echo "step_time_us = 2"
save v(w) v(cm) i(vib1)
tran 2n 4u 1.8u 20n
wrdata cfa_step.txt v(w) v(cm) i(vib1)
.endc
.end
