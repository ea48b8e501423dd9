* probe: two-tone run of the LNA with ammeters on M1's and M2's drains, for the input stage's IM3
.include cells/cgm_ref.spice
.include cells/ds_bias.spice
.include cells/lna_core.spice
.include cells/ds_out.spice
.include cells/ind_q10.spice
.include cells/lna_top.spice
.param vdd=1.8

* lna_core as in cells/, study only: 0 V sources on M1's and M2's drains
.subckt lna_core_probe vdd vss in src tank vb1 vcas
xcin1 g1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin2 g1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin3 g1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin4 g1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrb1 vb1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xcex g1 src sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrg1 g1 gate1 sky130_fd_pr__res_generic_po w=7 l=0.5
xm1 d1 gate1 src vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=50 ad=21.75 as=22.62 pd=164.5 ps=171.08
Vm1 nc d1 0
xm2 d2 vcas nc vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=50 ad=21.75 as=21.75 pd=164.5 ps=164.5
Vm2 tank d2 0
xc1a tank vdd sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xc1b tank vdd sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xrta tank vdd vss sky130_fd_pr__res_high_po w=5.73 l=4.6
.ends lna_core_probe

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

Xref vdd 0 ib1 ib2 cgm_ref
Xbias vdd 0 ib1 ib2 aux_en trim2 trim1 trim0 vb1 vcas vg_main vg_aux vgm_i vga_i vsink iaux so_r s5c ds_bias
Xcore vdd 0 in src tank vb1 vcas lna_core_probe
Xout vdd 0 tank rf_out vg_main vg_aux vgm_i vga_i vsink iaux so_r s5c vdd vdd ds_out
Xcoils rf_in in src tank vdd 0 lna_coils
Rload rf_out 0 50

.control
set num_threads=1
option reltol=1e-5 abstol=1e-14 vntol=1e-9
option klu
save v(rf_out) v(tank) v(src) v(xcore.gate1) v(xcore.nc) v(vcas) i(v.xcore.vm1) i(v.xcore.vm2)
tran 4p 60n 0 4p
let vgs1 = v(xcore.gate1) - v(src)
let vds1 = v(xcore.nc) - v(src)
let id1 = i(v.xcore.vm1)
let id2 = i(v.xcore.vm2)
linearize v(rf_out) v(tank) vgs1 vds1 v(src) id1 id2
set wr_vecnames
wrdata probe_on.txt v(rf_out) v(tank) vgs1 vds1 v(src) id1 id2
echo "probe_done = 1"
.endc
.end
