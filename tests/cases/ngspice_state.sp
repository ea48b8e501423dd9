* raw state case: a source, an RC node, a diode with series resistance and a coil subcircuit
.subckt coil a b
L1 a m 1n
R1 m b 2
.ends coil
Vdd vdd 0 pwl(0 0 1n 1)
R1 vdd n1 1k
C1 n1 0 1p
D1 n1 0 dmod
.model dmod d rs=10
X1 n1 0 coil
.control
tran 0.5n 2n 1.98n uic
set filetype=ascii
write state.raw
.endc
.end
