* uwb_lna stand-in: the gain follows EN through a 5 ns RC, then dips to 0.7 from 150 to 170 ns
.subckt uwb_lna RFIN OUT EN VDD VSS
Rin RFIN VSS 50
Rbias EN BIAS 5k
Cbias BIAS VSS 1p
Vtrim TRIM VSS pwl(0 1 150n 1 155n 0.7 160n 0.7 170n 1)
Bgain OUT VSS V = 4*V(BIAS)/1.2*V(TRIM)*V(RFIN)
Rsupply VDD VSS 12k
* X, BN and BP: the bench's well probes, all on one net
Rx X VSS 1k
Rbn BN X 1
Rbp BP X 1
.ends
