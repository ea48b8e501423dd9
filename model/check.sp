* model check: lna_ds between a 50 ohm source and load, .noise, then two tones at -30 dBm each

* K1 = 4.3 at -120 deg; K3 = 5.7 at 100 deg (A_IP3 1.0 V); K5 = 3 at -60 deg
.model lna_ill lna_ds k1r=-2.15 k1i=-3.72391 k3r=-0.98980 k3i=5.61341
+ k5r=1.5 k5i=-2.59808 rin=50 rout=50 fc=2.44e9 nf_db=2.9

* 50 OHM SOURCE: 20 mV EMF amplitude is -30 dBm available per tone
Vtone1 s1 0 dc 0 sin(0 20m 2.42e9)
Vtone2 s2 s1 dc 0 sin(0 20m 2.44e9) ac 1
Rsrc s2 rf_in 50

Ndut rf_in rf_out 0 lna_ill
* the load's noise is no part of F
Rload rf_out 0 50 noisy=0

* the source resistor makes its noise at T0 = 290 K
.option temp=16.85

.control
* from the working folder: make model
pre_osdi build/model/lna.osdi
set num_threads=1

* source noise in the run, not in the formula: F = inoise^2 / (4 k T0 Rs)
noise v(rf_out) Vtone2 lin 9 2.40e9 2.48e9
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
* 9 points, 10 MHz apart: index 4 is 2.44 GHz
let nf_fc_db = nf_db[4]
let nf_min_db = vecmin(nf_db)
let nf_max_db = vecmax(nf_db)
print nf_fc_db nf_min_db nf_max_db

* small-signal gain and phase at fc, rf_in to rf_out
ac lin 1 2.44e9 2.44e9
let ac_gain_db = db(v(rf_out)/v(rf_in))
let ac_phase_deg = 180/pi*ph(v(rf_out)/v(rf_in))
print ac_gain_db ac_phase_deg

* tight tolerances: at the defaults both IM3 products read 0.27 dB high
option reltol=1e-5 abstol=1e-14 vntol=1e-9
* window 10 to 60 ns, read by python3 -m tiltproof.twotone --single model_check.txt
save v(rf_in) v(rf_out)
tran 4p 60n 0 4p
linearize v(rf_in) v(rf_out)
set wr_vecnames
wrdata model_check.txt v(rf_out) v(rf_in)
.endc
.end
