uwb_lna S-parameter bench: 50 ohm port, 0.5 nH bond wire, 20 fF load
* Bench elements only (the specification's header): the port, the bond wire, the load
* and the sources. S11 is taken at the port, on the source side of the bond wire:
* S11 = 2 V(port)/V(emf) - 1; gain is the transducer gain 20 log10 |2 V(out)/V(emf)|.
VDD vdd 0 {vdd}
VEN en 0 {vdd}
Vemf emf 0 dc 0 ac 1
Rs emf port 50
Lp port rfin 0.5n
Xdut rfin out en vdd 0 uwb_lna
CL out 0 20f

.control
op
* i_core_ua: all that the block draws from VDD, stack and bias; a dead bias shows
let i_core_ua = -i(VDD)*1e6
print i_core_ua
* 3.1 to 5 GHz in 50 MHz steps: point 18 is 4 GHz
ac lin 39 3.1g 5g
let s11 = db(2*v(port)/v(emf) - 1)
let gain = db(2*v(out)/v(emf))
let s11_max_db = vecmax(s11)
let gain_min_db = vecmin(gain)
let s11_4g_db = s11[18]
let gain_4g_db = gain[18]
print s11_max_db gain_min_db s11_4g_db gain_4g_db
* upper -3 dB corner of the gain, on a wide sweep
ac dec 40 10meg 40g
let gw = db(2*v(out)/v(emf))
let g3 = vecmax(gw) - 3
meas ac f3db_hz when gw=g3 fall=last
.endc
.end
