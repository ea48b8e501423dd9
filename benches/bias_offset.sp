* bias_offset: ds_bias alone, offset of the auxiliary replica loop (s5c against so_r) by .op
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ds_bias.spice
.param vdd=1.8

Vdd vdd 0 {vdd}

* REFERENCE CURRENTS as cgm_ref gives them
Iib1 vdd ib1 20u
Iib2 vdd ib2 20u

* PINS at code 100, enabled
Raux vdd aux_en 1k
Rt2 vdd trim2 1k
Rt1 0 trim1 1k
Rt0 0 trim0 1k

Xdut vdd 0 ib1 ib2 aux_en trim2 trim1 trim0 vb1 vcas vg_main vg_aux vsink vsink_aux ds_bias

* LOADS as the LNA's: the follower gates through Rg3, Rg5 into Cc3, Cc5
XRg3 vg_main g3 0 sky130_fd_pr__res_high_po w=0.35 l=21.5
XCc3 g3 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XRg5 vg_aux g5 0 sky130_fd_pr__res_high_po w=0.35 l=21.5
XCc5 g5 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.control
set num_threads=1
op
let ota_offset_mv = abs(v(xdut.s5c) - v(xdut.so_r)) * 1000
let idd_ua = -i(vdd) * 1e6
print ota_offset_mv idd_ua v(xdut.so_r) v(xdut.s5c) v(vg_main) v(vg_aux) v(vsink) v(vsink_aux)
.endc
.end
