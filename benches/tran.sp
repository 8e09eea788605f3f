* Elltune selectivity from power-up
.include spice/elltune.spice
.include benches/fixture.inc
* Start from the operating point, which the bias holds at every corner, with no supply ramp
Vdd vdd 0 dc {vdd}
Vpass src mid dc 0 ac 1 sin(0 5m 5meg 0)
Vstop mid cm dc 0 sin(0 5m 1.25meg 0)

* Force 2 ns steps in the measuring window only, 100 a period of 5 MHz and 400 of 1.25 MHz
Vtick tick 0 pwl(0 0 4u 0 4.001u 1m 4.002u 0 r=4u)
Rtick tick 0 1k

.include benches/nearest.inc

.control
set wr_singlescale
set wr_vecnames
save v(out) v(cm)

* Both tones from t = 0; 4 us to settle, then 20 periods of 5 MHz are kept
tran 2n 8u 4u 20n
wrdata tran.txt v(out) v(cm)
.endc
.end
