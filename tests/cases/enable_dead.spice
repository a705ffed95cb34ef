* uwb_lna stand-in: a bias node that never charges (1 ms), so only the .op sees the gain
.subckt uwb_lna RFIN OUT EN VDD VSS
Rin RFIN VSS 50
Rbias EN BIAS 1g
Cbias BIAS VSS 1p
Bgain OUT VSS V = 4*V(BIAS)/1.2*V(RFIN)
Rsupply VDD VSS 12k
* X, BN and BP: the bench's well probes, all on one net
Rx X VSS 1k
Rbn BN X 1
Rbp BP X 1
.ends
