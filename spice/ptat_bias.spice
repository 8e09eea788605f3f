* PTAT bias with start-up

.subckt ptat_bias vdd vss iref ia1 ia2 ivcm

* dVbe core
* Every npn13G2 is diode-connected from vdd and its Vce equals its Vbe at any supply. selft=0 because
* microamp currents heat a device by millikelvin only.
* XQ1 against eight repeated units gives N = 8, laid out as a 3 x 3 array with XQ1 in the middle.
XQ1 vdd vdd e1 vss npn13G2 Nx=1 selft=0
XQ2A vdd vdd e2 vss npn13G2 Nx=1 selft=0
XQ2B vdd vdd e2 vss npn13G2 Nx=1 selft=0
XQ2C vdd vdd e2 vss npn13G2 Nx=1 selft=0
XQ2D vdd vdd e2 vss npn13G2 Nx=1 selft=0
XQ2E vdd vdd e2 vss npn13G2 Nx=1 selft=0
XQ2F vdd vdd e2 vss npn13G2 Nx=1 selft=0
XQ2G vdd vdd e2 vss npn13G2 Nx=1 selft=0
XQ2H vdd vdd e2 vss npn13G2 Nx=1 selft=0
* Sets 2.15 uA a branch at 27 C, trimmed so the 16 codes span 3.5 to 7 MHz at fast_hot and slow_cold.
XRPTAT e2 s2 vss rppd w=1u l=99.8u

* Matched pMOS pair
* Each half is a self-cascode in its own well, tied to its source. The 50 um2 upper device sets the match
* and the two short lower ones hold its Vsd, so the pair stays matched while the drains follow vdd.
XMP1A m1 g1 e1 e1 sg13_hv_pmos w=10u l=5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMP1B g1 g1 m1 e1 sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMP1C g1 g1 m1 e1 sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMP2A m2 g1 s2 s2 sg13_hv_pmos w=10u l=5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMP2B ng g1 m2 s2 sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMP2C ng g1 m2 s2 sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* Reference diode, two units
* A unit is an 8/4 nMOS in weak inversion over ten 25 kohm segments for each microamp (0.25 V at 27 C).
XMNR1 ng ng sr vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNR2 ng ng sr vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRSR sr vss vss rppd w=0.5u l=48u b=4

* Mirror into the pMOS diode
* Its cascode holds the mirror drain at the reference level at any supply.
XMNC1 g1 vcas n1 vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNM1 n1 ng s1 vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNC2 g1 vcas n1 vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNM2 n1 ng s1 vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRS s1 vss vss rppd w=0.5u l=48u b=4

* Output reference
* A third copy of the diode branch feeds its own reference, which drives the gate filter. With the filter on
* the core reference instead, the loop settles with a time constant near 7 us at slow_cold.
XQ3 vdd vdd e3 vss npn13G2 Nx=1 selft=0
XMP3A m3 g1 e3 e3 sg13_hv_pmos w=10u l=5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMP3B nr g1 m3 e3 sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMP3C nr g1 m3 e3 sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMNO1 nr nr so vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNO2 nr nr so vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRSO so vss vss rppd w=0.5u l=48u b=4

* Cascode bias
* A cascode diode over a reference unit puts every output main device at the reference Vds.
XQ4 vdd vdd e4 vss npn13G2 Nx=1 selft=0
XMP4A m4 g1 e4 e4 sg13_hv_pmos w=10u l=5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMP4B vcas g1 m4 e4 sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMP4C vcas g1 m4 e4 sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMNB1 vcas vcas nb vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNS1 nb nb sb vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNB2 vcas vcas nb vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNS2 nb nb sb vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRSB sb vss vss rppd w=0.5u l=48u b=4

* Gate filters
* Two RC sections on each line settle within the 20 us supply ramp, which one section with the same
* attenuation at 1 MHz cannot. The series elements are nMOS in triode gated from vdd, not rppd, because the
* middle node of two rppd in series carries no DC current and lost the operating point of mismatch samples.
XMFGA fg2 vdd nr vss sg13_hv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 70 to 150 kohm over the corners
XCG1 fg2 vss cap_cmim w=35u l=35u
XMFGB ngf vdd fg2 vss sg13_hv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCG2 ngf vss cap_cmim w=35u l=35u
XMFCA fc2 vdd vcas vss sg13_hv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCC1 fc2 vss cap_cmim w=25u l=25u
XMFCB vcf vdd fc2 vss sg13_hv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCC2 vcf vss cap_cmim w=25u l=25u

* Outputs
* Each output repeats the reference unit. The segment count falls as units are added, which keeps every
* source 0.25 V up.

* iref output, 1 unit
XMCIREF1 iref vcf irefd vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMMIREF1 irefd ngf irefs vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRIREFS irefs vss vss rppd w=0.5u l=48u b=9

* ia1 output, 5 units
XMCIA11 ia1 vcf ia1d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMMIA11 ia1d ngf ia1s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMCIA12 ia1 vcf ia1d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMMIA12 ia1d ngf ia1s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMCIA13 ia1 vcf ia1d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMMIA13 ia1d ngf ia1s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMCIA14 ia1 vcf ia1d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMMIA14 ia1d ngf ia1s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMCIA15 ia1 vcf ia1d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMMIA15 ia1d ngf ia1s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRIA1S ia1s vss vss rppd w=0.5u l=48u b=1

* ia2 output, 5 units
XMCIA21 ia2 vcf ia2d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMMIA21 ia2d ngf ia2s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMCIA22 ia2 vcf ia2d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMMIA22 ia2d ngf ia2s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMCIA23 ia2 vcf ia2d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMMIA23 ia2d ngf ia2s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMCIA24 ia2 vcf ia2d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMMIA24 ia2d ngf ia2s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMCIA25 ia2 vcf ia2d vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMMIA25 ia2d ngf ia2s vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRIA2S ia2s vss vss rppd w=0.5u l=48u b=1

* ivcm output, 2 units
XMCIVCM1 ivcm vcf ivcmd vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMMIVCM1 ivcmd ngf ivcms vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMCIVCM2 ivcm vcf ivcmd vss sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMMIVCM2 ivcmd ngf ivcms vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRIVCMS ivcms vss vss rppd w=0.5u l=48u b=4

* Start-up
* XMST pulls the pMOS gates low while k is high, which is whenever the output reference is dead. The pull-up
* is two minimum-width 10 um devices in series, gated from vcas. It is fully on at power-up and draws 30 to
* 330 nA once the core runs. XMST is small and leaks femtoamps while k is low.
XMSU1 su vcas vdd vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMSU2 k vcas su vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMSS k nr vss vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMST g1 k vss vss sg13_hv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Estimated wire loads
XCWG1 g1 vss cparasitic c=6f
XCWNG ng vss cparasitic c=4f
XCWNR nr vss cparasitic c=4f
XCWVCAS vcas vss cparasitic c=5f
XCWNGF ngf vss cparasitic c=8f
XCWVCF vcf vss cparasitic c=8f
XCWE1 e1 vss cparasitic c=3f
XCWS2 s2 vss cparasitic c=3f
XCWK k vss cparasitic c=2f
XCWIREF iref vss cparasitic c=5f
XCWIA1 ia1 vss cparasitic c=5f
XCWIA2 ia2 vss cparasitic c=5f
XCWIVCM ivcm vss cparasitic c=5f

.ends ptat_bias
