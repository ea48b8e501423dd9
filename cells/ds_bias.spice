.subckt ds_bias vdd vss ib1 ib2 aux_en trim2 trim1 trim0 vb1 vcas vg_main vg_aux vgm_i vga_i vsink iaux so_r s5c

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
XMp1 vb1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=13.92 as=13.92 pd=56.6 ps=56.6   ; 120 uA
XM1r vb1 vb1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; one 3 um finger of M1's 50
XCb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   ; 0.8 pF, quiet vb1

* CASCODE GATE (vcas): the supply through a low-pass, so M1 keeps Vds >= 0.5 V at 1.62 V
XRcas vdd vcas vss sky130_fd_pr__res_high_po w=0.35 l=54   ; 50 kohm, no DC current
XCcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF, AC ground for M2, 90 ns

* LOOP CASCODE GATE (vkg)
XMp2 vkg pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=12.6 ps=12.6   ; 20 uA
XMkg vkg vkg vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.6 ps=2.6   ; long diode, about 1.15 V

* SINK CURRENT (vsink): from the Ispec cell into Md4 in ds_out, so the main follower keeps its
* overdrive over corners
XMp3_1 p3x pgs_b vdd vdd sky130_fd_pr__pfet_01v8 w=94.4 l=2 nf=14 ad=13.7 as=13.7 pd=99 ps=99   ; 0.33 mA in all, four sources for Md4's four fingers; W/L 47, not 56: the 64 um2 units of pgs sit in another model bin
XMp3_2 p3x pgs_b vdd vdd sky130_fd_pr__pfet_01v8 w=94.4 l=2 nf=14 ad=13.7 as=13.7 pd=99 ps=99
XMp3_3 p3x pgs_b vdd vdd sky130_fd_pr__pfet_01v8 w=94.4 l=2 nf=14 ad=13.7 as=13.7 pd=99 ps=99
XMp3_4 p3x pgs_b vdd vdd sky130_fd_pr__pfet_01v8 w=94.4 l=2 nf=14 ad=13.7 as=13.7 pd=99 ps=99

* ISPEC CELL: weak-inversion pair with a conducting MOS as its resistor, I ~ mu Cox Ut^2 (W/L)
XPa pax pgs vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6   ; units of 64 um2, as every mirror unit of pgs and pgt: the cell's mismatch moves both followers' currents
XPb pbx pgs vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6
XPq pqx pgs vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6
XMa na na vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16   ; IC about 0.2; L = 4 um: the pair's drain-voltage effect moved the cell 10 % from 1.62 to 1.98 V at 2 um
XMb pgs na xr vss sky130_fd_pr__nfet_01v8 w=320 l=4 nf=32 ad=46.4 as=46.4 pd=329.28 ps=329.28   ; K = 8, dV = n Ut ln 8
XMq nq nq vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.6 ps=4.6   ; strong inversion, gates Mr
XMr xr nq vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.39 as=1.39 pd=10.2 ps=10.2   ; conducting MOS in place of R
XCsp pgs vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; 0.2 pF, loop settles without ringing
* start-up kicked by ib2: Msd sinks ib2 while the cell runs; if it is dead, ib2 lifts the
* gate of Mst, which pulls the pfet gates down until the loop takes over
XMsd ib2 nq vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=12.6 ps=12.6   ; nq sits near 0.9 V when running: holds ib2 within tens of mV of vss
XMst pgs ib2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* PGS_B: the mirrors' gates driven by a cascoded diode, so the Ispec cell loads only its own
* units (15 pF on pgs had held its last approach to a time constant near 3 us)
XPc1 pcx pgs vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6   ; 4 units copy the cell's current
XPc2 pcx pgs vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6
XPc3 pcx pgs vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6
XPc4 pcx pgs vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6
XKc nc vpk pcx vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNc nc nc vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; 72 um2 each, strong inversion
XNd pgs_b nc vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPd1 pdx pgs_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6   ; 4 units, the diode of pgs_b
XPd2 pdx pgs_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6
XPd3 pdx pgs_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6
XPd4 pdx pgs_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6
XKd pgs_b vpk pdx vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* start-up clamps: pgs_b and pgt held within one lvt threshold of pgs, so neither slews down
* from vdd on a few uA; at the operating point both sit within tens of mV of pgs and are off
XQb vss pgs pgs_b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQt vss pgs pgt vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AUXILIARY CURRENT LAW: the cancellation wants more auxiliary current as temperature rises
* (the weak-inversion g3 per ampere falls), so the trim units mirror Mgx, which runs V0 under its
* diode Mga: I ~ exp(-V0/n Ut). V0 is a seventh of Mv1's Vgs, taken off a chain of seven equal poly
* bars, so it falls with temperature (0.54 and 1.46 times the 27 C current at -40 and 85 C) and the
* poly corner cancels in the ratio; a V0 from a current through one resistor moved the current
* -27/+38 % with the passives at -40 C. Vt cancels between Mga and Mgx
XPga1 gax pgs_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6   ; 4 units into Mga
XPga2 gax pgs_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6
XPga3 gax pgs_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6
XPga4 gax pgs_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6
XMga ga ga vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32   ; IC about 0.2
XMgx pgt ga xg vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=15 ad=18.23 as=18.23 pd=130.3 ps=130.3   ; sets the auxiliary current: 1.74 uA a trim unit in M5c at tt, 27 C
* law reference: Mv2 follows Mv1's drain and holds Mv1's Vgs across the chain (a two-device loop)
XPv lv pgs_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6   ; one unit biases Mv1
XMv1 lv xv vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16   ; weak inversion, Vgs about 0.4 V and -0.8 mV/K; lvt: ff gets a little more current, as its cancellation wants
XMv2 vdd lv xv vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=4.64 pd=33 ps=33   ; about 28 uA into the chain; lvt keeps lv 0.49 V under vdd at ss, -40 C, 1.62 V
XCv lv vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; 0.5 pF dominant pole: 0.05 pF rang 50 to 80 %
XRv1 xv xv1 vss sky130_fd_pr__res_high_po w=1 l=5   ; seven equal bars, about 2 kohm each
XRv2 xv1 xv2 vss sky130_fd_pr__res_high_po w=1 l=5
XRv3 xv2 xv3 vss sky130_fd_pr__res_high_po w=1 l=5
XRv4 xv3 xv4 vss sky130_fd_pr__res_high_po w=1 l=5
XRv5 xv4 xv5 vss sky130_fd_pr__res_high_po w=1 l=5
XRv6 xv5 xg vss sky130_fd_pr__res_high_po w=1 l=5
XRg xg vss vss sky130_fd_pr__res_high_po w=1 l=5   ; V0 about 60 mV at tt, 27 C
XPt1 ptx pgt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6   ; diode of the trim units

* AUXILIARY CURRENT: (4 + code) Ispec units, nominal code 100
XPu0a c0 pgt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6   ; 4 fixed units, one instance a unit for matching
XPu0b c0 pgt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6
XPu0c c0 pgt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6
XPu0d c0 pgt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6
XSu0 itrim vss u0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XPu1 c1 pgt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6   ; trim0, 1 unit
XSu1 itrim t0_b u1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XPu2a c2 pgt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6   ; trim1, 2 units
XPu2b c2 pgt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6
XSu2 itrim t1_b u2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XPu3a c3 pgt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6   ; trim2, 4 units
XPu3b c3 pgt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6
XPu3c c3 pgt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6
XPu3d c3 pgt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=12.6 ps=12.6
XSu3 itrim t2_b u3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* units switched off are dumped to vss rather than left open: an open unit's drain rose to vdd,
* and switching it back pulled 5 mV out of pgt, which overshot the auxiliary loop by 22 %
XSd1 vss trim0 u1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSd2 vss trim1 u2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSd3 vss trim2 u3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSe3 iaux en_b itrim vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6   ; trim legs need the enable too
XPk6b iaux en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   ; parks Md6 in ds_out, so M6 and M6c

* CASCODES OF THE ISPEC MIRRORS: every unit at one Vsd whatever the supply, so the sink and the
* trim currents stay within 1 % from 1.62 to 1.98 V
XDpk vpk vpk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; vpk about 1.0 V under vdd: units at 0.3 V Vsd
XNpk vpk ib1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 5 uA
XKsa na vpk pax vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKsb pgs vpk pbx vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKsq nq vpk pqx vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK3_1 vsink vpk p3x vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=23.2 pd=164.64 ps=164.64   ; one for each Mp3
XK3_2 vsink vpk p3x vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=23.2 pd=164.64 ps=164.64
XK3_3 vsink vpk p3x vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=23.2 pd=164.64 ps=164.64
XK3_4 vsink vpk p3x vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=23.2 pd=164.64 ps=164.64
XKga ga vpk gax vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKt pgt vpk ptx vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKu0 u0 vpk c0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKu1 u1 vpk c1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKu2 u2 vpk c2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKu3 u3 vpk c3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MAIN REPLICA LOOP: Mgm holds so_r at its own Vgs; near the lowest supply the loop may run
* out of headroom, and so_r then sits lower, which the auxiliary loop follows
XMp4 vgm_i pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 10 uA
XKgm vgm_i vkg dgm vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6   ; cascode, keeps Mgm's drain low and fixed
XMgm dgm so_r vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=12 ad=13.92 as=13.92 pd=103.08 ps=103.08   ; deep weak inversion: so_r 0.38 V at ff_hot keeps M4 out of triode (0.30 V there cost 19 dB of IM3 improvement); at ss_cold, 1.62 V, vgm_i then sits 0.05 V under vdd and Mp4 leaves saturation
XCgm vgm_i vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   ; 1 pF dominant pole

* AUXILIARY REPLICA LOOP: an OTA holds M5c's source s5c at so_r, where M3's copy puts so's quiet
* level, so M5c sees M5's three terminal voltages while M5's gate bias ignores the tones: sensed at
* so itself, the loop followed the output's rise under two tones for a microsecond (doc/failures.md)
* pfet followers lift both inputs by one Vsg, so the nfet pair has headroom at 0.3 V inputs
XPb1 fr pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=4.6 as=4.6 pd=19.5 ps=19.5   ; 5 uA; 128 um2: its offset reaches the OTA input as gm(Pb)/gm(Pf), near 0.85
XPf1 vss so_r fr vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=9.3 as=9.3 pd=37 ps=37   ; matched pair of followers, 256 um2 each for offset
XPb2 f5 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=4.6 as=4.6 pd=19.5 ps=19.5
XPf2 vss s5c f5 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=9.3 as=9.3 pd=37 ps=37
XNa ca fr ta vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=2.32 as=2.32 pd=12.6 ps=12.6   ; input pair
XNb cb f5 ta vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=2.32 as=2.32 pd=12.6 ps=12.6
XKa om fr ca vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; low-Vt cascodes on the input level: the pair keeps Vds near Vgs(N) - Vgs(K) at every corner
XKb vga_i fr cb vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNt ta ib1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6   ; 20 uA tail from the ib1 mirror
XLa la om vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=8 ad=18.6 as=18.6 pd=74 ps=74   ; cascoded mirror load: both sides at one Vsd whatever vga_i is
XLb lb om vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=8 ad=18.6 as=18.6 pd=74 ps=74
XCa om vpc la vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32   ; L = 2 um: the two sides sit 0.4 V apart at ff_hot
XCb vga_i vpc lb vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32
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
