* uwb_lna stand-in: OUT is not driven, so the .ac gain is exactly zero
.subckt uwb_lna RFIN OUT EN VDD VSS
Rin RFIN VSS 50
Rout OUT VSS 1k
Rsupply VDD VSS 12k
* X, BN and BP: the bench's well probes, all on one net
Rx X VSS 1k
Rbn BN X 1
Rbp BP X 1
.ends
