* Elltune distortion at 5 MHz
.include spice/elltune.spice
.include benches/fixture.inc
* Start from the operating point, which the bias holds at every corner, with no supply ramp
Vdd vdd 0 dc {vdd}
Vsig src cm dc 0 ac 1 sin(0 10m 5meg 0)

* Force 2 ns steps from 1 us before the measuring window, 100 a period of 5 MHz
* Fine steps that began with the window left the output settling from the coarse solution in its first period,
* which read 0.18 dB high at tt.
Vtick tick 0 pwl(0 0 3u 0 3.001u 1m 3.002u 0 r=3u)
Rtick tick 0 1k

.include benches/nearest.inc

.control
set wr_singlescale
set wr_vecnames
save v(out) v(cm)

* Record the response at the chosen code for make typ
ac dec 200 1e6 2.5e7
wrdata thd_ac.txt v(out) v(cm)

* 20 mVpp at 5 MHz from t = 0; the filter settles in 4 us (45 envelope time constants), then 20 periods are kept
tran 2n 8u 4u 20n
wrdata thd.txt v(out) v(cm)
.endc
.end
