* loops: step responses of the two replica loops and the law's reference loop, read as overshoot
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/cgm_ref.spice
.include cells/ds_bias.spice
.include cells/lna_core.spice
.include cells/ds_out.spice
.include cells/ind_q10.spice
.include cells/lna_top.spice
.param vdd=1.8

* SUPPLY AND STATIC PINS at code 100
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ren en aux_en 1k
Vt2 t2 0 {vdd}
Rt2 t2 trim2 1k
Vt1 t1 0 0
Rt1 t1 trim1 1k
Vt0 t0 0 0
Rt0 t0 trim0 1k

* THE LNA, block by block as in lna_top with its coils; 1 uA more into ib1 from 4 us (main loop, +5 % of its current)
Xref vdd 0 ib1 ib2 cgm_ref
Istep 0 ib1 pwl(0 0 4u 0 4.001u 1u)
* 1 uA more out of s5c from 2 us (auxiliary loop, +7 % of M5c's current): a trim step reaches s5c
* only through Rsa and Csa, slower than the loop, and would hide a poor phase margin
Istep5 s5c 0 pwl(0 0 2u 0 2.001u 1u)
* 0.1 uA more into the law reference's lv from 6 us (+6 % of Mv1's bias), read at xv
Istepl 0 xbias.lv pwl(0 0 6u 0 6.001u 0.1u)
Xbias vdd 0 ib1 ib2 aux_en trim2 trim1 trim0 vb1 vcas vg_main vg_aux vgm_i vga_i vsink iaux so_r s5c ds_bias
Xcore vdd 0 in src tank vb1 vcas lna_core
Xout vdd 0 tank rf_out vg_main vg_aux vgm_i vga_i vsink iaux so_r s5c vdd vdd ds_out
Xcoils rf_in in src tank vdd 0 lna_coils
Rsrc rf_in 0 50
Rload rf_out 0 50

.control
set num_threads=1
save v(vga_i) v(so_r) v(xbias.xv)
tran 1n 8u 0 1n
* auxiliary loop: vga_i moves to carry the stepped current in M5c
meas tran a0 avg v(vga_i) from=1.8u to=2u
meas tran a1 avg v(vga_i) from=3.8u to=4u
meas tran amax max v(vga_i) from=2u to=4u
meas tran amin min v(vga_i) from=2u to=4u
* main loop: so_r, the voltage it holds, follows the step in its target
meas tran m0 avg v(so_r) from=3.8u to=4u
meas tran m1 avg v(so_r) from=5.8u to=6u
meas tran mmax max v(so_r) from=4u to=6u
meas tran mmin min v(so_r) from=4u to=6u
* law reference: xv, Mv1's Vgs, follows the step in Mv1's current
meas tran l0 avg v(xbias.xv) from=5.8u to=6u
meas tran l1 avg v(xbias.xv) from=7.8u to=8u
meas tran lmax max v(xbias.xv) from=6u to=8u
meas tran lmin min v(xbias.xv) from=6u to=8u
* overshoot: excursion beyond the final value in the step's own direction, over the step's size;
* a falling step reads its minimum, so either sign of step is judged
let step_aux_mv = (a1 - a0)*1000
let step_main_mv = (m1 - m0)*1000
let step_law_mv = (l1 - l0)*1000
let rising_aux = 1
let apk = amax
if a1 < a0
  let rising_aux = 0
  let apk = amin
end
let rising_main = 1
let mpk = mmax
if m1 < m0
  let rising_main = 0
  let mpk = mmin
end
let overshoot_aux_pct = (apk - a1)/(a1 - a0)*100
let overshoot_main_pct = (mpk - m1)/(m1 - m0)*100
let rising_law = 1
let lpk = lmax
if l1 < l0
  let rising_law = 0
  let lpk = lmin
end
let overshoot_law_pct = (lpk - l1)/(l1 - l0)*100
let loop_overshoot_pct = max(max(overshoot_aux_pct, overshoot_main_pct), overshoot_law_pct)
print step_aux_mv step_main_mv step_law_mv rising_aux rising_main rising_law overshoot_aux_pct overshoot_main_pct overshoot_law_pct loop_overshoot_pct
.endc
.end
