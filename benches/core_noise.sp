* core_noise: noise figure and gain of lna_core with its coils into the followers' input, 2.40 to 2.48 GHz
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
* follower gates and sink: ds_bias's values at tt, held at every corner (this row judges the core's
* wiring; the followers' tracking is the whole LNA's)
Vgm vg_main 0 1.4899
Vga vg_aux 0 1.0459
Vsk vsink 0 0.8318

* CORE AND COILS (Q 10 at 2.44 GHz)
Xcore vdd 0 in src tank vb1 vcas lna_core
Xcoils rf_in in src tank vdd 0 lna_coils

* TANK LOAD: the followers' input as ds_out builds it
XCc3 tank g3 sky130_fd_pr__cap_mim_m3_1 w=32 l=32   ; 2 pF
XRg3 vg_main g3 0 sky130_fd_pr__res_high_po w=0.35 l=21.5   ; 20 kohm
XM3 vdd g3 so so sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=10 ad=0.725 as=0.725 pd=5.29 ps=5.29   ; 10 fingers, isolated p-well on so
XCc5 tank g5 sky130_fd_pr__cap_mim_m3_1 w=32 l=32   ; 2 pF
XRg5 vg_aux g5 0 sky130_fd_pr__res_high_po w=0.35 l=21.5   ; 20 kohm
XM5 vdd g5 so 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=20 ad=0.725 as=0.725 pd=5.29 ps=5.29   ; 20 fingers, weak inversion
XM4 so vsink 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.18 m=80 ad=0.725 as=0.725 pd=5.29 ps=5.29   ; sink, 80 fingers
XCout_1 so out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   ; 8 pF in 4 units
XCout_2 so out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCout_3 so out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCout_4 so out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* SOURCE AND LOAD NOISELESS: the source's 290 K noise enters the formula, the load's is no part of F
Vsrc s 0 dc 0 ac 1
Rsrc s rf_in 50 noisy=0
Rload out 0 50 noisy=0

.control
set num_threads=1
op
let idd_ma = -i(vdd)*1000
print idd_ma v(vb1) v(vcas) v(src) v(tank) v(so)
* S21 between 50 ohm ports: 2 v(out) for a 1 V source
ac lin 81 2.40e9 2.48e9
let s21db = db(2*v(out))
meas ac gain_db find s21db at=2.44e9
noise v(out) Vsrc lin 81 2.40e9 2.48e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
* 81 points, 1 MHz apart: index 40 is 2.44 GHz
let nf_max_db = vecmax(nf_db)
let nf_244_db = nf_db[40]
print nf_max_db nf_244_db
.endc
.end
