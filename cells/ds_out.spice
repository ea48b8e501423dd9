.subckt ds_out vdd vss tank out vg_main vg_aux vgm_i vga_i vsink iaux so_r s5c vdd_aux vdd_rep

* MAIN FOLLOWER (strong inversion, gm3 < 0) AND ITS COPY
* One instance a finger: the kit's models bin on total width, so copies and their originals
* are built of identical units. ad/as/pd/ps as drawn: M4, M5 and their copies share 0.29 um
* strips, half a strip each side; M3 and M3c sit on 1.0 um strips with three licon columns, and
* M6, M6c and Md6 on unshared drain strips at the ends of their row
XM3_1 vdd g3 so so sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6   ; 10 fingers at 6.5 mA: high overdrive keeps g2/g1 low, so the weak-inversion nfet can cancel its IM3; isolated p-well on so
XM3_2 vdd g3 so so sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
XM3_3 vdd g3 so so sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
XM3_4 vdd g3 so so sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
XM3_5 vdd g3 so so sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
XM3_6 vdd g3 so so sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
XM3_7 vdd g3 so so sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
XM3_8 vdd g3 so so sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
XM3_9 vdd g3 so so sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
XM3_10 vdd g3 so so sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
XM3c_1 vdd vgm_i so_r so_r sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6   ; copy at 1:2.5 in an isolated p-well of its own beside M3's; the main loop in ds_bias holds so_r
XM3c_2 vdd vgm_i so_r so_r sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
XM3c_3 vdd vgm_i so_r so_r sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
XM3c_4 vdd vgm_i so_r so_r sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
XCc3 tank g3 sky130_fd_pr__cap_mim_m3_1 w=32 l=32   ; 2 pF, k3 about 0.9 against M3's bootstrapped Cgs
XRg3 vg_main g3 vss sky130_fd_pr__res_high_po w=0.35 l=21.5   ; 20 kohm, 80 ns with Cc3, far below the 20 MHz beat in loss

* SINK AND ITS COPY: Md4 takes the sink's reference current from ds_bias, and M4, M4c and Md4
* share one source strap, so a drop in vss does not move the mirror
XM4_1 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29   ; 80 fingers: sinks I3 with Vdsat near 0.15 V, so still saturated at so = 0.35 V
XM4_2 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_3 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_4 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_5 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_6 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_7 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_8 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_9 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_10 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_11 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_12 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_13 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_14 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_15 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_16 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_17 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_18 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_19 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_20 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_21 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_22 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_23 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_24 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_25 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_26 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_27 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_28 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_29 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_30 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_31 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_32 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_33 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_34 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_35 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_36 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_37 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_38 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_39 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_40 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_41 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_42 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_43 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_44 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_45 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_46 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_47 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_48 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_49 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_50 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_51 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_52 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_53 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_54 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_55 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_56 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_57 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_58 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_59 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_60 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_61 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_62 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_63 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_64 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_65 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_66 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_67 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_68 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_69 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_70 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_71 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_72 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_73 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_74 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_75 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_76 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_77 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_78 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_79 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4_80 so vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_1 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29   ; M4 at 1:2.5
XM4c_2 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_3 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_4 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_5 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_6 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_7 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_8 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_9 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_10 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_11 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_12 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_13 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_14 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_15 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_16 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_17 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_18 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_19 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_20 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_21 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_22 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_23 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_24 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_25 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_26 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_27 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_28 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_29 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_30 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_31 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4c_32 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMd4_1 vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29   ; four M4 fingers, M4 at 20:1: one finger alone set I3 within 6 %
XMd4_2 vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMd4_3 vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMd4_4 vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=0.725 as=0.725 pd=5.29 ps=5.29
XCsink vsink vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   ; 0.8 pF beside M4's gates

* AUXILIARY FOLLOWER (weak inversion, gm3 > 0) AND ITS COPY
* M5's drains (vdd_aux) and M5c's (vdd_rep) have pins of their own, tied to vdd in lna_top, so
* that a test reads the follower's current against its copy's
XCc5 tank g5 sky130_fd_pr__cap_mim_m3_1 w=32 l=32   ; 2 pF as Cc3: M5 in weak inversion loads its gate about as M3 does
XRg5 vg_aux g5 vss sky130_fd_pr__res_high_po w=0.35 l=21.5   ; 20 kohm, as Rg3
XM5_1 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29   ; 20 fingers in weak inversion near 30 uA, drain at vdd like its copy
XM5_2 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5_3 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5_4 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5_5 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5_6 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5_7 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5_8 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5_9 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5_10 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5_11 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5_12 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5_13 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5_14 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5_15 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5_16 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5_17 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5_18 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5_19 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5_20 vdd_aux g5 so vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5c_1 vdd_rep vga_i s5c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29   ; copy at 1:2.5 beside M5: the auxiliary loop in ds_bias holds s5c at so_r
XM5c_2 vdd_rep vga_i s5c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5c_3 vdd_rep vga_i s5c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5c_4 vdd_rep vga_i s5c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5c_5 vdd_rep vga_i s5c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5c_6 vdd_rep vga_i s5c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5c_7 vdd_rep vga_i s5c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM5c_8 vdd_rep vga_i s5c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29

* AUXILIARY SINK AND ITS COPY: Md6 takes the trim current from ds_bias; M6, M6c and Md6 share
* one source strap
XMd6_1 iaux iaux vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29   ; two units: sets M5c's current
XMd6_2 iaux iaux vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
XRsa iaux vsink_aux vss sky130_fd_pr__res_high_po w=0.35 l=54   ; 50 kohm
XCsa vsink_aux vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   ; 1 pF
XM6_1 so vsink_aux vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29   ; 5 units, 2.5 times M6c: sinks I5, so M3 keeps its current in both modes
XM6_2 so vsink_aux vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
XM6_3 so vsink_aux vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
XM6_4 so vsink_aux vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
XM6_5 so vsink_aux vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
XM6c_1 s5c vsink_aux vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29   ; two units as Md6: M5c carries the trim current
XM6c_2 s5c vsink_aux vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29

* OUTPUT COUPLING
XCout_1 so out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   ; 8 pF in 4 units of 31.5 um (the area of one 63 x 63), 8 ohm at 2.44 GHz
XCout_2 so out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCout_3 so out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCout_4 so out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends ds_out
