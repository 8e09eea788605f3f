* Elltune step response
.include spice/elltune.spice
.include benches/fixture.inc
* Start from the operating point, which the bias holds at every corner, with no supply ramp
Vdd vdd 0 dc {vdd}
Vsig src cm dc 0 ac 1 pwl(0 0 24u 0 24.001u 20m)

* Force 1 ns steps in the measuring window only
Vtick tick 0 pwl(0 0 23.8u 0 23.8005u 1m 23.801u 0 r=23.8u)
Rtick tick 0 1k

.include benches/nearest.inc

.control
set wr_singlescale
set wr_vecnames
echo "step_time_us = 24"
save v(out) v(cm)

* Settle, then a 20 mV input step at 24 us
tran 1n 26.2u 23.8u 20n
wrdata step.txt v(out) v(cm)
.endc
.end
