* Elltune band-pass biquad

.subckt elltune vdd vss in out vcm d0 d1 d2 d3

* Bias
XBIAS vdd vss iref ia1 ia2 ivcm ptat_bias
XDAC vdd vss iref d0 d1 d2 d3 ib1 ib2 tune_dac
XVCM vdd vss ivcm vcm vcm_ref

* Conveyors
* CFA2 takes the input on its x terminal, so the source sees about Rx. vcm feeds y1 and nothing else.
XCFA1 vdd vss vcm nb na w1 ib1 ia1 cccfa
XCFA2 vdd vss w1 in nb out ib2 ia2 cccfa

* Integrators
* C1/C2 = 0.58 sets the first-order Q near 1.08. The excess phase of the drawn core's z path lifts it to 1.40 at
* tt and the nominal code (extracted core). Each plate includes its 40 aF/um perimeter (C1 3.65 pF, C2 6.33 pF).
* The product, 23.1 pF^2, centres the tuning window between code 0 at fast_hot and code 15 at slow_cold.
XC1 nb vss cap_cmim w=49.29u l=49.29u
XC2 na vss cap_cmim w=64.9u l=64.9u

* Estimated wire loads
XCWNA na vss cparasitic c=20f
XCWNB nb vss cparasitic c=20f
XCWW1 w1 vss cparasitic c=10f
XCWIN in vss cparasitic c=10f
XCWOUT out vss cparasitic c=10f
.ends elltune
