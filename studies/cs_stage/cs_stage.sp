Study for case 1 of the second review: a resistor-loaded common-source stage after uwb_lna, ss 125 C
* The built uwb_lna (schematic) drives an NMOS CS stage (ideal gate bias and load resistor,
* so the figures are a best case); the 20 fF load moves to the CS stage's output.
* Source: 50 ohm (its noise at 290 K) through the 0.5 nH bond wire. Prints, for each CS
* size, the least gain and worst S11 over 3.1-5 GHz and the NF at 4 GHz.
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include ../cells/uwb_lna.spice
.temp 125
.param w3 = 20u rl = 600 vb3 = 0.55
VDD vdd 0 1.2
VEN en 0 1.2
Vemf emf 0 dc 0 ac 1
Rs emf port 50 temp=16.85
Lp port rfin 0.5n
X1 rfin out en vdd 0 uwb_lna
Cac out g3 1p
Rb3 g3 vb3 20k
VB3 vb3 0 {vb3}
XM3 out2 g3 0 0 sg13_lv_nmos w={w3} l=0.13u ng=4
RL vdd out2 {rl}
CL out2 0 20f
CL1 out 0 1e-30
.control
* case 0: uwb_lna alone into 20 fF (the CS stage cut off by a 1 aF coupling); cases 1-3:
* CS stages of 20/40/60 um with 600/400/300 ohm loads, all within the 2 mW power row
foreach case 0 1 2 3
  if $case = 1
    alterparam w3 = 20u
    alterparam rl = 600
    alterparam vb3 = 0.55
  end
  if $case = 2
    alterparam w3 = 40u
    alterparam rl = 400
    alterparam vb3 = 0.56
  end
  if $case = 3
    alterparam w3 = 60u
    alterparam rl = 300
    alterparam vb3 = 0.52
  end
  reset
  if $case = 0
    alter Cac 1e-18
    alter CL 1e-30
    alter CL1 20e-15
    alter Rb3 1e12
  end
  echo "case $case"
  op
  let i_total_ua = -i(VDD)*1e6
  print i_total_ua
  ac lin 39 3.1g 5g
  if $case = 0
    let gain = db(2*v(out)/v(emf))
  else
    let gain = db(2*v(out2)/v(emf))
  end
  let s11 = db(2*v(port)/v(emf) - 1)
  let gain_min_db = vecmin(gain)
  let s11_max_db = vecmax(s11)
  print gain_min_db s11_max_db
  if $case = 0
    noise v(out) Vemf lin 1 4g 4g
  else
    noise v(out2) Vemf lin 1 4g 4g
  end
  let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
  print nf_db
  destroy all
end
.endc
.end
