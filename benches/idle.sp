* idle: supply ramp of 1 us with no RF input; mean supply power and rf_out peak-to-peak over 7 to 8 us
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/cgm_ref.spice
.include cells/ds_bias.spice
.include cells/lna_core.spice
.include cells/ds_out.spice
.include cells/ind_q10.spice
.include cells/lna_top.spice
.param vdd=1.8

* SUPPLY RAMP AND STATIC PINS (code 100, through 1 kohm, following the supply)
Vdd vdd 0 pwl(0 0 1u {vdd})
Ren vdd aux_en 1k
Rt2 vdd trim2 1k
Rt1 0 trim1 1k
Rt0 0 trim0 1k

* 50 OHM PORTS, no signal
Rsrc rf_in 0 50
Rload rf_out 0 50
Xdut rf_in rf_out aux_en trim2 trim1 trim0 vdd 0 lna_top

.control
set num_threads=1
save v(rf_out) i(vdd) v(vdd) v(xdut.ib1) v(xdut.vg_main) v(xdut.vg_aux)
tran 50p 8u 0 50p uic
let pw = -v(vdd)*i(vdd)
meas tran p_w avg pw from=7u to=8u
let p_mw = p_w*1000
meas tran out_max max v(rf_out) from=7u to=8u
meas tran out_min min v(rf_out) from=7u to=8u
let out_pp_mv = (out_max - out_min)*1000
print p_mw out_pp_mv
meas tran vref_ib1_v find v(xdut.ib1) at=8u
meas tran vg_main_v find v(xdut.vg_main) at=8u
meas tran vg_aux_v find v(xdut.vg_aux) at=8u
.endc
.end
