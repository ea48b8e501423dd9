* noise: noise figure from .noise, source resistor at 290 K, 2.40 to 2.48 GHz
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

* SOURCE AND LOAD NOISELESS: the source's 290 K noise enters the formula, since temp= on a
* resistor does not set its noise temperature here; the load's noise is no part of F
Vsrc s 0 dc 0 ac 1
Rsrc s rf_in 50 noisy=0
Rload rf_out 0 50 noisy=0
Xdut rf_in rf_out aux_en trim2 trim1 trim0 vdd 0 lna_top

.control
set num_threads=1
op
let idd_ma = -i(vdd)*1000
print idd_ma v(xdut.ib1) v(xdut.vb1)
noise v(rf_out) Vsrc lin 81 2.40e9 2.48e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
* 81 points, 1 MHz apart: index 40 is 2.44 GHz
let nf_max_db = vecmax(nf_db)
let nf_244_db = nf_db[40]
print nf_max_db nf_244_db

* datasheet curve, 2.0 to 2.9 GHz, into the run's folder
noise v(rf_out) Vsrc lin 91 2.0e9 2.9e9
setplot noise3
let nf_curve_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
set wr_singlescale
set wr_vecnames
wrdata nf_curve.txt nf_curve_db
.endc
.end
