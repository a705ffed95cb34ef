* uwb_lna stand-in: the gain ignores EN and VDD
.subckt uwb_lna RFIN OUT EN VDD VSS
Rin RFIN VSS 50
Bgain OUT VSS V = 4*V(RFIN)
Rsupply VDD VSS 12k
* X, BN and BP: the bench's well probes, all on one net
Rx X VSS 1k
Rbn BN X 1
Rbp BP X 1
.ends
