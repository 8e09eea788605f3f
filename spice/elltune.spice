* Elltune band-pass biquad

.subckt elltune vdd vss in out vcm d0 d1 d2 d3

* Bias and tune the conveyors
xbias vdd vss iref ia1 ia2 ivcm ptat_bias
xdac vdd vss iref d0 d1 d2 d3 ib1 ib2 tune_dac
xvcm vdd vss ivcm vcm vcm_ref

* Chain the conveyors
* CFA2 takes the input on its x terminal, so the source sees about Rx. vcm feeds y1 and nothing else.
xcfa1 vdd vss vcm nb na w1 ib1 ia1 cccfa
xcfa2 vdd vss w1 in nb out ib2 ia2 cccfa

* Integrate on C1 and C2
* The excess phase of the drawn core's z path lifts the first-order Q to 1.41 at tt and the nominal code
* (extracted core). Each plate includes its 40 aF/um perimeter.
xc1 nb vss cap_cmim w=49.12u l=49.12u ; 3.63 pF, C1/C2 = 0.58 sets the first-order Q near 1.08
xc2 na vss cap_cmim w=64.67u l=64.67u ; 6.28 pF, the product 22.8 pF^2 with the DAC's output gain sets code 0 of the fast process at -20 C and code 15 of the slow at 85 C inside 3.5 and 7 MHz

* Add the estimated wire loads
xwire_na na vss cparasitic c=20f ; estimate
xwire_nb nb vss cparasitic c=20f ; estimate
xwire_w1 w1 vss cparasitic c=10f ; estimate
xwire_in in vss cparasitic c=10f ; estimate
xwire_out out vss cparasitic c=10f ; estimate

.ends elltune
