uwb_lna power bench: supply power enabled and supply current disabled
* Bench elements only: the supply, the EN source, the 50 ohm port through the 0.5 nH
* bond wire and the 20 fF load, as in the S-parameter bench.
VDD vdd 0 {vdd}
VEN en 0 {vdd}
Rs port 0 50
Lp port rfin 0.5n
Xdut rfin out en vdd 0 uwb_lna
CL out 0 20f

.control
op
* i_core_ua: all that the block draws from VDD, stack and bias; a dead bias shows
let i_core_ua = -i(VDD)*1e6
let power_mw = v(vdd)*(-i(VDD))*1e3
print i_core_ua power_mw
* EN low: the bias is cut and both core gates are pulled off
alter VEN dc = 0
op
let idd_off_ua = -i(VDD)*1e6
print idd_off_ua
.endc
.end
