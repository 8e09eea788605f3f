* CC-CFA x-terminal resistance at the lowest and highest bias
Vdd vdd 0 dc {vdd}

* The DAC currents at codes 0 and 15 at the typical corner, sunk from ib as the DAC does
Iib ib 0 dc 0.76u
Iia ia 0 dc 5u

* y and z held at the common-mode level, w on the filter's load
Vy y 0 dc 1.2
Vz z 0 dc 1.2
Vw wl 0 dc 1.2
RL w wl 10k
Ix 0 x dc 0
XDUT vdd 0 y x z w ib ia cccfa

* Thermal voltage at the run's temperature
Bvt vt 0 v=8.617333e-5*(temper+273.15)

.control
save v(x) v(vt)
dc Ix -20n 20n 40n
let vt = v(vt)[0]
let rx = (v(x)[1] - v(x)[0]) / 40e-9
let rx_kohm = rx / 1e3
let error = 100 * (rx / (vt / (2 * 0.76e-6)) - 1)
echo "rx_code0_kohm = $&rx_kohm"
echo "rx_code0_error_pct = $&error"
alter Iib dc = 2.42u
dc Ix -20n 20n 40n
let vt = v(vt)[0]
let rx = (v(x)[1] - v(x)[0]) / 40e-9
let rx_kohm = rx / 1e3
let error = 100 * (rx / (vt / (2 * 2.42e-6)) - 1)
echo "rx_code15_kohm = $&rx_kohm"
echo "rx_code15_error_pct = $&error"
.endc
.end
