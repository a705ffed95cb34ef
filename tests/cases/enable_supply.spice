* uwb_lna stand-in: the gain follows VDD through a 10 ns RC and is switched by EN
.subckt uwb_lna RFIN OUT EN VDD VSS
Rin RFIN VSS 50
Rbias VDD BIAS 10k
Cbias BIAS VSS 1p
Bgain OUT VSS V = 4*V(BIAS)/1.2*0.5*(1 + tanh(40*(V(EN) - 0.6)))*V(RFIN)
Rsupply VDD VSS 12k
* X, BN and BP: the bench's well probes, all on one net
Rx X VSS 1k
Rbn BN X 1
Rbp BP X 1
.ends
