* Elltune supply current
.include spice/elltune.spice
.include benches/fixture.inc
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vsig src cm dc 0

.control
save i(vdd)

* Power up at the top code, then average the supply current
tran 10n 30u
meas tran idd_avg avg i(vdd) from=25u to=30u
let idd = -1000*idd_avg
echo "idd_ma = $&idd"
.endc
.end
