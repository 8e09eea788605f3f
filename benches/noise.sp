* Elltune output noise
.include spice/elltune.spice
.include benches/fixture.inc
Vdd vdd 0 {vdd}
Vsig src cm dc 0 ac 1
.include benches/nearest.inc

.control
* Integrate the output noise from 0.5 to 10 MHz, device by device
noise v(out,cm) vsig dec 100 0.5meg 10meg 1

let noise_uv = 1e6*onoise_total
echo "noise_uvrms = $&noise_uv"
print all > noise_sources.txt

* Read the bias from the noise run's operating point
let ib_ua = 1e6*@n.xdut.xdac.xcasc2.nsg13_hv_nmos[ids]
echo "ib_ua = $&ib_ua"

* Write the output noise density
* The noise analysis leaves its totals as the current plot and the density in the plot before it.
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
