uwb_lna at tt 27 C on the schematic: NF at 4 GHz with the source at 290 K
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
noise v(out) Vemf lin 1 4g 4g
setplot noise1
let nf_db = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_db
.endc
.end
