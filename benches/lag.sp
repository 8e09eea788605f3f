* CC-CFA copy and z-half lags at 5 MHz
.include benches/cccfa_probe.spice
Vdd vdd 0 dc {vdd}

* Code pins
.param code=5
.include benches/code_pins.inc

* Bias from the real blocks
* The conveyor stands in for CFA2, so it takes ib2 and ia2, and the CFA1 outputs sink from vdd.
XBIAS vdd 0 iref ia1 ia2 ivcm ptat_bias
XDAC vdd 0 iref d0 d1 d2 d3 ib1 ib2 tune_dac
XVCM vdd 0 ivcm vcm vcm_ref
Vib1 vdd ib1 dc 0
Via1 vdd ia1 dc 0

* Conveyor with y on vcm and x driven through the source resistance
XCFA vdd 0 vcm x z w ib2 ia2 cccfa_probe
Ecm cm 0 vcm 0 1
Vsig src cm dc 0 ac 1
Rs src xs 1k
Vx xs x dc 0

* Load z with C1 and w with the filter's output load
* z has no DC path in this open-loop bench, so 10 H holds it at vcm. It resonates with C1 near 26 kHz and is open
* above 1 MHz.
XC1 z 0 cap_cmim w=49.12u l=49.12u
Lhold z cm 10
RL w cm 10k
CL w cm 2p

* Add the filter's estimated wire loads on the pins
xwire_x xs 0 cparasitic c=10f
xwire_z z 0 cparasitic c=20f
xwire_w w 0 cparasitic c=10f

* Load the inner nodes with the extracted wire capacitance, every coupling capacitor summed to ground
* Dotted names reach the nodes inside the conveyor once ngspice flattens the deck.
.include benches/lag_wires.inc

.control
set wr_singlescale
set wr_vecnames
save i(vx) v.xcfa.vq1#branch v.xcfa.vcasc_copy#branch v.xcfa.vcopy_e1#branch v.xcfa.vcopy_m#branch
+ v.xcfa.vz_source#branch v.xcfa.vz_sink#branch

* Check the bias at the operating point
op
let i1_dc_ua = 1e6 * i(v.xcfa.vq1)
let copy_e1_dc_ua = 1e6 * i(v.xcfa.vcopy_e1)
let z_source_dc_ua = 1e6 * i(v.xcfa.vz_source)
let z_sink_dc_ua = 1e6 * i(v.xcfa.vz_sink)
echo "i1_dc_ua = $&i1_dc_ua"
echo "copy_e1_dc_ua = $&copy_e1_dc_ua"
echo "z_source_dc_ua = $&z_source_dc_ua"
echo "z_sink_dc_ua = $&z_sink_dc_ua"

* Measure at 5 MHz
* Each half of z is taken as its share of the current leaving z, against the current leaving x, so the ideal
* figures are 1 for the copies and 0.75 for the halves, at 0 degrees. The *_i1 phases refer the halves to I1
* (the sink half to -I1).
ac lin 1 5meg 5meg
let i1 = i(v.xcfa.vq1)
let ix = -i(vx)
let copy_nid = i(v.xcfa.vcasc_copy) / i1
let copy_e1 = i(v.xcfa.vcopy_e1) / i1
let copy_m = i(v.xcfa.vcopy_m) / i1
let z_source = i(v.xcfa.vz_source) / ix
let z_sink = -i(v.xcfa.vz_sink) / ix
let i1_share = i1 / ix
let copy_nid_ratio = mag(copy_nid)
let copy_nid_phase_deg = 180 / pi * ph(copy_nid)
let copy_e1_ratio = mag(copy_e1)
let copy_e1_phase_deg = 180 / pi * ph(copy_e1)
let copy_m_ratio = mag(copy_m)
let copy_m_phase_deg = 180 / pi * ph(copy_m)
let nmos_copy_phase_deg = copy_e1_phase_deg - copy_nid_phase_deg
let z_source_ratio = mag(z_source)
let z_source_phase_deg = 180 / pi * ph(z_source)
let z_sink_ratio = mag(z_sink)
let z_sink_phase_deg = 180 / pi * ph(z_sink)
let z_halves_phase_deg = z_source_phase_deg - z_sink_phase_deg
let i1_share_ratio = mag(i1_share)
let i1_share_phase_deg = 180 / pi * ph(i1_share)
let z_source_i1_phase_deg = z_source_phase_deg - i1_share_phase_deg
let z_sink_i1_phase_deg = z_sink_phase_deg - i1_share_phase_deg
echo "copy_nid_ratio = $&copy_nid_ratio"
echo "copy_nid_phase_deg = $&copy_nid_phase_deg"
echo "copy_e1_ratio = $&copy_e1_ratio"
echo "copy_e1_phase_deg = $&copy_e1_phase_deg"
echo "copy_m_ratio = $&copy_m_ratio"
echo "copy_m_phase_deg = $&copy_m_phase_deg"
echo "nmos_copy_phase_deg = $&nmos_copy_phase_deg"
echo "z_source_ratio = $&z_source_ratio"
echo "z_source_phase_deg = $&z_source_phase_deg"
echo "z_sink_ratio = $&z_sink_ratio"
echo "z_sink_phase_deg = $&z_sink_phase_deg"
echo "z_halves_phase_deg = $&z_halves_phase_deg"
echo "i1_share_ratio = $&i1_share_ratio"
echo "i1_share_phase_deg = $&i1_share_phase_deg"
echo "z_source_i1_phase_deg = $&z_source_i1_phase_deg"
echo "z_sink_i1_phase_deg = $&z_sink_i1_phase_deg"

.endc
.end
