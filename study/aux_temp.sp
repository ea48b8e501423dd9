* aux_temp: study, IM3 improvement against the auxiliary current on the whole LNA
.include cells/cgm_ref.spice
.include cells/ds_bias.spice
.include cells/lna_core.spice
.include cells/ds_out.spice
.include cells/ind_q10.spice
.include cells/lna_top.spice
.param vdd=1.8

* SUPPLY AND STATIC PINS (code 100)
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ren en aux_en 1k
Rt2 vdd trim2 1k
Rt1 0 trim1 1k
Rt0 0 trim0 1k

* 50 OHM SOURCE, -30 dBm available per tone
Vtone1 s1 0 dc 0 sin(0 20m 2.42e9)
Vtone2 s2 s1 dc 0 sin(0 20m 2.44e9)
Rsrc s2 rf_in 50

* THE LNA BLOCK BY BLOCK; study only: the auxiliary gate can be moved off the bias by an ideal source
Xref vdd 0 ib1 ib2 cgm_ref
Xbias vdd 0 ib1 ib2 aux_en trim2 trim1 trim0 vb1 vcas vg_main vga_b vgm_i vga_i vsink iaux so_r s5c ds_bias
Xcore vdd 0 in src tank vb1 vcas lna_core
Xout vdd 0 tank rf_out vg_main vg_aux vgm_i vga_i vsink iaux so_r s5c vdd vdd ds_out
Xcoils rf_in in src tank vdd 0 lna_coils
Rload rf_out 0 50
Rlink vga_b vg_aux 1
Vx vx 0 0
Rx vx vg_aux 1e12

.control
set num_threads=1
option reltol=1e-5 abstol=1e-14 vntol=1e-9
op
let vga0 = v(vg_aux)
let i5_nom_ua = 20*@m.xout.xm5_1.msky130_fd_pr__nfet_01v8[id]*1e6
let i3_nom_ma = 10*@m.xout.xm3_1.msky130_fd_pr__nfet_01v8[id]*1e3
print vga0 i5_nom_ua i3_nom_ma
set vga0s = "$&vga0"
echo "vga0 = $&vga0" > op.txt
echo "i5_nom_ua = $&i5_nom_ua" >> op.txt
echo "i3_nom_ma = $&i3_nom_ma" >> op.txt
set wr_vecnames
save v(rf_out)
tran 4p 60n 0 4p
linearize v(rf_out)
wrdata nom.txt v(rf_out)
destroy all
alter Rlink 1e12
alter Rx 1
foreach d -0.045 -0.03 -0.015 0.015 0.03 0.045 0.06
  let vnew = $vga0s + $d
  alter Vx dc = vnew
  save all
  op
  let i5_ua = 20*@m.xout.xm5_1.msky130_fd_pr__nfet_01v8[id]*1e6
  echo "point $d $&i5_ua" >> op.txt
  save v(rf_out)
  tran 4p 60n 0 4p
  linearize v(rf_out)
  wrdata on$d v(rf_out)
  destroy all
end
alter Rlink 1
alter Rx 1e12
alter Ven dc=0
save v(rf_out)
op
tran 4p 60n 0 4p
linearize v(rf_out)
wrdata off.txt v(rf_out)
.endc
.end
