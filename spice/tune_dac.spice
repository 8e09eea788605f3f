* Tuning DAC

* Split each unit into two halves in series
.subckt tune_dac_unit drain gate supply
xupper middle gate supply supply sg13_hv_pmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; W/L 1/16 and 16 um2 overall for 1 % at 111 nA
xlower drain gate middle supply sg13_hv_pmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; halves keep L inside the model's 10 um range
.ends tune_dac_unit

.subckt tune_dac vdd vss iref d0 d1 d2 d3 ib1 ib2

* Take iref in nine units, so Ilsb = iref/9
xref1 iref iref vdd tune_dac_unit
xref2 iref iref vdd tune_dac_unit
xref3 iref iref vdd tune_dac_unit
xref4 iref iref vdd tune_dac_unit
xref5 iref iref vdd tune_dac_unit
xref6 iref iref vdd tune_dac_unit
xref7 iref iref vdd tune_dac_unit
xref8 iref iref vdd tune_dac_unit
xref9 iref iref vdd tune_dac_unit

* Filter the pMOS gate line
* The filter element is a MOS in triode, not rppd. A gate line carries no DC current, and with rppd there the
* whole filter lost its operating point at -20 C and 3.0 V.
xfilter_p gate_p vss iref vdd sg13_hv_pmos w=0.5u l=6u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 220 to 320 kohm over the corners
xcap_p gate_p vdd cap_cmim w=37u l=37u ; 2 pF, line pole near 0.1 MHz with the unit gates

* Source the offset for both outputs
* Thirteen units give each output 6.5 Ilsb. The offset sets the first code step, 14.9% with the slow process, and the
* ratio of code 15 to code 0, which must span 3.5 to 7 MHz between the slow process at 85 C and the fast at -20 C.
xoff1 top_off gate_p vdd tune_dac_unit
xoff2 top_off gate_p vdd tune_dac_unit
xoff3 top_off gate_p vdd tune_dac_unit
xoff4 top_off gate_p vdd tune_dac_unit
xoff5 top_off gate_p vdd tune_dac_unit
xoff6 top_off gate_p vdd tune_dac_unit
xoff7 top_off gate_p vdd tune_dac_unit
xoff8 top_off gate_p vdd tune_dac_unit
xoff9 top_off gate_p vdd tune_dac_unit
xoff10 top_off gate_p vdd tune_dac_unit
xoff11 top_off gate_p vdd tune_dac_unit
xoff12 top_off gate_p vdd tune_dac_unit
xoff13 top_off gate_p vdd tune_dac_unit
xcasc_off sum casc_p top_off vdd sg13_hv_pmos w=26u l=1u ng=4 ad=4.94p as=6.89p pd=27.52u ps=41.12u ; 2 um per unit keeps Vsg low

* Source bit 0
xbit0_1 top_0 gate_p vdd tune_dac_unit
xbit0_2 top_0 gate_p vdd tune_dac_unit
xcasc_0 steer_0 casc_p top_0 vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 um per unit

* Source bit 1
xbit1_1 top_1 gate_p vdd tune_dac_unit
xbit1_2 top_1 gate_p vdd tune_dac_unit
xbit1_3 top_1 gate_p vdd tune_dac_unit
xbit1_4 top_1 gate_p vdd tune_dac_unit
xcasc_1 steer_1 casc_p top_1 vdd sg13_hv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; 2 um per unit

* Source bit 2
xbit2_1 top_2 gate_p vdd tune_dac_unit
xbit2_2 top_2 gate_p vdd tune_dac_unit
xbit2_3 top_2 gate_p vdd tune_dac_unit
xbit2_4 top_2 gate_p vdd tune_dac_unit
xbit2_5 top_2 gate_p vdd tune_dac_unit
xbit2_6 top_2 gate_p vdd tune_dac_unit
xbit2_7 top_2 gate_p vdd tune_dac_unit
xbit2_8 top_2 gate_p vdd tune_dac_unit
xcasc_2 steer_2 casc_p top_2 vdd sg13_hv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; 2 um per unit

* Source bit 3
xbit3_1 top_3 gate_p vdd tune_dac_unit
xbit3_2 top_3 gate_p vdd tune_dac_unit
xbit3_3 top_3 gate_p vdd tune_dac_unit
xbit3_4 top_3 gate_p vdd tune_dac_unit
xbit3_5 top_3 gate_p vdd tune_dac_unit
xbit3_6 top_3 gate_p vdd tune_dac_unit
xbit3_7 top_3 gate_p vdd tune_dac_unit
xbit3_8 top_3 gate_p vdd tune_dac_unit
xbit3_9 top_3 gate_p vdd tune_dac_unit
xbit3_10 top_3 gate_p vdd tune_dac_unit
xbit3_11 top_3 gate_p vdd tune_dac_unit
xbit3_12 top_3 gate_p vdd tune_dac_unit
xbit3_13 top_3 gate_p vdd tune_dac_unit
xbit3_14 top_3 gate_p vdd tune_dac_unit
xbit3_15 top_3 gate_p vdd tune_dac_unit
xbit3_16 top_3 gate_p vdd tune_dac_unit
xcasc_3 steer_3 casc_p top_3 vdd sg13_hv_pmos w=32u l=1u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u ; 2 um per unit

* Buffer the code pins
xinv0_n bar0 d0 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static logic, near minimum size
xinv0_p bar0 d0 vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nMOS for a centred trip point
xbuf0_n buf0 bar0 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static logic
xbuf0_p buf0 bar0 vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; static logic
xinv1_n bar1 d1 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static logic
xinv1_p bar1 d1 vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; static logic
xbuf1_n buf1 bar1 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static logic
xbuf1_p buf1 bar1 vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; static logic
xinv2_n bar2 d2 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static logic
xinv2_p bar2 d2 vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; static logic
xbuf2_n buf2 bar2 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static logic
xbuf2_p buf2 bar2 vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; static logic
xinv3_n bar3 d3 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static logic
xinv3_p bar3 d3 vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; static logic
xbuf3_n buf3 bar3 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static logic
xbuf3_p buf3 bar3 vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; static logic

* Steer each bit to the sum or to vss
* Units keep flowing in both states to avoid a floating node when a bit is off.
xon0 sum bar0 steer_0 vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; switch, drop well under the cascode margin
xdump0 vss buf0 steer_0 vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; switch
xon1 sum bar1 steer_1 vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; switch
xdump1 vss buf1 steer_1 vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; switch
xon2 sum bar2 steer_2 vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; switch
xdump2 vss buf2 steer_2 vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; switch
xon3 sum bar3 steer_3 vdd sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; switch, twice the width for 16 units
xdump3 vss buf3 steer_3 vdd sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; switch

* Set up the nMOS bias reference
xbias_r1 ref_n gate_p vdd tune_dac_unit
xbias_r2 ref_n gate_p vdd tune_dac_unit
xref_n1 ref_n ref_n vss vss sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; sub-unit, W/L 1/20 at 0.4 Ilsb
xref_n2 ref_n ref_n vss vss sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; sub-unit
xref_n3 ref_n ref_n vss vss sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; sub-unit
xref_n4 ref_n ref_n vss vss sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; sub-unit
xref_n5 ref_n ref_n vss vss sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; sub-unit

* Bias the pMOS cascodes
xsink_p1 casc_p ref_n vss vss sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; sub-unit
xsink_p2 casc_p ref_n vss vss sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; sub-unit
xsink_p3 casc_p ref_n vss vss sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; sub-unit
xsink_p4 casc_p ref_n vss vss sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; sub-unit
xsink_p5 casc_p ref_n vss vss sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; sub-unit
xcasc_bias_a casc_mid casc_p vdd vdd sg13_hv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; W/L 1/40 in two halves leaves 0.4 to 0.6 V across the units
xcasc_bias_b casc_p casc_p casc_mid vdd sg13_hv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; second half
xdecouple_p casc_p vdd cap_cmim w=7u l=7u ; smallest cap, holds the cascode gate

* Sink the sum in two output copies
xsum_a sum sum deg_a vss sg13_hv_nmos w=6u l=6u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 36 um2 for the IB1/IB2 budget
xsum_b sum sum deg_b vss sg13_hv_nmos w=6u l=6u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; same as output device
xdeg_a deg_a vss vss rppd w=0.5u l=48u b=11 ; 300 kohm, gm R near 3 at code 0 and pin headroom kept at fast_hot
xdeg_b deg_b vss vss rppd w=0.5u l=48u b=11 ; 300 kohm

* Filter the nMOS gate line
xfilter_n gate_n vdd sum vss sg13_hv_nmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 0.23 to 1.9 Mohm as the sum level rises with the code
xcap_n gate_n vss cap_cmim w=37u l=37u ; 2 pF, line pole 0.04 to 0.35 MHz

* Follow the sum node to bias the output cascodes
* The cascode gate rides one Vsg above the sum, which holds each output drain near the diode voltage at all codes.
xfollow_src casc_n gate_p vdd tune_dac_unit
xfollow vss sum casc_n casc_n sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; own well, Vsg 0.6 to 0.8 V
xdecouple_n casc_n vss cap_cmim w=7u l=7u ; smallest cap

* Drive the outputs
xout1 drain1 gate_n deg1 vss sg13_hv_nmos w=6.05u l=6u ad=2.057p as=2.057p pd=12.78u ps=12.78u ; 36 um2 for the IB1/IB2 budget, 0.8% wider than the sum diode
xdeg1 deg1 vss vss rppd w=0.5u l=47.6u b=11 ; 0.8% shorter than the sum diode's, so each output carries 0.8% over half the sum and centres the window
xcasc1 ib1 casc_n drain1 vss sg13_hv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; W/L 3 keeps Vgs near the diode
xout2 drain2 gate_n deg2 vss sg13_hv_nmos w=6.05u l=6u ad=2.057p as=2.057p pd=12.78u ps=12.78u ; same as xout1
xdeg2 deg2 vss vss rppd w=0.5u l=47.6u b=11 ; same as xdeg1
xcasc2 ib2 casc_n drain2 vss sg13_hv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; W/L 3

.ends tune_dac
