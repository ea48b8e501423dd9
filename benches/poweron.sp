* poweron: the whole LNA from a 1 us supply ramp with no operating point, then two tones in the same run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/cgm_ref.spice
.include cells/ds_bias.spice
.include cells/lna_core.spice
.include cells/ds_out.spice
.include cells/ind_q10.spice
.include cells/lna_top.spice
.param vdd=1.8
* tones once every bias is within 2 % (the startup row: 1.87 us after the 1.62 V crossing at
* 0.9 us, extracted, tt)
.param tone_start=3u

* SUPPLY RAMP AND STATIC PINS (code 100, through 1 kohm, following the supply)
Vdd vdd 0 pwl(0 0 1u {vdd})
Ren vdd aux_en 1k
Rt2 vdd trim2 1k
Rt1 0 trim1 1k
Rt0 0 trim0 1k

* 50 OHM SOURCE: -30 dBm available per tone from tone_start
Vtone1 s1 0 dc 0 sin(0 20m 2.42e9 {tone_start})
Vtone2 s2 s1 dc 0 sin(0 20m 2.44e9 {tone_start})
Vts ts 0 {tone_start}
Rsrc s2 rf_in 50

Xdut rf_in rf_out aux_en trim2 trim1 trim0 vdd 0 lna_top
Rload rf_out 0 50

.control
set num_threads=1
* tight tolerances: at the default reltol the cancelled IM3 read moved by 3 dB between runs
option reltol=1e-5 abstol=1e-14 vntol=1e-9
op
* window: one 50 ns period from 10 ns after the tones start
let t0 = v(ts) + 10n
let tstop = t0 + 51n
echo "$&t0" > poweron_t0.txt
set tstop = "$&tstop"
destroy all
save v(rf_out) i(vdd) v(xdut.ib1) v(xdut.vg_main) v(xdut.vg_aux)
* 4 ps as in twotone: at 10 ps the cancelled IM3 reads 17 dB high
tran 4p $tstop 0 4p uic
meas tran vref_ib1_v find v(xdut.ib1) at=2.9u
meas tran vg_main_v find v(xdut.vg_main) at=2.9u
meas tran vg_aux_v find v(xdut.vg_aux) at=2.9u
linearize v(rf_out)
set wr_vecnames
wrdata poweron.txt v(rf_out)
.endc
.end
