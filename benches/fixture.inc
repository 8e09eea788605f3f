* Elltune bench fixture

* Code pins
.param code=15
.include benches/code_pins.inc

* Device under test
XDUT vdd 0 in out vcm d0 d1 d2 d3 elltune

* Common-mode copy
* Source and load return here, so no signal current flows in the vcm pin.
Ecm cm 0 vcm 0 1

* Source impedance and load
Rs src in 1k
RL out cm 10k
CL out cm 2p
