* uwb_lna stand-in: the gain follows EN through a 20 ns RC, and the wells charge from EN
* through 50 ns to 250 mV (BN above X) and 300 mV (BP below X)
.subckt uwb_lna RFIN OUT EN VDD VSS
Rin RFIN VSS 50
Rbias EN BIAS 20k
Cbias BIAS VSS 1p
Bgain OUT VSS V = 4*V(BIAS)/1.2*V(RFIN)
Rsupply VDD VSS 12k
Rwell EN WELL 50k
Cwell WELL VSS 1p
Vx X VSS 0.5
Bbn BN VSS V = V(X) + 0.25*V(WELL)/1.2
Bbp BP VSS V = V(X) - 0.3*V(WELL)/1.2
.ends
