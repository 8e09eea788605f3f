* Elltune stack voltages at the top code
.include spice/elltune.spice
.include benches/fixture.inc
Vdd vdd 0 {vdd}
Vsig src cm dc 0

.control
op

* Print the loop, buffer and bias levels of CFA2 against vss
let vcm_v = v(vcm)
let p_v = v(xdut.xcfa2.p)
let e1_v = v(xdut.xcfa2.e1)
let x_v = v(in)
let kc_v = v(xdut.xcfa2.kc)
let zd_v = v(xdut.xcfa2.zd)
let t_v = v(xdut.xcfa2.t)
let m_v = v(xdut.xcfa2.m)
let g_v = v(xdut.xcfa2.g)
let ea_v = v(xdut.xcfa2.ea)
let vrail_v = v(xdut.xcfa2.vrail)
let vcas_v = v(xdut.xcfa2.vcas)
let vcasp_v = v(xdut.xcfa2.vcasp)
let ib_pin_v = v(xdut.ib2)
let source_headroom_v = v(vdd) - v(xdut.xcfa2.p)
let q1_vce_v = v(xdut.xcfa2.kc) - v(in)
let q1_vbc_v = v(xdut.xcfa2.p) - v(xdut.xcfa2.kc)
let cascode_vds_v = v(xdut.xcfa2.zd) - v(xdut.xcfa2.kc)
let sink_e1_vds_v = v(xdut.xcfa2.e1)
let buffer_vbc_v = v(xdut.xcfa2.g) - v(xdut.xcfa2.vrail)
print vcm_v p_v e1_v x_v kc_v zd_v t_v m_v g_v ea_v vrail_v vcas_v vcasp_v ib_pin_v
print source_headroom_v q1_vce_v q1_vbc_v cascode_vds_v sink_e1_vds_v buffer_vbc_v
.endc
.end
