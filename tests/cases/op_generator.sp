uwb_lna supply current, stack and bias generator, schematic
* The test fills in {netlist} and the corner. Prints the whole supply current, the stack's
* (MN's drain), the reference's (MR1), the clamp's limit (MLB) and the two core gates.
.lib cornerMOSlv.lib mos_{mos}
.lib cornerRES.lib res_{res}
.lib cornerCAP.lib cap_{cap}
.include {netlist}
.temp {temp}
VDD vdd 0 1.2
VEN en 0 1.2
Rs port 0 50
Lp port rfin 0.5n
X1 rfin out en vdd 0 uwb_lna
CL out 0 20f
.control
op
let i_vdd_a = -i(VDD)
let i_stack_a = @n.x1.xmn.nsg13_lv_nmos[ids]
let i_ref_a = @n.x1.xmr1.nsg13_lv_nmos[ids]
let i_limit_a = @n.x1.xmlb.nsg13_lv_nmos[ids]
let v_gn_v = v(x1.gn)
let v_gp_v = v(x1.gp)
print i_vdd_a i_stack_a i_ref_a v_gn_v v_gp_v i_limit_a
.endc
.end
