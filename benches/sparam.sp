* sparam: S-parameters between 50 ohm ports at rf_in and rf_out, 0.1 to 20 GHz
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

* PORTS: 50 ohm each, one driven at a time
Vp1 p1 0 dc 0 ac 1
R1 p1 rf_in 50
Vp2 p2 0 dc 0 ac 0
R2 p2 rf_out 50
Xdut rf_in rf_out aux_en trim2 trim1 trim0 vdd 0 lna_top

.control
set num_threads=1
op
let idd_ma = -i(vdd)*1000
print idd_ma v(xdut.ib1) v(xdut.vb1) v(xdut.vcas) v(xdut.vg_main) v(xdut.vg_aux) v(xdut.vsink) v(xdut.iaux)

* forward: port 1 driven
ac lin 500 0.1e9 20e9
let s11f = 2*v(rf_in) - 1
let s21f = 2*v(rf_out)
* reverse: port 2 driven
alter Vp1 ac = 0
alter Vp2 ac = 1
ac lin 500 0.1e9 20e9
let s22r = 2*v(rf_out) - 1
let s12r = 2*v(rf_in)
let s11 = ac1.s11f
let s21 = ac1.s21f
let delta = s11*s22r - s12r*s21
let mu = (1 - abs(s11)^2)/(abs(s22r - delta*conj(s11)) + abs(s12r*s21))
let mu_min = vecmin(mu)
print mu_min

* in-band figures on a fine grid
alter Vp1 ac = 1
alter Vp2 ac = 0
ac lin 81 2.40e9 2.48e9
let s11db = db(2*v(rf_in) - 1)
let s21db = db(2*v(rf_out))
meas ac s11_max_db max s11db from=2.40e9 to=2.48e9
meas ac s21_db find s21db at=2.44e9
meas ac s21_min_band_db min s21db from=2.40e9 to=2.48e9

* datasheet curves, 1 to 4 GHz, into the run's folder
ac lin 301 1e9 4e9
let s21_curve_db = db(2*v(rf_out))
let s11_curve_db = db(2*v(rf_in) - 1)
set wr_singlescale
set wr_vecnames
wrdata sparam_curves.txt s21_curve_db s11_curve_db
.endc
.end
