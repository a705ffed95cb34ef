uwb_lna noise figure at 4 GHz by .noise, tt, 27 C, schematic
* The test fills in {netlist}. The source resistor's noise is taken at 290 K (temp = 16.85 C)
* whatever the circuit temperature, as the specification's NF row asks. Prints the core
* devices' gm beside NF so that the test can hold NF against eq. (46b).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
.temp 27
VDD vdd 0 1.2
VEN en 0 1.2
Vemf emf 0 dc 0 ac 1
Rs emf port 50 temp=16.85
Lp port rfin 0.5n
X1 rfin out en vdd 0 uwb_lna
CL out 0 20f
.control
op
let gm_n_s = @n.x1.xmn.nsg13_lv_nmos[gm]
let gm_p_s = @n.x1.xmp.nsg13_lv_pmos[gm]
print gm_n_s gm_p_s
noise v(out) Vemf lin 1 4g 4g
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
.endc
.end
