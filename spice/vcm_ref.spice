* Common-mode reference

.subckt vcm_ref vdd vss ivcm vcm

* Take ivcm in a degenerated diode
xdeg_in vdd source_in vss rppd w=0.5u l=30u b=9 ; 156 kohm, 0.3 V at 2 uA
xin ivcm ivcm source_in vdd sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 32 um2 for a 0.5 % copy

* Filter the gate line
* A MOS in triode, because rppd on a line that carries no DC current upset the operating point at -20 C.
xfilter gate vdd ivcm vss sg13_hv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 0.2 to 0.7 Mohm in triode
xcap_gate gate vdd cap_cmim w=37u l=37u ; 2 pF, pole 0.1 to 0.4 MHz

* Copy ivcm into the core
xdeg_copy vdd source_copy vss rppd w=0.5u l=30u b=9 ; matches the input degeneration
xcopy core gate source_copy vdd sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; same as the input diode

* Stack a PTAT drop on Vbe
* The drop is delta Vbe times a ratio of two rppd resistors, so the rppd corner cancels.
xptat core base vss rppd w=0.5u l=49u b=9 ; 252 kohm centres vcm in its window over the corners
xvbe base base vss vss npn13G2 selft=0 ; self-heating at 2 uA is millikelvin, and the diode holds Vce at Vbe
xcap_core core vss cap_cmim w=37u l=37u ; 2 pF, first pole near 0.35 MHz

* Filter the output
* The y-input base current drops about 1 mV across the resistor.
xfilter_out core vcm vss rppd w=0.5u l=48u b=1 ; 50 kohm, settles in microseconds after power-up
xcap_out vcm vss cap_cmim w=37u l=37u ; 2 pF, so ivcm charges both caps within a few microseconds of power-up

.ends vcm_ref
