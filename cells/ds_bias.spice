.subckt ds_bias vdd vss ib1 ib2 aux_en trim2 trim1 trim0 vb1 vcas vg_main vg_aux vsink vsink_aux

* PIN INVERTERS
XIen_n en_b aux_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIen_p en_b aux_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIt0_n t0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIt0_p t0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIt1_n t1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIt1_p t1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIt2_n t2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIt2_p t2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* REFERENCE MIRRORS (ib1 sets every current but the auxiliary's)
XMn0 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6   ; 20 uA diode
XMn1 pb ib1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6   ; 20 uA into the pfet bus
XMp0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=12.6 ps=12.6   ; pfet bus diode, 20 uA

* INPUT-DEVICE REPLICA (vb1): M1 at 1:50, so gm1 follows the constant-gm reference
XMp1 vb1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=5 ad=11.6 as=11.6 pd=47 ps=47   ; 100 uA
XM1r vb1 vb1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; one 3 um finger of M1's 50
XCb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   ; 0.8 pF, quiet vb1

* CASCODE GATE (vcas): the supply through a low-pass, so M1 keeps Vds >= 0.5 V at 1.62 V
XRcas vdd vcas vss sky130_fd_pr__res_high_po w=0.35 l=54   ; 50 kohm, no DC current
XCcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF, AC ground for M2, 90 ns

* LOOP CASCODE GATE (vkg)
XMp2 vkg pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=12.6 ps=12.6   ; 20 uA
XMkg vkg vkg vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.6 ps=2.6   ; long diode, about 1.15 V

* SINK GATE (vsink): from the Ispec cell, so the main follower keeps its overdrive over corners
XMp3 vsink pgs vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=2 nf=14 ad=32 as=32 pd=140 ps=140   ; about 80 Ispec units, 120 uA: M3 keeps a near-constant inversion level like M5
XMd4 vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; one M4 finger, M4 at 1:80
XCsink vsink vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ISPEC CELL: weak-inversion pair with a conducting MOS as its resistor, I ~ mu Cox Ut^2 (W/L)
XPa na pgs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6   ; units of 16 um2: the cell's mismatch moves both followers' currents
XPb pgs pgs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XPq nq pgs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMa na na vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=47 ps=47   ; IC about 0.2
XMb pgs na xr vss sky130_fd_pr__nfet_01v8 w=320 l=2 nf=32 ad=93 as=93 pd=360 ps=360   ; K = 8, dV = n Ut ln 8
XMq nq nq vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.6 ps=4.6   ; strong inversion, gates Mr
XMr xr nq vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.39 as=1.39 pd=10.2 ps=10.2   ; conducting MOS in place of R
XCsp pgs vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; 0.2 pF, loop settles without ringing
* start-up kicked by ib2: Msd sinks ib2 while the cell runs; if it is dead, ib2 lifts the
* gate of Mst, which pulls the pfet gates down until the loop takes over
XMsd ib2 nq vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=12.6 ps=12.6   ; nq sits near 0.9 V when running: holds ib2 within tens of mV of vss
XMst pgs ib2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* AUXILIARY CURRENT: (4 + code) Ispec units, nominal code 100
XPu0a u0 pgs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6   ; 4 fixed units, one instance a unit for matching
XPu0b u0 pgs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XPu0c u0 pgs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XPu0d u0 pgs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XSu0 iaux vss u0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XPu1 u1 pgs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6   ; trim0, 1 unit
XSu1 iaux t0_b u1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XPu2a u2 pgs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6   ; trim1, 2 units
XPu2b u2 pgs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XSu2 iaux t1_b u2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XPu3a u3 pgs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6   ; trim2, 4 units
XPu3b u3 pgs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XPu3c u3 pgs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XPu3d u3 pgs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XSu3 iaux t2_b u3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XSe3 iaux_g en_b iaux vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6   ; trim legs need the enable too
XMd6a iaux_g iaux_g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6   ; two units
XMd6b iaux_g iaux_g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XRsa iaux_g vsink_aux vss sky130_fd_pr__res_high_po w=0.35 l=54   ; 50 kohm
XCsa vsink_aux vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   ; 1 pF
XPk6 vsink_aux en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   ; parks M6 off
XPk6b iaux_g en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* OUTPUT-STAGE REPLICA (1:2.5, beside M3, M4, M5 and M6)
XM3c_1 vdd vgm_i so_r so_r sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; M3 copy, drain at vdd as M3's
XM3c_2 vdd vgm_i so_r so_r sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3c_3 vdd vgm_i so_r so_r sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3c_4 vdd vgm_i so_r so_r sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_1 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; M4 copy
XM4c_2 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_3 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_4 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_5 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_6 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_7 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_8 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_9 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_10 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_11 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_12 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_13 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_14 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_15 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_16 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_17 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_18 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_19 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_20 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_21 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_22 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_23 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_24 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_25 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_26 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_27 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_28 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_29 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_30 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_31 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4c_32 so_r vsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5c_1 vdd vga_i s5c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; M5 copy at M5's drain, gate and source voltages
XM5c_2 vdd vga_i s5c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5c_3 vdd vga_i s5c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5c_4 vdd vga_i s5c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5c_5 vdd vga_i s5c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5c_6 vdd vga_i s5c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5c_7 vdd vga_i s5c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5c_8 vdd vga_i s5c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6ca s5c vsink_aux vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6   ; two units as Md6: M5c carries the trim current
XM6cb s5c vsink_aux vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

* MAIN REPLICA LOOP: Mgm holds so_r at its own Vgs; near the lowest supply the loop may run
* out of headroom, and so_r then sits lower, which the auxiliary loop follows
XMp4 vgm_i pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.6 as=4.6 pd=19.5 ps=19.5   ; 10 uA
XKgm vgm_i vkg dgm vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6   ; cascode, keeps Mgm's drain low and fixed
XMgm dgm so_r vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=8 ad=18.6 as=18.6 pd=80 ps=80   ; deep weak inversion, so_r about 0.4 V
XCgm vgm_i vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   ; 1 pF dominant pole

* AUXILIARY REPLICA LOOP: an OTA holds s5c at so_r, so M5c sees M5's three terminal voltages
* pfet followers lift both inputs by one Vsg, so the nfet pair has headroom at 0.3 V inputs
XPb1 fr pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6   ; 5 uA
XPf1 vss so_r fr vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.6 as=4.6 pd=19.5 ps=19.5   ; matched pair of followers, 64 um2 each for offset
XPb2 f5 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XPf2 vss s5c f5 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.6 as=4.6 pd=19.5 ps=19.5
XNa ca fr ta vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=2.32 as=2.32 pd=12.6 ps=12.6   ; input pair
XNb cb f5 ta vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=2.32 as=2.32 pd=12.6 ps=12.6
XKa om fr ca vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6   ; low-Vt cascodes on the input level: the pair keeps Vds near Vgs(N) - Vgs(K) at every corner
XKb vga_i fr cb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XNt ta ib1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6   ; 20 uA tail from the ib1 mirror
XLa la om vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=8 ad=18.6 as=18.6 pd=74 ps=74   ; cascoded mirror load: both sides at one Vsd whatever vga_i is
XLb lb om vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=8 ad=18.6 as=18.6 pd=74 ps=74
XCa om vpc la vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=9.3 as=9.3 pd=37 ps=37
XCb vga_i vpc lb vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=9.3 as=9.3 pd=37 ps=37
XDpc vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26   ; 80 times the cascodes' current density: about 0.15 V across La and Lb
XNpc vpc ib1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6   ; 10 uA
XCga vga_i vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   ; 1 pF dominant pole
XPkga vga_i en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   ; parks the auxiliary gate

* GATE FILTERS
XRfm vgm_i vg_main vss sky130_fd_pr__res_high_po w=0.35 l=54   ; 50 kohm
XCfm vg_main vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   ; 1 pF, 50 ns
XRfa vga_i vg_aux vss sky130_fd_pr__res_high_po w=0.35 l=54
XCfa vg_aux vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends ds_bias
