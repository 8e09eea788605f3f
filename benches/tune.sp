* Elltune response at one code
.include spice/elltune.spice
.include benches/fixture.inc
Vdd vdd 0 {vdd}
Vsig src cm dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(out) v(cm)
ac dec 50 1e5 1e8
wrdata tune.txt v(out) v(cm)
.endc
.end
