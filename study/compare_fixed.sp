* compare_fixed: the two-tone pair of twotone with both follower gates held at fixed voltages
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/cgm_ref.spice
.include cells/ds_bias.spice
.include cells/lna_core.spice
.include cells/ds_out.spice
.include cells/ind_q10.spice
.include cells/lna_top.spice
.param vdd=1.8
* tt 27 C operating point of vg_main and vg_aux; study/compare.py sets both with --at
.param vgm_fix=1.4987
.param vga_fix=1.0594

* SUPPLY AND STATIC PINS (code 100, through 1 kohm)
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ren en aux_en 1k
Vt2 t2 0 {vdd}
Rt2 t2 trim2 1k
Vt1 t1 0 0
Rt1 t1 trim1 1k
Vt0 t0 0 0
Rt0 t0 trim0 1k

* 50 OHM SOURCE: 20 mV open-circuit amplitude is -30 dBm available per tone
Vtone1 s1 0 dc 0 sin(0 20m 2.42e9)
Vtone2 s2 s1 dc 0 sin(0 20m 2.44e9)
Rsrc s2 rf_in 50

* THE LNA, block by block as in lna_top with its coils; ds_bias's own vg_main and vg_aux drive nothing
Xref vdd 0 ib1 ib2 cgm_ref
Xbias vdd 0 ib1 ib2 aux_en trim2 trim1 trim0 vb1 vcas vg_main_t vg_aux_t vgm_i vga_i vsink iaux so_r s5c ds_bias
Xcore vdd 0 in src tank vb1 vcas lna_core
Xout vdd 0 tank rf_out vg_main vg_aux vgm_i vga_i vsink iaux so_r s5c vdd vdd ds_out
Xcoils rf_in in src tank vdd 0 lna_coils
Rload rf_out 0 50

* FIXED GATES, through ds_bias's gate filters (50 kohm, 1 pF)
Vfm fm 0 {vgm_fix}
XRfm fm vg_main 0 sky130_fd_pr__res_high_po w=0.35 l=54
XCfm vg_main 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vfa fa 0 {vga_fix}
XRfa fa vg_aux 0 sky130_fd_pr__res_high_po w=0.35 l=54
XCfa vg_aux 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.control
set num_threads=1
* tolerances and step as in twotone
option reltol=1e-5 abstol=1e-14 vntol=1e-9
save v(rf_out) i(vdd) v(ib1) v(vg_main) v(vg_aux) v(vb1)
op
let idd_on_ma = -i(vdd)*1000
let vg_main_on = v(vg_main)
let vg_aux_on = v(vg_aux)
print idd_on_ma vg_main_on vg_aux_on
tran 4p 60n 0 4p
linearize v(rf_out)
set wr_vecnames
wrdata twotone_on.txt v(rf_out)
destroy all
* auxiliary off: ds_bias parks M6's sink; the fixed aux gate goes to 0 V as ds_bias parks vga_i
alter Ven dc=0
alter Vfa dc=0
op
let idd_off_ma = -i(vdd)*1000
let vg_aux_off = v(vg_aux)
print idd_off_ma vg_aux_off
tran 4p 60n 0 4p
linearize v(rf_out)
wrdata twotone_off.txt v(rf_out)
.endc
.end
