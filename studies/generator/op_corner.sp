uwb_lna operating point at one corner: the stack current the bias generator sets
* semblance.generator_current fills in {netlist}, {mos}, {res}, {cap} and {temp}.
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
let i_stack_a = @n.x1.xmn.nsg13_lv_nmos[ids]
print i_stack_a
.endc
.end
