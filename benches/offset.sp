* Elltune output offset
.include spice/elltune.spice
.include benches/fixture.inc
Vdd vdd 0 {vdd}
Vsig src cm dc 0

.control
echo "nominal_code = 5"
* Read the untrimmed output against vcm at code 5, the nominal code
alterparam code = 5
reset
op
let offset = 1000*(v(out)-v(vcm))
echo "offset_mv = $&offset"
.endc
.end
