uwb_lna at tt 27 C on the schematic: the input pair's gm + gmb from .op and Rin at 500 MHz
* Rin is the real part of the impedance at RFIN driven by a 1 A AC current: at 500 MHz C_1's
* reactance is imaginary and X's capacitance barely moves the real part.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
.temp 27
VDD vdd 0 1.2
VEN en 0 1.2
Iin 0 rfin dc 0 ac 1
X1 rfin out en vdd 0 uwb_lna
CL out 0 20f
.control
op
let gm_in_s = @n.x1.xmn.nsg13_lv_nmos[gm] + @n.x1.xmn.nsg13_lv_nmos[gmb] + @n.x1.xmp.nsg13_lv_pmos[gm] + @n.x1.xmp.nsg13_lv_pmos[gmb]
let i_stack_a = @n.x1.xmn.nsg13_lv_nmos[ids]
print gm_in_s i_stack_a
ac lin 1 500meg 500meg
let r_in_ohm = real(v(rfin))
print r_in_ohm
.endc
.end
