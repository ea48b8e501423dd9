* poweron: two tones from the state the supply ramp left (benches/ramp.sp, handed on at 3 us)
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

* 50 OHM SOURCE: -30 dBm available per tone from the handover on
Vtone1 s1 0 dc 0 sin(0 20m 2.42e9)
Vtone2 s2 s1 dc 0 sin(0 20m 2.44e9)
Rsrc s2 rf_in 50
Xdut rf_in rf_out aux_en trim2 trim1 trim0 vdd 0 lna_top
Rload rf_out 0 50

.control
set num_threads=1
* the two-tone bench's step and tolerances; no uic, so the .ic nodes are held for the start.
* KLU: the same figures as the default solver, in a quarter less time.
option klu reltol=1e-5 abstol=1e-14 vntol=1e-9
save v(rf_out)
tran 4p 61n 0 4p
linearize v(rf_out)
set wr_vecnames
wrdata poweron.txt v(rf_out)
.endc
.end
