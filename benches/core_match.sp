* core_match: S11 of lna_core alone with its coils, 2.40 to 2.48 GHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ind_q10.spice
.include cells/lna_core.spice
.include cells/lna_top.spice
.param vdd=1.8

Vdd vdd 0 {vdd}

* BIASES AS DS_BIAS MAKES THEM
* vb1: 120 uA into one 3 um finger of M1, the replica's 1:50
Ib1 vdd vb1 120u
XM1r vb1 vb1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCb1 vb1 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* vcas: the supply through 50 kohm and 1.8 pF
XRcas vdd vcas 0 sky130_fd_pr__res_high_po w=0.35 l=54
XCcas vcas 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CORE AND COILS (Q 10 at 2.44 GHz)
Xcore vdd 0 in src tank vb1 vcas lna_core
Xcoils rf_in in src tank vdd 0 lna_coils

* PORT: 50 ohm
Vp1 p1 0 dc 0 ac 1
R1 p1 rf_in 50

.control
set num_threads=1
op
let idd_ma = -i(vdd)*1000
print idd_ma v(vb1) v(vcas) v(src) v(tank)
ac lin 81 2.40e9 2.48e9
let s11db = db(2*v(rf_in) - 1)
meas ac s11_max_db max s11db from=2.40e9 to=2.48e9
meas ac s11_center_db find s11db at=2.44e9
.endc
.end
