* records_twotone: 2.420 and 2.440 GHz at pin_dbm each, auxiliary follower enabled unless aux=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/cgm_ref.spice
.include cells/ds_bias.spice
.include cells/lna_core.spice
.include cells/ds_out.spice
.include cells/ind_q10.spice
.include cells/lna_top.spice
.param vdd=1.8
* available power per tone; study/records.py sets it with --at
.param pin_dbm=-30
* open-circuit amplitude: twice the incident wave into 50 ohm
.param emf={2*sqrt(0.1*pow(10, pin_dbm/10))}
* aux_en: 1 high, 0 low (--at aux=0)
.param aux=1

* SUPPLY AND STATIC PINS (code 100, through 1 kohm)
Vdd vdd 0 {vdd}
Ven en 0 {aux*vdd}
Ren en aux_en 1k
Vt2 t2 0 {vdd}
Rt2 t2 trim2 1k
Vt1 t1 0 0
Rt1 t1 trim1 1k
Vt0 t0 0 0
Rt0 t0 trim0 1k

* 50 OHM SOURCE
Vtone1 s1 0 dc 0 sin(0 {emf} 2.42e9)
Vtone2 s2 s1 dc 0 sin(0 {emf} 2.44e9)
Rsrc s2 rf_in 50

Xdut rf_in rf_out aux_en trim2 trim1 trim0 vdd 0 lna_top
Rload rf_out 0 50

.control
set num_threads=1
* as the two-tone bench: at the default reltol the cancelled IM3 read moved by 3 dB
option reltol=1e-5 abstol=1e-14 vntol=1e-9
save v(rf_out) i(vdd) v(xdut.ib1)
op
let idd_ma = -i(vdd)*1000
let ib1_v = v(xdut.ib1)
print idd_ma ib1_v
tran 4p 60n 0 4p
linearize v(rf_out)
set wr_vecnames
wrdata records_twotone.txt v(rf_out)
.endc
.end
