* replica: the auxiliary follower's current against its copy in the bias, by .op
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/cgm_ref.spice
.include cells/ds_bias.spice
.include cells/lna_core.spice
.include cells/ds_out.spice
.include cells/ind_q10.spice
.include cells/lna_top.spice
.param vdd=1.8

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
Rsrc rf_in 0 50
Rload rf_out 0 50
Xdut rf_in rf_out aux_en trim2 trim1 trim0 vdd 0 lna_top

.control
set num_threads=1
op
* M5 is 20 fingers and its copy 8, M3 10 fingers, one instance a finger
let i5_ua = 20*@m.xdut.xout.xm5_1.msky130_fd_pr__nfet_01v8[id]*1e6
let i5c_ua = 8*@m.xdut.xbias.xm5c_1.msky130_fd_pr__nfet_01v8[id]*1e6
let i3_ma = 10*@m.xdut.xout.xm3_1.msky130_fd_pr__nfet_01v8[id]*1e3
let ratio = i5_ua/i5c_ua
let ratio_err_pct = abs(ratio/2.5 - 1)*100
let v_so_mv = v(xdut.xout.so)*1000
let v_s5c_mv = v(xdut.xbias.s5c)*1000
let v_so_r_mv = v(xdut.xbias.so_r)*1000
let v_om = v(xdut.xbias.om)
let v_vga_i = v(xdut.xbias.vga_i)
print i5_ua i5c_ua i3_ma ratio ratio_err_pct v_so_mv v_s5c_mv v_so_r_mv v_om v_vga_i v(xdut.vg_aux) v(xdut.vg_main) v(xdut.ib1)

* supply sweep of each bias (printed for the reader; the startup row judges settling)
dc Vdd 1.62 1.98 0.36
let move_vb1_pct = (v(xdut.vb1)[1]/v(xdut.vb1)[0] - 1)*100
let move_vg_main_pct = (v(xdut.vg_main)[1]/v(xdut.vg_main)[0] - 1)*100
let move_vg_aux_pct = (v(xdut.vg_aux)[1]/v(xdut.vg_aux)[0] - 1)*100
let move_vsink_pct = (v(xdut.vsink)[1]/v(xdut.vsink)[0] - 1)*100
let move_vsink_aux_pct = (v(xdut.vsink_aux)[1]/v(xdut.vsink_aux)[0] - 1)*100
let move_v_ib1_pct = (v(xdut.ib1)[1]/v(xdut.ib1)[0] - 1)*100
print move_vb1_pct move_vg_main_pct move_vg_aux_pct move_vsink_pct move_vsink_aux_pct move_v_ib1_pct
.endc
.end
