* uwb_lna stand-in with an unbalanced parenthesis in its gain
.subckt uwb_lna RFIN OUT EN VDD VSS
Rin RFIN VSS 50
Rbias EN BIAS 20k
Cbias BIAS VSS 1p
Bgain OUT VSS V = 4*V(BIAS/1.2*V(RFIN)
Rsupply VDD VSS 12k
.ends
