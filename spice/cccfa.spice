* Current-controlled current feedback amplifier

.subckt cccfa vdd vss y x z w ib ia

* Conveyor bias from ib
* ib carries IB from the DAC. Every loop half runs at 2 IB, so the x law is 4 IB sinh(v/2VT) and Rx = VT/2IB.
XMPB ib ib vdd vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPP1 sp ib vdd vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPP2 sp ib vdd vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPT1 st ib vdd vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPT2 st ib vdd vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPN1 sn ib vdd vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPN2 sn ib vdd vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* P and G sit one Vbe above vcm, so the top sources get a cascode only where 3.0 V at -20 C leaves room
XMPPC p vcasp sp vdd sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPTC t vcasp st vdd sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPNC nbd vcasp sn vdd sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNBD nbd nbd vss vss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNBE e1 nbd vss vss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Buffer and cascode bias from ia
XMPA ia ia vdd vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPAV vcas ia vdd vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPAN nad ia vdd vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPAG1 g ia vdd vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPAG2 g ia vdd vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPAG3 g ia vdd vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPAG4 g ia vdd vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNAD nad nad vss vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNAV vcasp nad vss vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* pMOS cascode bias, two Vsg below vdd
XMPV1 vcp1 vcp1 vdd vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPV2 vcasp vcasp vcp1 vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCVP vdd vcasp cap_cmim w=7u l=7u

* npn collector level
* vk1 sits a PTAT drop above y, because Qg and QC cancel. Q1, the x and z sinks and every follower
* collector therefore ride on the input level, so no npn Vce follows vdd, also while vcm is still low.
XQG vrail y yg vss npn13G2 Nx=1 selft=0
XMNAG1 yg nad vss vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNAG2 yg nad vss vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNC vcas vcas vk1 vss sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* One bent resistor, because nodes between rppd in series can go singular while the operating point is searched
XRC vk1 vk5 vss rppd w=0.5u l=48u b=3
XQC vk5 vk5 yg vss npn13G2 Nx=1 selft=0
XCVC vcas vss cap_cmim w=7u l=7u
XMNR vdd vcas vrail vss sg13_hv_nmos w=40u l=0.5u ad=13.6p as=13.6p pd=80.7u ps=80.7u

* Source half of the x stage
* Qy1 carries a copy of I1, so the two junctions Qy1 and Q1 share the x-y voltage and I1 = 2IB exp(-v/2VT).
* Only Q1 stacks between x and its collector cascode.
XQD1 p p p2 vss npn13G2 Nx=1 selft=0
XQD2 p2 p2 e1 vss npn13G2 Nx=1 selft=0
XQY vrail y e1 vss npn13G2 Nx=1 selft=0
XQ1 kc p x vss npn13G2 Nx=1 selft=0
XMNK zd vcas kc vss sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* z mirror, alpha = 3/2
* Small devices in moderate inversion keep the mirror pole above 30 f0 at the top code.
XMZA1 zd zd vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMZA2 zd zd vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMZB1 zo zd vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMZB2 zo zd vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMZB3 zo zd vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMZC1 zi zd vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMZC2 zi zd vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMZBC z vcasp zo vdd sg13_hv_pmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMZCC nid vcasp zi vdd sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Copies of I1 into the loop
XMNID nid nid vss vss sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNIE e1 nid vss vss sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNIM m nid vss vss sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Sink half of the x stage
* QA is two units, so QA QB against Q3 and the two-unit Q2 gives I2 = (2IB)^2 / I1.
XQB t t t2 vss npn13G2 Nx=1 selft=0
XQA1 t2 t2 vss vss npn13G2 Nx=1 selft=0
XQA2 t2 t2 vss vss npn13G2 Nx=1 selft=0
XQ3 vrail t m vss npn13G2 Nx=1 selft=0
XQ21 xc m vss vss npn13G2 Nx=1 selft=0
XQ22 xc m vss vss npn13G2 Nx=1 selft=0
XQZ1 zc m vss vss npn13G2 Nx=1 selft=0
XQZ2 zc m vss vss npn13G2 Nx=1 selft=0
XQZ3 zc m vss vss npn13G2 Nx=1 selft=0
* Cascodes on vk1 hold both collectors near 0.6 V and equal, so x and z may swing or float up safely
XMNX x vk1 xc vss sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNZ z vk1 zc vss sg13_hv_nmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.7u ps=12.7u

* Buffer, w follows z
* Down through Qa, up through Qb and Qc, down through Qd. Equal currents cancel the four Vbe.
XQBA vrail z ea vss npn13G2 Nx=1 selft=0
XQBB f f ea vss npn13G2 Nx=1 selft=0
XQBC g g f vss npn13G2 Nx=1 selft=0
XQBD vrail g w vss npn13G2 Nx=1 selft=0
XMNAE1 ea nad vss vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNAE2 ea nad vss vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNAE3 ea nad vss vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNAE4 ea nad vss vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNAE5 ea nad vss vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNAE6 ea nad vss vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNAE7 ea nad vss vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNAE8 ea nad vss vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNAW1 w nad vss vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNAW2 w nad vss vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNAW3 w nad vss vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNAW4 w nad vss vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Estimated wire loads
XCWX x vss cparasitic c=5f
XCWY y vss cparasitic c=4f
XCWZ z vss cparasitic c=5f
XCWW w vss cparasitic c=5f
XCWP p vss cparasitic c=3f
XCWE e1 vss cparasitic c=3f
XCWM m vss cparasitic c=4f
XCWT t vss cparasitic c=3f
XCWD zd vss cparasitic c=4f
XCWG g vss cparasitic c=3f
.ends cccfa
