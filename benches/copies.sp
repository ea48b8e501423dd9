* copies: the output stage's auxiliary follower against its copy beside it, biased by ds_bias, by .op
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ds_bias.spice
.include cells/ds_out.spice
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

Xbias vdd 0 ib1 ib2 aux_en trim2 trim1 trim0 vb1 vcas vg_main vg_aux vgm_i vga_i vsink iaux so_r s5c so_k ds_bias

* OUTPUT STAGE: tank at vdd as through Lt, into 50 ohm; ammeters on M5's drains and on M5c's
Xout vdd 0 vdd out vg_main vg_aux vgm_i vga_i vsink iaux so_r s5c so_k vdd_aux vdd_rep ds_out
Rload out 0 50
Vam5 vdd vdd_aux 0
Vamc vdd vdd_rep 0

.control
set num_threads=1
op
* M5 carries 2.5 times its copy's current when the copy sits at M5's terminal voltages
let i5_ua = i(Vam5)*1e6
let i5c_ua = i(Vamc)*1e6
let ratio = 2.5*i5c_ua/i5_ua
let ratio_err_pct = abs(ratio - 1)*100
let idd_ma = -i(Vdd)*1000
let offset_mv = (v(s5c) - v(so_k))*1000
let tap_mv = (v(so_k) - v(xout.so))*1000
let v_so = v(xout.so)
let v_so_r = v(so_r)
let v_s5c = v(s5c)
let v_so_k = v(so_k)
print ratio_err_pct ratio i5_ua i5c_ua idd_ma offset_mv tap_mv v_so v_so_r v_s5c v_so_k
print v(vg_aux) v(vga_i) v(vsink) v(iaux) v(ib1)
.endc
.end
