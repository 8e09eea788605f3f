* Current-controlled current feedback amplifier

.subckt cccfa vdd vss y x z w ib ia

* Conveyor bias from ib
* ib carries IB from the DAC. Every loop half runs at 2 IB, so the x law is 4 IB sinh(v/2VT) and Rx = VT/2IB.
* Each unit stands on 100 kohm of rppd (0.1 V at 1 uA), which cuts its Vt mismatch and noise in IB about fourfold.
* Every rppd is folded to the row it is drawn in, at the kit's effective length of its straight or 7-bend form within 0.1%.
XMPB ib ib sb vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRPB sb vdd vss rppd w=0.5u l=11.46u b=15
XMPP1 sp ib sp1 vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRPP1 sp1 vdd vss rppd w=0.5u l=11.46u b=15
XMPP2 sp ib sp2 vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRPP2 sp2 vdd vss rppd w=0.5u l=11.46u b=15
XMPT1 st ib st1 vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRPT1 st1 vdd vss rppd w=0.5u l=11.46u b=15
XMPT2 st ib st2 vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRPT2 st2 vdd vss rppd w=0.5u l=11.46u b=15
XMPN1 sn ib sn1 vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRPN1 sn1 vdd vss rppd w=0.5u l=11.46u b=15
XMPN2 sn ib sn2 vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRPN2 sn2 vdd vss rppd w=0.5u l=11.46u b=15
* P and G sit one Vbe above vcm, so the top sources get a cascode only where 3.0 V at -20 C leaves room
XMPPC p vcasp sp vdd sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPTC t vcasp st vdd sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPNC nbd vcasp sn vdd sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNBD nbd nbd sbd vss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRNBD sbd vss vss rppd w=0.5u l=4.145u b=19
XMNBE e1 nbd sbe vss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRNBE sbe vss vss rppd w=0.5u l=4.69u b=17

* Buffer and cascode bias from ia
* The buffer's Vbe sum passes the nad line's relative current noise to w three times over, so every unit of the
* ia and nad lines stands on rppd: 10 kohm on the pMOS side and 5 kohm on the nMOS side, 0.2 and 0.1 V at the
* 20 uA of CFA2, a quarter of that in CFA1. The Ea sinks keep 0.3 V at slow_cold.
XMPA ia ia ra vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRPA ra vdd vss rppd w=0.5u l=9.14u b=1
XMPAV vcas ia rav vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRPAV rav vdd vss rppd w=0.5u l=9.14u b=1
XMPAN nad ia ran vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRPAN ran vdd vss rppd w=0.5u l=9.14u b=1
XMPAG1 g ia rag1 vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRPAG1 rag1 vdd vss rppd w=0.5u l=9.14u b=1
XMPAG2 g ia rag2 vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRPAG2 rag2 vdd vss rppd w=0.5u l=9.14u b=1
XMPAG3 g ia rag3 vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRPAG3 rag3 vdd vss rppd w=0.5u l=9.14u b=1
XMPAG4 g ia rag4 vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRPAG4 rag4 vdd vss rppd w=0.5u l=9.14u b=1
XMNAD nad nad rnd vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRNAD rnd vss vss rppd w=0.5u l=4.44u b=1
XMNAV vcasp nad rnv vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRNAV rnv vss vss rppd w=0.5u l=4.44u b=1

* pMOS cascode bias, two Vsg below vdd
XMPV1 vcp1 vcp1 vdd vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPV2 vcasp vcasp vcp1 vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCVP vdd vcasp cap_cmim w=7u l=7u

* npn collector level
* vk1 sits a PTAT drop above y, because Qg and QC cancel. Q1, the x and z sinks and every follower
* collector therefore ride on the input level, so no npn Vce follows vdd, also while vcm is still low.
XQG vrail y yg vss npn13G2 Nx=1 selft=0
XMNAG1 yg nad rng1 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRNAG1 rng1 vss vss rppd w=0.5u l=4.44u b=1
XMNAG2 yg nad rng2 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRNAG2 rng2 vss vss rppd w=0.5u l=4.44u b=1
XMNC vcas vcas vk1 vss sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* One bent resistor, because nodes between rppd in series can go singular while the operating point is searched
XRC vk1 vk5 vss rppd w=0.5u l=6.235u b=27
XQC vk5 vk5 yg vss npn13G2 Nx=1 selft=0
XCVC vcas vss cap_cmim w=7u l=7u
XMNR vdd vcas vrail vss sg13_hv_nmos w=40u l=0.5u ad=13.6p as=13.6p pd=80.7u ps=80.7u

* Source half of the x stage
* Qy1 carries a copy of I1, so the two junctions Qy1 and Q1 share the x-y voltage and I1 = 2IB exp(-v/2VT).
* Only Q1 stacks between x and its collector cascode.
* Every loop junction is a quad of unit instances, because the kit draws each instance's emitter area on its own.
XQD11 p p p2 vss npn13G2 nx=1 selft=0
XQD12 p p p2 vss npn13G2 nx=1 selft=0
XQD13 p p p2 vss npn13G2 nx=1 selft=0
XQD14 p p p2 vss npn13G2 nx=1 selft=0
XQD21 p2 p2 e1 vss npn13G2 nx=1 selft=0
XQD22 p2 p2 e1 vss npn13G2 nx=1 selft=0
XQD23 p2 p2 e1 vss npn13G2 nx=1 selft=0
XQD24 p2 p2 e1 vss npn13G2 nx=1 selft=0
XQY1 vrail y e1 vss npn13G2 nx=1 selft=0
XQY2 vrail y e1 vss npn13G2 nx=1 selft=0
XQY3 vrail y e1 vss npn13G2 nx=1 selft=0
XQY4 vrail y e1 vss npn13G2 nx=1 selft=0
XQ11 kc p x vss npn13G2 nx=1 selft=0
XQ12 kc p x vss npn13G2 nx=1 selft=0
XQ13 kc p x vss npn13G2 nx=1 selft=0
XQ14 kc p x vss npn13G2 nx=1 selft=0
XMNK zd vcas kc vss sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* z mirror, alpha = 3/2
* 2 um2 devices, twice the first cut's area, about halve the mirror's share of the alpha spread. Their lower
* pole lifts Q evenly over the codes, and the C1/C2 trim takes that up.
XMZA1 zd zd vdd vdd sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMZA2 zd zd vdd vdd sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMZB1 zo zd vdd vdd sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMZB2 zo zd vdd vdd sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMZB3 zo zd vdd vdd sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMZC1 zi zd vdd vdd sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMZC2 zi zd vdd vdd sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMZBC z vcasp zo vdd sg13_hv_pmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMZCC nid vcasp zi vdd sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Copies of I1 into the loop
* 8 um2 devices, for a copy error near 2% at 2 IB.
XMNID nid nid vss vss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNIE e1 nid vss vss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNIM m nid vss vss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Sink half of the x stage
* QA is two quads, so QA QB against Q3 and the two-quad Q2 gives I2 = (2IB)^2 / I1. QZ is three quads, so alpha = 3/2.
XQB1 t t t2 vss npn13G2 nx=1 selft=0
XQB2 t t t2 vss npn13G2 nx=1 selft=0
XQB3 t t t2 vss npn13G2 nx=1 selft=0
XQB4 t t t2 vss npn13G2 nx=1 selft=0
XQA1 t2 t2 vss vss npn13G2 nx=1 selft=0
XQA2 t2 t2 vss vss npn13G2 nx=1 selft=0
XQA3 t2 t2 vss vss npn13G2 nx=1 selft=0
XQA4 t2 t2 vss vss npn13G2 nx=1 selft=0
XQA5 t2 t2 vss vss npn13G2 nx=1 selft=0
XQA6 t2 t2 vss vss npn13G2 nx=1 selft=0
XQA7 t2 t2 vss vss npn13G2 nx=1 selft=0
XQA8 t2 t2 vss vss npn13G2 nx=1 selft=0
XQ31 vrail t m vss npn13G2 nx=1 selft=0
XQ32 vrail t m vss npn13G2 nx=1 selft=0
XQ33 vrail t m vss npn13G2 nx=1 selft=0
XQ34 vrail t m vss npn13G2 nx=1 selft=0
XQ21 xc m vss vss npn13G2 nx=1 selft=0
XQ22 xc m vss vss npn13G2 nx=1 selft=0
XQ23 xc m vss vss npn13G2 nx=1 selft=0
XQ24 xc m vss vss npn13G2 nx=1 selft=0
XQ25 xc m vss vss npn13G2 nx=1 selft=0
XQ26 xc m vss vss npn13G2 nx=1 selft=0
XQ27 xc m vss vss npn13G2 nx=1 selft=0
XQ28 xc m vss vss npn13G2 nx=1 selft=0
XQZ1 zc m vss vss npn13G2 nx=1 selft=0
XQZ2 zc m vss vss npn13G2 nx=1 selft=0
XQZ3 zc m vss vss npn13G2 nx=1 selft=0
XQZ4 zc m vss vss npn13G2 nx=1 selft=0
XQZ5 zc m vss vss npn13G2 nx=1 selft=0
XQZ6 zc m vss vss npn13G2 nx=1 selft=0
XQZ7 zc m vss vss npn13G2 nx=1 selft=0
XQZ8 zc m vss vss npn13G2 nx=1 selft=0
XQZ9 zc m vss vss npn13G2 nx=1 selft=0
XQZ10 zc m vss vss npn13G2 nx=1 selft=0
XQZ11 zc m vss vss npn13G2 nx=1 selft=0
XQZ12 zc m vss vss npn13G2 nx=1 selft=0
* Cascodes on vk1 hold both collectors near 0.6 V and equal, so x and z may swing or float up safely
XMNX x vk1 xc vss sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNZ z vk1 zc vss sg13_hv_nmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.7u ps=12.7u

* Buffer, w follows z
* Down through Qa, up through Qb and Qc, down through Qd. Equal currents cancel the four Vbe.
XQBA vrail z ea vss npn13G2 Nx=1 selft=0
XQBB f f ea vss npn13G2 Nx=1 selft=0
XQBC g g f vss npn13G2 Nx=1 selft=0
XQBD vrail g w vss npn13G2 Nx=1 selft=0
XMNAE1 ea nad rne1 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRNAE1 rne1 vss vss rppd w=0.5u l=4.44u b=1
XMNAE2 ea nad rne2 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRNAE2 rne2 vss vss rppd w=0.5u l=4.44u b=1
XMNAE3 ea nad rne3 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRNAE3 rne3 vss vss rppd w=0.5u l=4.44u b=1
XMNAE4 ea nad rne4 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRNAE4 rne4 vss vss rppd w=0.5u l=4.44u b=1
XMNAE5 ea nad rne5 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRNAE5 rne5 vss vss rppd w=0.5u l=4.44u b=1
XMNAE6 ea nad rne6 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRNAE6 rne6 vss vss rppd w=0.5u l=4.44u b=1
XMNAE7 ea nad rne7 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRNAE7 rne7 vss vss rppd w=0.5u l=4.44u b=1
XMNAE8 ea nad rne8 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRNAE8 rne8 vss vss rppd w=0.5u l=4.44u b=1
XMNAW1 w nad rnw1 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRNAW1 rnw1 vss vss rppd w=0.5u l=4.44u b=1
XMNAW2 w nad rnw2 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRNAW2 rnw2 vss vss rppd w=0.5u l=4.44u b=1
XMNAW3 w nad rnw3 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRNAW3 rnw3 vss vss rppd w=0.5u l=4.44u b=1
XMNAW4 w nad rnw4 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRNAW4 rnw4 vss vss rppd w=0.5u l=4.44u b=1

.ends cccfa
