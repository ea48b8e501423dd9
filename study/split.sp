* split: two-tone pair as the twotone bench, with the tank beside the output, for the IM3 split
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

* 50 OHM SOURCE, -30 dBm available per tone
Vtone1 s1 0 dc 0 sin(0 20m 2.42e9)
Vtone2 s2 s1 dc 0 sin(0 20m 2.44e9)
Rsrc s2 rf_in 50

Xdut rf_in rf_out aux_en trim2 trim1 trim0 vdd 0 lna_top
Rload rf_out 0 50

.control
set num_threads=1
option reltol=1e-5 abstol=1e-14 vntol=1e-9
option klu
save v(rf_out) v(xdut.tank) v(xdut.in) v(xdut.src)
tran 4p 60n 0 4p
linearize v(rf_out) v(xdut.tank) v(xdut.in) v(xdut.src)
set wr_vecnames
wrdata split_on.txt v(rf_out) v(xdut.tank) v(xdut.in) v(xdut.src)
destroy all
alter Ven dc=0
tran 4p 60n 0 4p
linearize v(rf_out) v(xdut.tank) v(xdut.in) v(xdut.src)
wrdata split_off.txt v(rf_out) v(xdut.tank) v(xdut.in) v(xdut.src)
echo "split_done = 1"
.endc
.end
