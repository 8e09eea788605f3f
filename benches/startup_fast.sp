* Elltune start-up from a fast supply ramp
.include spice/elltune.spice
.include benches/fixture.inc
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vsig src cm dc 0

.control
set wr_singlescale
set wr_vecnames
echo "ramp_end_us = 1"

* Ramp the supply in 1 us at the top code, then hold it
* The run is long enough for a start-up that lags the ramp by tens of microseconds to show in full.
save @n.xdut.xdac.xcasc2.nsg13_hv_nmos[ids]
tran 50n 150u 0 50n
wrdata startup_fast.txt @n.xdut.xdac.xcasc2.nsg13_hv_nmos[ids]
.endc
.end
