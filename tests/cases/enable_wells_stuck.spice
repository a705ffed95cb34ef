* uwb_lna stand-in: the stack's drop across its load follows EN through 1 ms, so only the .op
* sees the stack on
.subckt uwb_lna RFIN OUT EN VDD VSS
Rin RFIN VSS 50
Ron EN ON 1g
Con ON VSS 1p
Bgain OUT VSS V = V(VDD) - 0.5*V(ON) + 4*V(RFIN)
Rsupply VDD VSS 12k
Rx X VSS 1k
Rbn BN X 1
Rbp BP X 1
.ends
