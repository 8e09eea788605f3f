* PTAT bias with start-up

.subckt ptat_bias vdd vss iref ia1 ia2 ivcm

* Feed the npn tops through one resistor
* Without it every npn hangs from vdd onto an emitter that only gmin holds while the operating point is
* searched. Near 1.8 mS of gmin a unit then carried milliamps at a Vbe near 1.9 V, far outside its model, and
* the gmin path turned back there. The drop is common to every branch, so it leaves delta Vbe alone.
xtop vdd top vss rppd w=1u l=22u b=0 ; 6 kohm, 40 to 60 mV at the four branches, limits the tops to 0.4 mA
* The capacitor ties top to vdd for fast supply edges, which the 1 ms ramp at slow_cold needed with 10 kohm.
xcap_top top vdd cap_cmim w=10u l=10u ; 150 fF

* Build the delta Vbe core
* Every npn13G2 is diode-connected from top and its Vce equals its Vbe at any supply. selft=0 because
* microamp currents heat a device by millikelvin only.
* The eight units of Q2 are laid out as a 3 x 3 array with Q1 in the middle.
xq1 top top e1 vss npn13G2 Nx=1 selft=0 ; one unit against eight gives N = 8
xq2_1 top top e2 vss npn13G2 Nx=1 selft=0 ; repeated unit of N = 8
xq2_2 top top e2 vss npn13G2 Nx=1 selft=0 ; repeated unit
xq2_3 top top e2 vss npn13G2 Nx=1 selft=0 ; repeated unit
xq2_4 top top e2 vss npn13G2 Nx=1 selft=0 ; repeated unit
xq2_5 top top e2 vss npn13G2 Nx=1 selft=0 ; repeated unit
xq2_6 top top e2 vss npn13G2 Nx=1 selft=0 ; repeated unit
xq2_7 top top e2 vss npn13G2 Nx=1 selft=0 ; repeated unit
xq2_8 top top e2 vss npn13G2 Nx=1 selft=0 ; repeated unit
xptat e2 s2 vss rppd w=1u l=99.8u ; 2.15 uA a branch at 27 C, trimmed so the 16 codes span 3.5 to 7 MHz at fast_hot and slow_cold

* Match the pMOS pair
* Each half is a self-cascode in its own well, tied to its source, so the pair stays matched while the drains
* follow vdd.
xmatch1 m1 g1 e1 e1 sg13_hv_pmos w=10u l=5u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 50 um2 sets the match
xhold1_1 g1 g1 m1 e1 sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; short, holds the Vsd of xmatch1
xhold1_2 g1 g1 m1 e1 sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; second short device
xmatch2 m2 g1 s2 s2 sg13_hv_pmos w=10u l=5u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 50 um2 sets the match
xhold2_1 ng g1 m2 s2 sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; short, holds the Vsd of xmatch2
xhold2_2 ng g1 m2 s2 sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; second short device

* Set the reference diode in two units
xref_core_1 ng ng sr vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 8/4 in weak inversion
xref_core_2 ng ng sr vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; second unit
xdeg_core sr vss vss rppd w=0.5u l=48u b=4 ; five 25 kohm segments for two units, 0.25 V at 27 C

* Mirror into the pMOS diode
* Its cascode holds the mirror drain at the reference level at any supply.
xcasc_mirror_1 g1 vcas n1 vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode of a unit
xmirror_1 n1 ng s1 vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit
xcasc_mirror_2 g1 vcas n1 vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode of a unit
xmirror_2 n1 ng s1 vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit
xdeg_mirror s1 vss vss rppd w=0.5u l=48u b=4 ; same as the reference diode

* Copy the diode branch for the output reference
* The third copy feeds its own reference, which drives the gate filter. With the filter on the core reference
* instead, the loop settles with a time constant near 7 us at slow_cold.
xq3 top top e3 vss npn13G2 Nx=1 selft=0 ; same as Q1
xmatch3 m3 g1 e3 e3 sg13_hv_pmos w=10u l=5u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; same as the pair
xhold3_1 nr g1 m3 e3 sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; short, holds the Vsd of xmatch3
xhold3_2 nr g1 m3 e3 sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; second short device
xref_out_1 nr nr so vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit
xref_out_2 nr nr so vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit
xdeg_out so vss vss rppd w=0.5u l=48u b=4 ; same as the reference diode

* Bias the cascodes
* A cascode diode over a reference unit puts every output main device at the reference Vds.
xq4 top top e4 vss npn13G2 Nx=1 selft=0 ; same as Q1
xmatch4 m4 g1 e4 e4 sg13_hv_pmos w=10u l=5u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; same as the pair
xhold4_1 vcas g1 m4 e4 sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; short, holds the Vsd of xmatch4
xhold4_2 vcas g1 m4 e4 sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; second short device
xcasc_diode_1 vcas vcas nb vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; same as the output cascodes
xcasc_unit_1 nb nb sb vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit
xcasc_diode_2 vcas vcas nb vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; same as the output cascodes
xcasc_unit_2 nb nb sb vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit
xdeg_casc sb vss vss rppd w=0.5u l=48u b=4 ; same as the reference diode

* Filter the gate lines
* Two RC sections on each line settle within the 20 us supply ramp, which one section with the same
* attenuation at 1 MHz cannot. The series elements are nMOS in triode gated from vdd, not rppd, because the
* middle node of two rppd in series carries no DC current and lost the operating point of mismatch samples.
xfilter_gate_1 fg2 vdd nr vss sg13_hv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 70 to 150 kohm over the corners
xcap_gate_1 fg2 vss cap_cmim w=35u l=35u ; first section of the ngf line
xfilter_gate_2 ngf vdd fg2 vss sg13_hv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the first section
xcap_gate_2 ngf vss cap_cmim w=35u l=35u ; same as the first section
xfilter_casc_1 fc2 vdd vcas vss sg13_hv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the gate line
xcap_casc_1 fc2 vss cap_cmim w=25u l=25u ; first section of the vcf line
xfilter_casc_2 vcf vdd fc2 vss sg13_hv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the gate line
xcap_casc_2 vcf vss cap_cmim w=25u l=25u ; same as the first section

* Repeat the reference unit at each output
* The segment count falls as units are added, which keeps every source 0.25 V up.

* Sink iref in one unit
xiref_casc iref vcf irefd vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; holds the unit at the reference Vds
xiref irefd ngf irefs vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit
xdeg_iref irefs vss vss rppd w=0.5u l=48u b=9 ; ten 25 kohm segments for one unit, 0.25 V at a microamp

* Sink ia1 in five units
xia1_casc_1 ia1 vcf ia1d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; holds the unit at the reference Vds
xia1_1 ia1d ngf ia1s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit
xia1_casc_2 ia1 vcf ia1d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode
xia1_2 ia1d ngf ia1s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit
xia1_casc_3 ia1 vcf ia1d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode
xia1_3 ia1d ngf ia1s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit
xia1_casc_4 ia1 vcf ia1d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode
xia1_4 ia1d ngf ia1s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit
xia1_casc_5 ia1 vcf ia1d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode
xia1_5 ia1d ngf ia1s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit
xdeg_ia1 ia1s vss vss rppd w=0.5u l=48u b=1 ; two segments for five units

* Sink ia2 in five units
xia2_casc_1 ia2 vcf ia2d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; holds the unit at the reference Vds
xia2_1 ia2d ngf ia2s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit
xia2_casc_2 ia2 vcf ia2d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode
xia2_2 ia2d ngf ia2s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit
xia2_casc_3 ia2 vcf ia2d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode
xia2_3 ia2d ngf ia2s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit
xia2_casc_4 ia2 vcf ia2d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode
xia2_4 ia2d ngf ia2s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit
xia2_casc_5 ia2 vcf ia2d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode
xia2_5 ia2d ngf ia2s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit
xdeg_ia2 ia2s vss vss rppd w=0.5u l=48u b=1 ; two segments for five units

* Sink ivcm in two units
xivcm_casc_1 ivcm vcf ivcmd vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; holds the unit at the reference Vds
xivcm_1 ivcmd ngf ivcms vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit
xivcm_casc_2 ivcm vcf ivcmd vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode
xivcm_2 ivcmd ngf ivcms vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit
xdeg_ivcm ivcms vss vss rppd w=0.5u l=48u b=4 ; five segments for two units

* Start the core
* xstart pulls the pMOS gates low while k is high, which is whenever the output reference is dead.
* The pull-up carries 70 to 790 nA once the core runs, so gmin near 0.1 uS cannot move k while the operating
* point is searched. At 30 to 330 nA the gmin path turned back near 0.1 uS, as k fell from 0.6 V to 30 mV.
xpullup_1 su vcas vdd vdd sg13_hv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum width, fully on at power-up
xpullup_2 k vcas su vdd sg13_hv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; in series, k stays under 7 mV at every corner
xsense k nr vss vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; reference unit, holds k low while nr is alive
xstart g1 k vss vss sg13_hv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small, leaks femtoamps while k is low

* Add the estimated wire loads
xwire_g1 g1 vss cparasitic c=6f ; estimate
xwire_ng ng vss cparasitic c=4f ; estimate
xwire_nr nr vss cparasitic c=4f ; estimate
xwire_vcas vcas vss cparasitic c=5f ; estimate
xwire_ngf ngf vss cparasitic c=8f ; estimate
xwire_vcf vcf vss cparasitic c=8f ; estimate
xwire_top top vss cparasitic c=6f ; estimate
xwire_e1 e1 vss cparasitic c=3f ; estimate
xwire_s2 s2 vss cparasitic c=3f ; estimate
xwire_k k vss cparasitic c=2f ; estimate
xwire_iref iref vss cparasitic c=5f ; estimate
xwire_ia1 ia1 vss cparasitic c=5f ; estimate
xwire_ia2 ia2 vss cparasitic c=5f ; estimate
xwire_ivcm ivcm vss cparasitic c=5f ; estimate

.ends ptat_bias
