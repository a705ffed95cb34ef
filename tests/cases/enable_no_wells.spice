* uwb_lna stand-in: the gain follows EN through a 20 ns RC, and there are no nets X, BN or BP
.subckt uwb_lna RFIN OUT EN VDD VSS
Rin RFIN VSS 50
Rbias EN BIAS 20k
Cbias BIAS VSS 1p
Bgain OUT VSS V = 4*V(BIAS)/1.2*V(RFIN)
Rsupply VDD VSS 12k
.ends
