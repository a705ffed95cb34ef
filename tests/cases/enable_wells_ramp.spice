* uwb_lna stand-in for the supply ramp: the stack switches with EN and drops swing across its
* load, lead more at every supply. BN rises above X with the supply and steps up by 200 mV at
* well_step ns. X sits p_early above BP until 20 ns, then 100 mV below it.
.subckt uwb_lna RFIN OUT EN VDD VSS
Rin RFIN VSS 50
Rbias VDD BIAS 10k
Cbias BIAS VSS 1p
Bon ON VSS V = 0.5*(1 + tanh(40*(V(EN) - 0.6)))
Bgain OUT VSS V = V(VDD) - {swing}*V(ON) - {lead} + 4*V(BIAS)/1.2*V(ON)*V(RFIN)
Rsupply VDD VSS 12k
Vx X VSS 0.5
Vstep STEP VSS pwl(0 0 {well_step*1n} 0 {well_step*1n + 10p} 0.2)
Bbn BN VSS V = V(X) + 0.1*V(VDD)/1.2 + V(STEP)
Vbp X BP pwl(0 {p_early} 20n {p_early} 20.01n -0.1)
.ends
