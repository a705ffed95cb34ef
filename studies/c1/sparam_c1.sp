C_1 against S11: the sparam bench on the schematic at ss 125 C, res and cap wcs
* `make study-c1` includes a copy of the built netlist whose C_1 side and bottom plate are
* parameters (c1_side, c1_plate); the plate is a capacitor from X to VSS, the schematic
* has none. 6.8 fF per pF is the first layout's: 41 fF of X's to VSS at C_1 6 pF
* (docs/first-layout.md).
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include uwb_lna_c1.spice
.temp 125
VDD vdd 0 1.2
VEN en 0 1.2
Vemf emf 0 dc 0 ac 1
Rs emf port 50
Lp port rfin 0.5n
Xdut rfin out en vdd 0 uwb_lna
CL out 0 20f

.control
* sides for 3.5, 6 and 8 pF of cap_cmim (1.5 fF/um2 and 40 aF/um at cap_typ)
foreach case 1 2 3 4 5 6
  if $case = 1
    alterparam uwb_lna c1_side = 48.25u
    alterparam uwb_lna c1_plate = 0
  end
  if $case = 2
    alterparam uwb_lna c1_side = 63.19u
    alterparam uwb_lna c1_plate = 0
  end
  if $case = 3
    alterparam uwb_lna c1_side = 72.98u
    alterparam uwb_lna c1_plate = 0
  end
  if $case = 4
    alterparam uwb_lna c1_side = 48.25u
    alterparam uwb_lna c1_plate = 23.8f
  end
  if $case = 5
    alterparam uwb_lna c1_side = 63.19u
    alterparam uwb_lna c1_plate = 40.8f
  end
  if $case = 6
    alterparam uwb_lna c1_side = 72.98u
    alterparam uwb_lna c1_plate = 54.4f
  end
  reset
  ac lin 39 3.1g 5g
  let s11 = db(2*v(port)/v(emf) - 1)
  let gain = db(2*v(out)/v(emf))
  let s11_max_db = vecmax(s11)
  let gain_min_db = vecmin(gain)
  echo case = $case
  print s11_max_db gain_min_db
end
.endc
.end
