* bias_offset: ds_bias with the output stage it biases, offset of the auxiliary replica loop (s5c
* against so as sensed) by .op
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

Xdut vdd 0 ib1 ib2 aux_en trim2 trim1 trim0 vb1 vcas vg_main vg_aux vgm_i vga_i vsink_b iaux_b so_r s5c so_k ds_bias

* AMMETERS on the two currents that cross into the output stage
Vams vsink_b vsink 0
Vama iaux_b iaux 0

* LOAD: the output stage with its copies, its tank at vdd as through Lt, into 50 ohm
Xout vdd 0 vdd out vg_main vg_aux vgm_i vga_i vsink iaux so_r s5c so_k vdd vdd ds_out
Rload out 0 50

.control
set num_threads=1
op
let ota_offset_mv = abs(v(s5c) - v(so_k)) * 1000
let idd_ua = -i(vdd) * 1e6
let isink_ua = i(Vams) * 1e6
let iaux_ua = i(Vama) * 1e6
print ota_offset_mv idd_ua isink_ua iaux_ua v(so_r) v(s5c) v(so_k) v(xout.so) v(vg_main) v(vg_aux) v(vsink) v(iaux)
.endc
.end
