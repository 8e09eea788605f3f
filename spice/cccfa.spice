* Current-controlled current feedback amplifier

.subckt cccfa vdd vss y x z w ib ia

* Bias the loop from ib
* ib carries IB from the DAC. Every loop half runs at 2 IB, so the x law is 4 IB sinh(v/2VT) and Rx = VT/2IB.
* Every rppd is folded to the row it is drawn in, at the kit's effective length of its straight or 7-bend form within 0.1%.
xdiode_ib ib ib sb vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one unit takes IB
xdeg_ib sb vdd vss rppd w=0.5u l=11.46u b=15 ; 100 kohm (0.1 V at 1 uA) cuts Vt mismatch and noise in IB about fourfold
xsource_p1 sp ib sp1 vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; two units give p its 2 IB
xdeg_p1 sp1 vdd vss rppd w=0.5u l=11.46u b=15 ; 100 kohm
xsource_p2 sp ib sp2 vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; second unit
xdeg_p2 sp2 vdd vss rppd w=0.5u l=11.46u b=15 ; 100 kohm
xsource_t1 st ib st1 vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; two units give t its 2 IB
xdeg_t1 st1 vdd vss rppd w=0.5u l=11.46u b=15 ; 100 kohm
xsource_t2 st ib st2 vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; second unit
xdeg_t2 st2 vdd vss rppd w=0.5u l=11.46u b=15 ; 100 kohm
xsource_n1 sn ib sn1 vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; two units give nbd its 2 IB
xdeg_n1 sn1 vdd vss rppd w=0.5u l=11.46u b=15 ; 100 kohm
xsource_n2 sn ib sn2 vdd sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; second unit
xdeg_n2 sn2 vdd vss rppd w=0.5u l=11.46u b=15 ; 100 kohm

* Cascode the top sources
* P and G sit one Vbe above vcm, so the top sources get a cascode only where 3.0 V at -20 C leaves room.
xcasc_p p vcasp sp vdd sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; cascode of the two p units
xcasc_t t vcasp st vdd sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; cascode of the two t units
xcasc_n nbd vcasp sn vdd sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; cascode of the two n units

* Mirror 2 IB onto e1
xdiode_nbd nbd nbd sbd vss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; diode for the 2 IB of the n units
xdeg_nbd sbd vss vss rppd w=0.5u l=4.145u b=19 ; two more bends than xdeg_e1 to stay short over the buffer npn block
xsink_e1 e1 nbd sbe vss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same as the diode
xdeg_e1 sbe vss vss rppd w=0.5u l=4.69u b=17 ; degenerates the e1 sink

* Bias the buffer and the cascodes from ia
* The buffer's Vbe sum passes the nad line's relative current noise to w three times over, so every unit of the
* ia and nad lines stands on rppd.
xdiode_ia ia ia ra vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; ia unit
xdeg_ia ra vdd vss rppd w=0.5u l=9.14u b=1 ; 10 kohm, 0.2 V at the 20 uA of CFA2 and a quarter of that in CFA1
xsource_vcas vcas ia rav vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; ia unit
xdeg_vcas rav vdd vss rppd w=0.5u l=9.14u b=1 ; 10 kohm
xsource_nad nad ia ran vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; ia unit
xdeg_source_nad ran vdd vss rppd w=0.5u l=9.14u b=1 ; 10 kohm
xsource_g1 g ia rag1 vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; four units run Qb and Qc
xdeg_g1 rag1 vdd vss rppd w=0.5u l=9.14u b=1 ; 10 kohm
xsource_g2 g ia rag2 vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; ia unit
xdeg_g2 rag2 vdd vss rppd w=0.5u l=9.14u b=1 ; 10 kohm
xsource_g3 g ia rag3 vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; ia unit
xdeg_g3 rag3 vdd vss rppd w=0.5u l=9.14u b=1 ; 10 kohm
xsource_g4 g ia rag4 vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; ia unit
xdeg_g4 rag4 vdd vss rppd w=0.5u l=9.14u b=1 ; 10 kohm
xdiode_nad nad nad rnd vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nad unit
xdeg_nad rnd vss vss rppd w=0.5u l=4.44u b=1 ; 5 kohm, 0.1 V at the 20 uA of CFA2
xsink_vcasp vcasp nad rnv vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nad unit
xdeg_vcasp rnv vss vss rppd w=0.5u l=4.44u b=1 ; 5 kohm

* Set the pMOS cascode bias two Vsg below vdd
xvcasp_1 vcp1 vcp1 vdd vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; first Vsg
xvcasp_2 vcasp vcasp vcp1 vdd sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; second Vsg
xcap_vcasp vdd vcasp cap_cmim w=7u l=7u ; decouples the cascode gate

* Set the npn collector level
* vk1 sits a PTAT drop above y, because Qg and QC cancel. Q1, the x and z sinks and every follower
* collector therefore ride on the input level, so no npn Vce follows vdd, also while vcm is still low.
xqg vrail y yg vss npn13G2 Nx=1 selft=0 ; one unit, cancels QC
xsink_yg1 yg nad rng1 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nad unit
xdeg_yg1 rng1 vss vss rppd w=0.5u l=4.44u b=1 ; 5 kohm
xsink_yg2 yg nad rng2 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nad unit
xdeg_yg2 rng2 vss vss rppd w=0.5u l=4.44u b=1 ; 5 kohm
xdiode_vcas vcas vcas vk1 vss sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; one Vgs from vcas down to vk1
* One bent resistor, because nodes between rppd in series can go singular while the operating point is searched.
xptat vk1 vk5 vss rppd w=0.5u l=5.24u b=27 ; sets the PTAT drop of vk1 above y, low enough that kc stays under 1.5 V while IB is still off at slow_cold
xqc vk5 vk5 yg vss npn13G2 Nx=1 selft=0 ; one unit, cancels Qg
xcap_vcas vcas vss cap_cmim w=7u l=7u ; decouples the cascode gate
xrail vdd vcas vrail vss sg13_hv_nmos w=40u l=0.5u ad=13.6p as=13.6p pd=80.7u ps=80.7u ; follower, carries every collector on vrail

* Build the source half of the x stage
* Qy1 carries a copy of I1, so the two junctions Qy1 and Q1 share the x-y voltage and I1 = 2IB exp(-v/2VT).
* Only Q1 stacks between x and its collector cascode.
* Every loop junction is a quad of unit instances, because the kit draws each instance's emitter area on its own.
xqd1_1 p p p2 vss npn13G2 nx=1 selft=0 ; quad unit
xqd1_2 p p p2 vss npn13G2 nx=1 selft=0 ; quad unit
xqd1_3 p p p2 vss npn13G2 nx=1 selft=0 ; quad unit
xqd1_4 p p p2 vss npn13G2 nx=1 selft=0 ; quad unit
xqd2_1 p2 p2 e1 vss npn13G2 nx=1 selft=0 ; quad unit
xqd2_2 p2 p2 e1 vss npn13G2 nx=1 selft=0 ; quad unit
xqd2_3 p2 p2 e1 vss npn13G2 nx=1 selft=0 ; quad unit
xqd2_4 p2 p2 e1 vss npn13G2 nx=1 selft=0 ; quad unit
xqy1_1 vrail y e1 vss npn13G2 nx=1 selft=0 ; quad unit
xqy1_2 vrail y e1 vss npn13G2 nx=1 selft=0 ; quad unit
xqy1_3 vrail y e1 vss npn13G2 nx=1 selft=0 ; quad unit
xqy1_4 vrail y e1 vss npn13G2 nx=1 selft=0 ; quad unit
xq1_1 kc p x vss npn13G2 nx=1 selft=0 ; quad unit
xq1_2 kc p x vss npn13G2 nx=1 selft=0 ; quad unit
xq1_3 kc p x vss npn13G2 nx=1 selft=0 ; quad unit
xq1_4 kc p x vss npn13G2 nx=1 selft=0 ; quad unit
xcasc_q1 zd vcas kc vss sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; collector cascode of Q1

* Mirror z with alpha = 3/2
* The lower pole of the 2 um2 devices lifts Q evenly over the codes, and the C1/C2 trim takes that up.
xmirror_in1 zd zd vdd vdd sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2 um2, twice the first cut, about halves the mirror's share of the alpha spread
xmirror_in2 zd zd vdd vdd sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; two input units
xmirror_out1 zo zd vdd vdd sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; three output units for alpha = 3/2
xmirror_out2 zo zd vdd vdd sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; output unit
xmirror_out3 zo zd vdd vdd sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; output unit
xmirror_copy1 zi zd vdd vdd sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; two units copy I1 to nid
xmirror_copy2 zi zd vdd vdd sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; copy unit
xcasc_out z vcasp zo vdd sg13_hv_pmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.7u ps=12.7u ; cascode, wide in step with its three units
xcasc_copy nid vcasp zi vdd sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; cascode of the two copy units

* Copy I1 into the loop
xcopy_in nid nid vss vss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 8 um2 for a copy error near 2% at 2 IB
xcopy_e1 e1 nid vss vss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same as the diode
xcopy_m m nid vss vss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same as the diode

* Build the sink half of the x stage
* QA QB against Q3 and the two-quad Q2 gives I2 = (2IB)^2 / I1.
xqb_1 t t t2 vss npn13G2 nx=1 selft=0 ; quad unit
xqb_2 t t t2 vss npn13G2 nx=1 selft=0 ; quad unit
xqb_3 t t t2 vss npn13G2 nx=1 selft=0 ; quad unit
xqb_4 t t t2 vss npn13G2 nx=1 selft=0 ; quad unit
xqa_1 t2 t2 vss vss npn13G2 nx=1 selft=0 ; two quads against the two-quad Q2
xqa_2 t2 t2 vss vss npn13G2 nx=1 selft=0 ; unit of two quads
xqa_3 t2 t2 vss vss npn13G2 nx=1 selft=0 ; unit of two quads
xqa_4 t2 t2 vss vss npn13G2 nx=1 selft=0 ; unit of two quads
xqa_5 t2 t2 vss vss npn13G2 nx=1 selft=0 ; unit of two quads
xqa_6 t2 t2 vss vss npn13G2 nx=1 selft=0 ; unit of two quads
xqa_7 t2 t2 vss vss npn13G2 nx=1 selft=0 ; unit of two quads
xqa_8 t2 t2 vss vss npn13G2 nx=1 selft=0 ; unit of two quads

* Ring of dummies around the npn array
* A dummy with every pin on one net has no bias, and under the kit's self-heating its inner nodes can lose the
* operating point. The collectors sit on dum, held one Vbe up by two of the ring, so each junction is in reverse.
* dum feeds nothing: on t2 the ring's junction capacitance lifted Q, and on nad it raised Q3's Vce in a fast ramp.
xdummy dum vss vss vss npn13G2 nx=1 selft=0 m=32 ; the outer ring of the array, Vce near 0.7 V
xdummy_diode dum dum vss vss npn13G2 nx=1 selft=0 m=2 ; two opposite corners of the ring
xsource_dum dum ib vdd vdd sg13_hv_pmos w=1u l=3u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; a third of an ib unit, far over the ring's leakage

xq3_1 vrail t m vss npn13G2 nx=1 selft=0 ; quad unit
xq3_2 vrail t m vss npn13G2 nx=1 selft=0 ; quad unit
xq3_3 vrail t m vss npn13G2 nx=1 selft=0 ; quad unit
xq3_4 vrail t m vss npn13G2 nx=1 selft=0 ; quad unit
xq2_1 xc m vss vss npn13G2 nx=1 selft=0 ; two quads, loop junction and x sink
xq2_2 xc m vss vss npn13G2 nx=1 selft=0 ; unit of two quads
xq2_3 xc m vss vss npn13G2 nx=1 selft=0 ; unit of two quads
xq2_4 xc m vss vss npn13G2 nx=1 selft=0 ; unit of two quads
xq2_5 xc m vss vss npn13G2 nx=1 selft=0 ; unit of two quads
xq2_6 xc m vss vss npn13G2 nx=1 selft=0 ; unit of two quads
xq2_7 xc m vss vss npn13G2 nx=1 selft=0 ; unit of two quads
xq2_8 xc m vss vss npn13G2 nx=1 selft=0 ; unit of two quads
xqz_1 zc m vss vss npn13G2 nx=1 selft=0 ; three quads against the two of Q2 for alpha = 3/2
xqz_2 zc m vss vss npn13G2 nx=1 selft=0 ; unit of three quads
xqz_3 zc m vss vss npn13G2 nx=1 selft=0 ; unit of three quads
xqz_4 zc m vss vss npn13G2 nx=1 selft=0 ; unit of three quads
xqz_5 zc m vss vss npn13G2 nx=1 selft=0 ; unit of three quads
xqz_6 zc m vss vss npn13G2 nx=1 selft=0 ; unit of three quads
xqz_7 zc m vss vss npn13G2 nx=1 selft=0 ; unit of three quads
xqz_8 zc m vss vss npn13G2 nx=1 selft=0 ; unit of three quads
xqz_9 zc m vss vss npn13G2 nx=1 selft=0 ; unit of three quads
xqz_10 zc m vss vss npn13G2 nx=1 selft=0 ; unit of three quads
xqz_11 zc m vss vss npn13G2 nx=1 selft=0 ; unit of three quads
xqz_12 zc m vss vss npn13G2 nx=1 selft=0 ; unit of three quads

* Cascode the x and z sinks
* Cascodes on vk1 hold both collectors near 0.6 V and equal, so x and z may swing or float up safely.
xcasc_x x vk1 xc vss sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; holds xc near 0.6 V
xcasc_z z vk1 zc vss sg13_hv_nmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.7u ps=12.7u ; wide in step with the three quads of QZ

* Buffer z onto w
* Down through Qa, up through Qb and Qc, down through Qd. Equal currents cancel the four Vbe.
xbuffer_a vrail z ea vss npn13G2 Nx=1 selft=0 ; one unit, like Qb, Qc and Qd
xbuffer_b f f ea vss npn13G2 Nx=1 selft=0 ; one unit
xbuffer_c g g f vss npn13G2 Nx=1 selft=0 ; one unit
xbuffer_d vrail g w vss npn13G2 Nx=1 selft=0 ; one unit
xsink_ea1 ea nad rne1 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; eight units less the four on g leave four in Qa
xdeg_ea1 rne1 vss vss rppd w=0.5u l=4.44u b=1 ; 5 kohm, the Ea sinks keep 0.3 V at slow_cold
xsink_ea2 ea nad rne2 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nad unit
xdeg_ea2 rne2 vss vss rppd w=0.5u l=4.44u b=1 ; 5 kohm
xsink_ea3 ea nad rne3 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nad unit
xdeg_ea3 rne3 vss vss rppd w=0.5u l=4.44u b=1 ; 5 kohm
xsink_ea4 ea nad rne4 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nad unit
xdeg_ea4 rne4 vss vss rppd w=0.5u l=4.44u b=1 ; 5 kohm
xsink_ea5 ea nad rne5 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nad unit
xdeg_ea5 rne5 vss vss rppd w=0.5u l=4.44u b=1 ; 5 kohm
xsink_ea6 ea nad rne6 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nad unit
xdeg_ea6 rne6 vss vss rppd w=0.5u l=4.44u b=1 ; 5 kohm
xsink_ea7 ea nad rne7 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nad unit
xdeg_ea7 rne7 vss vss rppd w=0.5u l=4.44u b=1 ; 5 kohm
xsink_ea8 ea nad rne8 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nad unit
xdeg_ea8 rne8 vss vss rppd w=0.5u l=4.44u b=1 ; 5 kohm
xsink_w1 w nad rnw1 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; four units run Qd
xdeg_w1 rnw1 vss vss rppd w=0.5u l=4.44u b=1 ; 5 kohm
xsink_w2 w nad rnw2 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nad unit
xdeg_w2 rnw2 vss vss rppd w=0.5u l=4.44u b=1 ; 5 kohm
xsink_w3 w nad rnw3 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nad unit
xdeg_w3 rnw3 vss vss rppd w=0.5u l=4.44u b=1 ; 5 kohm
xsink_w4 w nad rnw4 vss sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nad unit
xdeg_w4 rnw4 vss vss rppd w=0.5u l=4.44u b=1 ; 5 kohm

.ends cccfa
