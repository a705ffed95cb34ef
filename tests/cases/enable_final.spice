* uwb_lna stand-in: the gain follows EN through a 5 ns RC, then moves by final_db
* between 30 and 60 ns. The PWL starts at 1, so the .op and .ac see the full gain.
.subckt uwb_lna RFIN OUT EN VDD VSS
Rin RFIN VSS 50
Rbias EN BIAS 5k
Cbias BIAS VSS 1p
Vtrim TRIM VSS pwl(0 1 30n 1 60n {pow(10, final_db/20)})
Bgain OUT VSS V = 4*V(BIAS)/1.2*V(TRIM)*V(RFIN)
Rsupply VDD VSS 12k
* X, BN and BP: the bench's well probes, all on one net
Rx X VSS 1k
Rbn BN X 1
Rbp BP X 1
.ends
