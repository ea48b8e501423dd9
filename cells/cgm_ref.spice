.subckt cgm_ref vdd vss ib1 ib2
* CORE
XMN1 xa ng vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ unit device; L = 2 um: matching, and gm*R of an L = 0.15 um copy holds within 3 % over corners; W/L = 6: 20 uA at gm/Id = 11.6
XMN2A xb ng rs vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ MN2A..D: four copies of MN1 make K = 4 (common centroid with MN1)
XMN2B xb ng rs vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ K = 4: gm(MN1) = 2 (1 - 1/sqrt(K)) / R = 1/R in strong inversion
XMN2C xb ng rs vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ one of the four
XMN2D xb ng rs vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ one of the four
XR rs vss vss sky130_fd_pr__res_high_po w=1 l=10.4 $ 3.76 kohm at tt: 20 uA; the current follows 1/R and so does gm
* NMOS CASCODES
XRCA vnc ng vss sky130_fd_pr__res_high_po w=1 l=40 $ 13.4 kohm: I*RCA = 0.27 V lifts the cascode gates so MN1, MN2 sit 0.08 V or more above Vdsat
XMNCA ng vnc xa vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same W as MN1; holds the MN1 drain at 0.19-0.31 V whatever vdd
XMNCB pg vnc xb vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 4x MNCA: its lower Vgs makes up for the drop on R, so MN2 gets the Vds of MN1 (within 16 mV)
* PMOS MIRROR, CASCODED, AND OUTPUTS
XMPA ya pg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ regular Vt: a 1.0-1.2 V Vsg leaves the diode branch's cascode in saturation; W/L = 60 for Vdsat near 0.1 V
XMPCA vnc vpc ya vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ lvt: low Vsg for headroom; L = 1 um: gm/gds near 60, so vdd moves the mirror's Vds by a few mV
XMPB yb pg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ as MPA; gate taken from its cascode's drain (low-voltage cascode)
XMPCB pg vpc yb vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ as MPCA
XMPO1 y1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 1:1 copy of MPB: ib1 = 20 uA
XMPCO1 ib1 vpc y1 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ output cascode: ib1 within 0.3 % from 0.3 V to vdd - 0.5 V
XMPO2 y2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 1:1 copy of MPB: ib2 = 20 uA
XMPCO2 ib2 vpc y2 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ output cascode, as MPCO1
* PMOS CASCODE BIAS
XMPD vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ lvt like the cascodes, 1/80 of their W/L at 1/4 the current: its extra Vsg, 0.18-0.36 V, is the mirror's Vds
XMNS vpc ng vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1/4 of MN1: 5 uA for MPD
* START-UP
XMSU st ng vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up of st while ng is low; once running it carries 0.5 nA to 0.14 uA
XMSS st ng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ senses ng; L = 4 um so it lets st go only once ng is near its running value
XMSJ pg st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ while st is high, pulls the mirror gates low: the pfets inject current into the core
XMSK vpc st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ while st is high, turns the cascodes on too (MPD has no current yet)
.ends cgm_ref
