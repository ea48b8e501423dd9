* output_stage: ds_bias and the output stage it biases, by .op: the auxiliary replica loop's offset
* (s5c against so_r, the sense node) and the auxiliary follower's current against its copy's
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

Xbias vdd 0 ib1 ib2 aux_en trim2 trim1 trim0 vb1 vcas vg_main vg_aux vgm_i vga_i vsink_b iaux_b so_r s5c ds_bias

* OUTPUT STAGE: tank at vdd as through Lt, into 50 ohm
Xout vdd 0 vdd out vg_main vg_aux vgm_i vga_i vsink iaux so_r s5c vdd_aux vdd_rep ds_out
Rload out 0 50

* AMMETERS: the two currents into the output stage, M5's drains and M5c's
Vams vsink_b vsink 0
Vama iaux_b iaux 0
Vam5 vdd vdd_aux 0
Vamc vdd vdd_rep 0

.control
set num_threads=1
op
let ota_offset_mv = abs(v(s5c) - v(so_r))*1000
* M5 carries 2.5 times its copy's current when the copy sits at M5's terminal voltages
let i5_ua = i(Vam5)*1e6
let i5c_ua = i(Vamc)*1e6
let ratio = 2.5*i5c_ua/i5_ua
let ratio_err_pct = abs(ratio - 1)*100
let idd_ma = -i(Vdd)*1000
let isink_ua = i(Vams)*1e6
let iaux_ua = i(Vama)*1e6
print ota_offset_mv ratio_err_pct ratio i5_ua i5c_ua idd_ma isink_ua iaux_ua
print v(xout.so) v(so_r) v(s5c) v(vg_main) v(vg_aux) v(vga_i) v(vsink) v(iaux) v(ib1)
.endc
.end
