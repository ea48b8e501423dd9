.subckt ind_q10 a b l=1n q=10 f0=2.44e9
L1 a m {l}
* 2 pi written out: in this ngspice's HSPICE-compatible mode .param has no pi
R1 m b {6.283185307179586*f0*l/q}   ; Q = q at f0, a plain resistor so that it is noisy in .noise
.ends ind_q10
