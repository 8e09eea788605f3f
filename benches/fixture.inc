* Elltune bench fixture

* Code pins
* The pins are static CMOS levels, so each follows vdd, also through a power-up ramp.
.param code=15
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)}
Ed0 d0 0 vdd 0 {bit0}
Ed1 d1 0 vdd 0 {bit1}
Ed2 d2 0 vdd 0 {bit2}
Ed3 d3 0 vdd 0 {bit3}

* Device under test
XDUT vdd 0 in out vcm d0 d1 d2 d3 elltune

* Common-mode copy
* Source and load return here, so no signal current flows in the vcm pin.
Ecm cm 0 vcm 0 1

* Source impedance and load
Rs src in 1k
RL out cm 10k
CL out cm 2p
