* Elltune selectivity from power-up
.include spice/elltune.spice
.include benches/fixture.inc
* Start from the operating point, which the bias holds at every corner, with no supply ramp
Vdd vdd 0 dc {vdd}
Vpass src mid dc 0 ac 1 sin(0 5m 5meg 20u)
Vstop mid cm dc 0 sin(0 5m 1.25meg 20u)

* Force 1 ns steps in the measuring window only
Vtick tick 0 pwl(0 0 24u 0 24.0005u 1m 24.001u 0 r=24u)
Rtick tick 0 1k

.include benches/nearest.inc

.control
set wr_singlescale
set wr_vecnames
save v(out) v(cm)

* Settle, then both tones together
tran 1n 28u 24u 20n
wrdata tran.txt v(out) v(cm)
.endc
.end
