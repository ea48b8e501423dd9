* ramp: the whole LNA from a 1 us supply ramp with no operating point, at the solver's own steps, up to the handover
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/cgm_ref.spice
.include cells/ds_bias.spice
.include cells/lna_core.spice
.include cells/ds_out.spice
.include cells/ind_q10.spice
.include cells/lna_top.spice
.param vdd=1.8
.param t_hand=3u
.csparam t_hand={t_hand}

* SUPPLY RAMP AND STATIC PINS (code 100, through 1 kohm, following the supply)
Vdd vdd 0 pwl(0 0 1u {vdd})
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
* the two-tone tolerances: the handed-on biases set the cancellation
option reltol=1e-5 abstol=1e-14 vntol=1e-9
* steps of at most 10 ns, the start-up's own; only the last 10 ns are kept
let t_keep = t_hand - 10n
set t_hand = "$&t_hand"
set t_keep = "$&t_keep"
tran 10n $t_hand $t_keep uic
set filetype=ascii
write ramp_state.raw
.endc
.end
