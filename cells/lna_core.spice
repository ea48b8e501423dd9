.subckt lna_core vdd vss in src tank vb1 vcas

* INPUT
xcin1 g1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; Cin 4 x 1.82 pF = 7.3 pF DC block: 9 ohm at 2.44 GHz, absorbed in Lg
xcin2 g1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; units at the generator's 30 um limit
xcin3 g1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin4 g1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrb1 vb1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=40  ; 41 kohm: >> gate-node impedance, < 0.03 dB of NF; 0.3 us with Cin
xcex g1 src sky130_fd_pr__cap_mim_m3_1 w=12 l=12  ; Cex 0.30 pF: with Cgs 0.12 and about 0.05 pF of drawn gate wiring, Ctot sets Re(Zin) = gm1 Ls/Ctot; 14 x 14 put the match under the band and cost 0.9 dB of S21 at tt

* CASCODE
* M1 gate: the kit's cards have no gate resistance (rgatemod = 0), so Rg1 stands for it in every run.
* Fingers contacted at both ends: 20 squares / 12 at 55.6 ohm/sq plus one licon each end, 196 ohm a
* finger at res high, 3.9 ohm for 50; Rg1 is a 0.07-square poly bar of that value
xrg1 g1 gate1 sky130_fd_pr__res_generic_po w=7 l=0.5
* M1: 50 fingers of 3 um (W 150 um), L 0.15 um: gm1 40 mS at 4.3 mA, vdsat 0.12 V; fingers match the replica's 3 um
xm1 nc gate1 src vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=50 ad=21.75 as=22.62 pd=164.5 ps=171.08
* M2: same fingers as M1 (shared drain-source strip when drawn); Vgs2 0.93 V at tt leaves M1 Vds 0.67 V at vcas 1.6 V
xm2 tank vcas nc vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=50 ad=21.75 as=21.75 pd=164.5 ps=164.5
* ad/as/pd/ps as drawn: strips of 3 um x 0.29 um in the order src nc tank nc src ...; M1 has 26 src
* strips (as = 26*3*0.29, ps = 2*26*(3 + 0.29)), the 25 tank strips are M2's, the 50 nc strips are shared

* TANK (Lt 1.7 nH outside, vdd to tank)
* MIM top plates (c0, met4) on g1 and tank; the met3 bottom plates sit on in, src and vdd
xc1a tank vdd sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5  ; C1 2 x 1.03 pF = 2.06 pF: with the followers, M2's drain and the drawn wiring, S21 peaks near 2.44 GHz between ss_cold (cap high) and ff_hot (cap low)
xc1b tank vdd sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xrta tank vdd vss sky130_fd_pr__res_high_po w=5.73 l=4.6  ; Rt 333 ohm: with Lt's 261 ohm, Rp 146 ohm, loaded Q 5.6; the high-overdrive followers need the gain
.ends lna_core
