* startup: supply ramp of {tramp}, reference and both follower gate biases settling
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/cgm_ref.spice
.include cells/ds_bias.spice
.include cells/lna_core.spice
.include cells/ds_out.spice
.include cells/ind_q10.spice
.include cells/lna_top.spice
.param vdd=1.8
.param tramp=1u

* SUPPLY: from 0 V at t = 0, linear to vdd in tramp (the read takes its 1.62 V crossing from these)
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vtramp tramp_v 0 {tramp}
Ren vdd aux_en 1k
Rt2 vdd trim2 1k
Rt1 0 trim1 1k
Rt0 0 trim0 1k

* THE LNA, block by block as in lna_top with its coils, and 0 V ammeters on the reference currents
Xref vdd 0 ib1_ref ib2_ref cgm_ref
Vam1 ib1_ref ib1 0
Vam2 ib2_ref ib2 0
Xbias vdd 0 ib1 ib2 aux_en trim2 trim1 trim0 vb1 vcas vg_main vg_aux vgm_i vga_i vsink iaux so_r s5c ds_bias
Xcore vdd 0 in src tank vb1 vcas lna_core
Xout vdd 0 tank rf_out vg_main vg_aux vgm_i vga_i vsink iaux so_r s5c vdd vdd ds_out
Xcoils rf_in in src tank vdd 0 lna_coils
Rsrc rf_in 0 50
Rload rf_out 0 50

.control
set num_threads=1
* operating point at the full supply: the values a started circuit must reach
op
let iref_ua = i(Vam1)*1e6
let vg_main_op = v(vg_main)
let vg_aux_op = v(vg_aux)
print iref_ua vg_main_op vg_aux_op
echo "i(vam1)=$&i(Vam1)" > startup_ref.txt
echo "v(vg_main)=$&vg_main_op" >> startup_ref.txt
echo "v(vg_aux)=$&vg_aux_op" >> startup_ref.txt
let tstop = v(tramp_v) + 60u
set tstop = "$&tstop"
* step limit: 10 ns through a 1 us ramp; 100 ns through a slower one, the settle read's 0.1 us
* (the solver's own steps are shorter wherever a bias moves fast)
let tmax = 10n
if v(tramp_v) > 10u
  let tmax = 100n
end
set tmax = "$&tmax"
destroy all
save v(vdd) i(Vam1) v(vg_main) v(vg_aux)
* gear: with the trapezoidal rule the ammeter read up to 6 % off at ss_cold while every node sat
* at its operating point (a numerical current, not the circuit's)
option method=gear
tran 10n $tstop 0 $tmax uic
set wr_vecnames
wrdata startup.txt i(Vam1) v(vg_main) v(vg_aux)
.endc
.end
