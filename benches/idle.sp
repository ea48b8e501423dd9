* idle: no RF input, from the state the supply ramp left (benches/ramp.sp); mean supply power and rf_out peak-to-peak
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/cgm_ref.spice
.include cells/ds_bias.spice
.include cells/lna_core.spice
.include cells/ds_out.spice
.include cells/ind_q10.spice
.include cells/lna_top.spice
.param vdd=1.8
* every node voltage at the handover, from tiltproof.handoff
.include ramp_state.inc

* SUPPLY AND STATIC PINS, as the ramp left them
Vdd vdd 0 {vdd}
Ren vdd aux_en 1k
Rt2 vdd trim2 1k
Rt1 0 trim1 1k
Rt0 0 trim0 1k

* 50 OHM PORTS, the tone sources at rest
Vtone1 s1 0 0
Vtone2 s2 s1 0
Rsrc s2 rf_in 50
Xdut rf_in rf_out aux_en trim2 trim1 trim0 vdd 0 lna_top
Rload rf_out 0 50

.control
set num_threads=1
save v(rf_out) i(vdd) v(vdd)
* 50 ps steps for 1 us: no uic, so the .ic nodes are held for the start
tran 50p 1u 0 50p
let pw = -v(vdd)*i(vdd)
meas tran p_w avg pw from=0 to=1u
let p_mw = p_w*1000
meas tran out_max max v(rf_out) from=0 to=1u
meas tran out_min min v(rf_out) from=0 to=1u
let out_pp_mv = (out_max - out_min)*1000
print p_mw out_pp_mv
.endc
.end
