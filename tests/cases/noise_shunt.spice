* Stand-in for uwb_lna in the noise bench: a 50 ohm shunt at RFIN at the circuit's
* temperature, and a noiseless unity buffer from RFIN to OUT
.subckt uwb_lna rfin out en vdd vss
Rshunt rfin vss 50
Ebuffer out vss rfin vss 1
Rsupply vdd vss 12k
.ends uwb_lna
