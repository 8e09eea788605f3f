* Elltune start-up from a slow supply ramp
.include spice/elltune.spice
.include benches/fixture.inc
Vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
Vsig src cm dc 0

.control
set wr_singlescale
set wr_vecnames

* Read the bias at the operating point for reference
op
let ib_op = 1e6*@n.xdut.xdac.xcasc2.nsg13_hv_nmos[ids]
echo "ib_op_ua = $&ib_op"

* Ramp the supply over 1 ms at the top code; 500 ns steps (under 2 mV of supply each) resolve the 50 us settling limit
save @n.xdut.xdac.xcasc2.nsg13_hv_nmos[ids] v(out) v(vcm)
tran 500n 1.1m 0 500n
wrdata startup.txt @n.xdut.xdac.xcasc2.nsg13_hv_nmos[ids] v(out) v(vcm)
.endc
.end
