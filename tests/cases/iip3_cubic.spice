* uwb_lna stand-in: a 50 ohm input and an output cubic in V(RFIN), gain 4 and x^3 term 13.5
* The cube is a product because ngspice takes |x| under ^, which would leave an even term.
.subckt uwb_lna RFIN OUT EN VDD VSS
Rin RFIN VSS 50
Bgain OUT VSS V = 4*(V(RFIN) - 13.5*V(RFIN)*V(RFIN)*V(RFIN))
Rsupply VDD VSS 12k
.ends
