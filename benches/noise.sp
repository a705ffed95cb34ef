uwb_lna noise bench: NF from 3.1 to 5 GHz, source at 290 K
* Bench elements only, as in the S-parameter bench: the 50 ohm port, the 0.5 nH bond wire
* and the 20 fF load. The port resistor is held at 290 K whatever the corner's temperature,
* so its noise is the IEEE reference kT0 and F = inoise^2 / (4 k 290 50), with inoise
* referred to Vemf.
* ngspice-45 takes a resistor's instance temp in .noise as 27 C plus the value given, not
* as the temperature itself, so temp=-10.15 puts the port at 290 K at every corner
* (tests/test_noise_bench.py holds this against the hand figure at 27 C and 125 C).
VDD vdd 0 {vdd}
VEN en 0 {vdd}
Vemf emf 0 dc 0 ac 1
Rs emf port 50 temp=-10.15
Lp port rfin 0.5n
Xdut rfin out en vdd 0 uwb_lna
CL out 0 20f

.control
op
let i_core_ua = -i(VDD)*1e6
print i_core_ua
* 3.1 to 5 GHz in 50 MHz steps: point 18 is 4 GHz
noise v(out) Vemf lin 39 3.1g 5g
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_db = nf[18]
let nf_max_db = vecmax(nf)
print nf_db nf_max_db
.endc
.end
