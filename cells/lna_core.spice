.subckt lna_core vdd vss in src tank vb1 vcas

* INPUT
xcin1 g1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; Cin 4 x 1.82 pF = 7.3 pF DC block: 9 ohm at 2.44 GHz, absorbed in Lg
xcin2 g1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; units at the generator's 30 um limit
xcin3 g1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin4 g1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrb1 vb1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=40  ; 41 kohm: >> gate-node impedance, < 0.03 dB of NF; 0.3 us with Cin
xcex g1 src sky130_fd_pr__cap_mim_m3_1 w=14 l=14  ; Cex 0.40 pF: Ctot = Cgs 0.12 + Cex = 0.52 pF sets Re(Zin) = gm1 Ls/Ctot

* CASCODE
* M1: 50 fingers of 3 um (W 150 um), L 0.15 um: gm1 40 mS at 4.3 mA, vdsat 0.12 V; fingers match the replica's 3 um
xm1 nc g1 src vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=50 ad=21.75 as=22.62 pd=164.5 ps=171.08
* M2: same fingers as M1 (shared drain-source strip when drawn); Vgs2 0.93 V at tt leaves M1 Vds 0.67 V at vcas 1.6 V
xm2 tank vcas nc vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=50 ad=21.75 as=22.62 pd=164.5 ps=171.08
* ad/as/pd/ps: nf even, 25 drain and 26 source strips of 3 um x 0.29 um: ad = 25*3*0.29, pd = 2*25*(3 + 0.29)

* TANK (Lt 1.7 nH outside, vdd to tank)
xc1a tank vdd sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5  ; C1 2 x 1.12 pF = 2.24 pF: with 0.2 pF of followers and M2's drain, f0 2.44 GHz
xc1b tank vdd sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xrta tank vdd vss sky130_fd_pr__res_high_po w=5.73 l=4.6  ; Rt 333 ohm: with Lt's 261 ohm, Rp 146 ohm, loaded Q 5.6; the high-overdrive followers need the gain

* WIRE LOADS (estimates for the schematic; removed once the core is drawn and extracted)
* MIM c0 (top plate) is kept off g1 and tank
cw_in in vss 60f      ; Cin bottom plate (met3, 3600 um2) and the route to Lg
cw_g1 g1 vss 20f      ; gate route
cw_src src vss 10f    ; source route and Cex bottom plate
cw_nc nc vss 20f      ; cascode node
cw_tank tank vss 20f  ; tank route to C1, Rt and the followers
.ends lna_core
