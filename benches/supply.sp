* Elltune supply current
.include spice/elltune.spice
.include benches/fixture.inc
* Start from the operating point, which the bias holds at every corner, with no supply ramp
Vdd vdd 0 dc {vdd}
Vsig src cm dc 0

.control
save i(vdd)

* Settle at the top code, then average the supply current
tran 10n 30u
meas tran idd_avg avg i(vdd) from=25u to=30u
let idd = -1000*idd_avg
echo "idd_ma = $&idd"
.endc
.end
