* follower: ds_out alone, gain from tank to out into 50 ohm at 2.44 GHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ds_out.spice
.param vdd=1.8

Vdd vdd 0 {vdd}

* BIASES at the operating point of the whole circuit at tt (replica bench)
Vgm vg_main 0 1.4899
Vga vg_aux 0 1.0459
Vsk vsink 0 0.8318
Vsa vsink_aux 0 0.7280

* DRIVE: 50 ohm at the tank, which sits at vdd as through Lt
Vs src 0 dc {vdd} ac 1
Rs src tank 50
Xout vdd 0 tank out vg_main vg_aux vsink vsink_aux vdd 0 ds_out
Rload out 0 50

.control
set num_threads=1
op
let idd_ma = -i(vdd)*1000
print idd_ma v(xout.so)
ac lin 81 2.40e9 2.48e9
let gdb = db(v(out)/v(tank))
meas ac gain_db find gdb at=2.44e9
meas ac gain_min_band_db min gdb from=2.40e9 to=2.48e9
.endc
.end
