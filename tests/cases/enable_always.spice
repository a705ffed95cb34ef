* uwb_lna stand-in: the gain ignores EN and VDD
.subckt uwb_lna RFIN OUT EN VDD VSS
Rin RFIN VSS 50
Bgain OUT VSS V = 4*V(RFIN)
Rsupply VDD VSS 12k
.ends
