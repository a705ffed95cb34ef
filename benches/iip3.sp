uwb_lna two-tone bench: IIP3 at 3.9 and 4.1 GHz, 50 ohm port, 0.5 nH bond wire, 20 fF load
* Bench elements only. Two equal tones at 3.9 and 4.1 GHz drive the port, at -40 and then
* -30 dBm available per tone (EMF 6.325 mV and 20 mV peak, P = Vpk^2/(8*50)). Each run
* settles for 10 ns and keeps the last 10 ns, exactly one period of the 100 MHz bin, so the
* tones (bins 39, 41) and their third-order products at 3.7 and 4.3 GHz (bins 37, 43) fall
* on exact bins. benches/iip3_post.py reads the two records and prints the figures.
VDD vdd 0 {vdd}
VEN en 0 {vdd}
Vtone1 emf mid dc 0 sin(0 6.32456m 3.9g 0 0 0)
Vtone2 mid 0 dc 0 sin(0 6.32456m 4.1g 0 0 0)
Rs emf port 50
Lp port rfin 0.5n
Xdut rfin out en vdd 0 uwb_lna
CL out 0 20f

.control
op
* i_core_ua: all that the block draws from VDD, stack and bias included
let i_core_ua = -i(VDD)*1e6
print i_core_ua

* one record a level, on a fixed 5 ps grid from 0 to 20 ns
set wr_singlescale
set wr_vecnames
set numdgt = 12
foreach level 1 2
  if $level eq 2
    alter @vtone1[sin] = [ 0 20m 3.9g 0 0 0 ]
    alter @vtone2[sin] = [ 0 20m 4.1g 0 0 0 ]
    set record = iip3_high.txt
  else
    set record = iip3_low.txt
  end
  tran 5p 20n 0 5p
  linearize v(out) v(emf)
  wrdata $record v(out) v(emf)
end
.endc
.end
