* Elltune step response
.include spice/elltune.spice
.include benches/fixture.inc
* Start from the operating point, which the bias holds at every corner, with no supply ramp
Vdd vdd 0 dc {vdd}
Vsig src cm dc 0 ac 1 pwl(0 0 2u 0 2.001u 20m)

* Force 2 ns steps in the measuring window only, 45 across the 89 ns envelope time constant of the filter
Vtick tick 0 pwl(0 0 1.8u 0 1.801u 1m 1.802u 0 r=1.8u)
Rtick tick 0 1k

.include benches/nearest.inc

.control
set wr_singlescale
set wr_vecnames
echo "step_time_us = 2"
save v(out) v(cm)

* A 20 mV input step at 2 us
tran 2n 4.2u 1.8u 20n
wrdata step.txt v(out) v(cm)
.endc
.end
