* Code pins of the tuning DAC
* The pins are static CMOS levels, so each follows vdd, also through a power-up ramp. The deck sets code.
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)}
Ed0 d0 0 vdd 0 {bit0}
Ed1 d1 0 vdd 0 {bit1}
Ed2 d2 0 vdd 0 {bit2}
Ed3 d3 0 vdd 0 {bit3}
