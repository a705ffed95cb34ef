uwb_lna core operating point at tt, 27 C, schematic
* The test fills in {netlist}. Prints the stack current (through MN) and the supply current.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
.temp 27
VDD vdd 0 1.2
VEN en 0 1.2
Rs port 0 50
Lp port rfin 0.5n
X1 rfin out en vdd 0 uwb_lna
CL out 0 20f
.control
op
let i_stack_a = @n.x1.xmn.nsg13_lv_nmos[ids]
let i_stack_p_a = @n.x1.xmp.nsg13_lv_pmos[ids]
let i_vdd_a = -i(VDD)
print i_stack_a i_stack_p_a i_vdd_a
.endc
.end
