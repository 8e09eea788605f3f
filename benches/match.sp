* One CC-CFA at the nominal code, small-signal Rx and alpha
Vdd vdd 0 dc {vdd}
.param code=5
.include benches/code_pins.inc

* Bias blocks as in the filter
XBIAS vdd 0 iref ia1 ia2 ivcm ptat_bias
XDAC vdd 0 iref d0 d1 d2 d3 ib1 ib2 tune_dac
XVCM vdd 0 ivcm vcm vcm_ref
Vib1 ibc ib1 dc 0
Vib2 vdd ib2 dc 0
Via2 vdd ia2 dc 0

* Conveyor with y and z held at vcm and a test current into x
XCFA vdd 0 y x z w ibc ia1 cccfa
Ecm cm 0 vcm 0 1
Vy y cm dc 0
Vz z cm dc 0
Ix 0 x dc 0 ac 1
RL w cm 10k

.control
op
* Read the code back from the pins, so the log names the code that --at set
let code_read = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3)) / v(vdd)
echo "code = $&code_read"
let ib = 1e6*i(vib1)
echo "ib_ua = $&ib"

* Read Rx and alpha well below f0, where both are real
* The test current flows into x, and a positive conveyor drives its copy into z, out of Vz.
ac lin 1 100k 100k
let rx = 1e-3*real(v(x)-v(y))
let alpha = -real(i(vz))
echo "rx_kohm = $&rx"
echo "alpha = $&alpha"
.endc
.end
