* twotone: 2.420 and 2.440 GHz at -30 dBm each, auxiliary follower enabled then disabled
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

* 50 OHM SOURCE: 20 mV open-circuit amplitude is -30 dBm available per tone
Vtone1 s1 0 dc 0 sin(0 20m 2.42e9)
Vtone2 s2 s1 dc 0 sin(0 20m 2.44e9)
Rsrc s2 rf_in 50

Xdut rf_in rf_out aux_en trim2 trim1 trim0 vdd 0 lna_top
Rload rf_out 0 50

.control
set num_threads=1
* tight tolerances: at the default reltol the cancelled IM3 read moved by 3 dB between runs
option reltol=1e-5 abstol=1e-14 vntol=1e-9
* KLU: the same figures to every digit, about 30 % less CPU (this deck has no .noise)
option klu
save v(rf_out) i(vdd) v(xdut.ib1) v(xdut.vg_main) v(xdut.vg_aux) v(xdut.vb1)
* no separate op: the first point of each transient is its operating point
tran 4p 60n 0 4p
let idd_on_ma = -i(vdd)[0]*1000
print idd_on_ma v(xdut.ib1)[0] v(xdut.vb1)[0] v(xdut.vg_main)[0] v(xdut.vg_aux)[0]
linearize v(rf_out)
set wr_vecnames
wrdata twotone_on.txt v(rf_out)
destroy all
alter Ven dc=0
tran 4p 60n 0 4p
let idd_off_ma = -i(vdd)[0]*1000
print idd_off_ma v(xdut.vg_aux)[0]
linearize v(rf_out)
wrdata twotone_off.txt v(rf_out)
.endc
.end
