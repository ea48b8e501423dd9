* replica: the auxiliary follower's current against its copy beside it, by .op
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/cgm_ref.spice
.include cells/ds_bias.spice
.include cells/lna_core.spice
.include cells/ds_out.spice
.include cells/ind_q10.spice
.include cells/lna_top.spice
.param vdd=1.8
.param code2=1 code1=0 code0=0

* SUPPLY AND STATIC PINS (nominal code 100, through 1 kohm; --at code0=1 and so on reach the others)
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ren en aux_en 1k
Vt2 t2 0 {code2*vdd}
Rt2 t2 trim2 1k
Vt1 t1 0 {code1*vdd}
Rt1 t1 trim1 1k
Vt0 t0 0 {code0*vdd}
Rt0 t0 trim0 1k
Rsrc rf_in 0 50
Rload rf_out 0 50

* THE LNA BLOCK BY BLOCK AS IN lna_top, with ammeters on the auxiliary follower's drains (vdd_aux)
* and on its copy's (vdd_rep), and on the sink's and the trim's currents into ds_out
Xref vdd 0 ib1 ib2 cgm_ref
Xbias vdd 0 ib1 ib2 aux_en trim2 trim1 trim0 vb1 vcas vg_main vg_aux vgm_i vga_i vsink_b iaux_b so_r s5c ds_bias
Xcore vdd 0 in src tank vb1 vcas lna_core
Xout vdd 0 tank rf_out vg_main vg_aux vgm_i vga_i vsink iaux so_r s5c vdd_aux vdd_rep ds_out
Xcoils rf_in in src tank vdd 0 lna_coils
Vam5 vdd vdd_aux 0
Vamc vdd vdd_rep 0
Vams vsink_b vsink 0
Vama iaux_b iaux 0

.control
set num_threads=1
op
* M5 carries 2.5 times its copy's current when the copy sits at M5's terminal voltages; M6
* sinks 2.5 times the copy's trim current, so M3 then carries the same current in both modes
let i5_ua = i(Vam5)*1e6
let i5c_ua = i(Vamc)*1e6
let ratio = 2.5*i5c_ua/i5_ua
let ratio_err_pct = abs(ratio - 1)*100
let offset_mv = (v(s5c) - v(xout.so))*1000
let isink_ua = i(Vams)*1e6
let iaux_ua = i(Vama)*1e6
let v_so_mv = v(xout.so)*1000
let v_so_r_mv = v(so_r)*1000
print i5_ua i5c_ua ratio ratio_err_pct isink_ua iaux_ua offset_mv v_so_mv v_so_r_mv v(vg_aux) v(vg_main) v(vsink) v(iaux) v(ib1)

* supply sweep of each bias (printed for the reader; the startup row judges settling)
dc Vdd 1.62 1.98 0.36
let move_vb1_pct = (v(vb1)[1]/v(vb1)[0] - 1)*100
let move_vg_main_pct = (v(vg_main)[1]/v(vg_main)[0] - 1)*100
let move_vg_aux_pct = (v(vg_aux)[1]/v(vg_aux)[0] - 1)*100
let move_vsink_pct = (v(vsink)[1]/v(vsink)[0] - 1)*100
let move_iaux_pct = (v(iaux)[1]/v(iaux)[0] - 1)*100
let move_v_ib1_pct = (v(ib1)[1]/v(ib1)[0] - 1)*100
print move_vb1_pct move_vg_main_pct move_vg_aux_pct move_vsink_pct move_iaux_pct move_v_ib1_pct
.endc
.end
