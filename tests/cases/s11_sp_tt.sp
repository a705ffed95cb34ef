uwb_lna S11 by ngspice .sp, tt, 27 C, schematic: the second method for the sparam bench
* Port 1: 50 ohm, through the 0.5 nH bond wire into RFIN. Port 2 on OUT with a 1 Mohm
* reference (ngspice's .sp needs two ports); the 20 fF load stays on OUT.
* The test fills in {netlist}. Prints S11 at 4 GHz in dB.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
.temp 27
VDD vdd 0 1.2
VEN en 0 1.2
VP1 port 0 dc 0 ac 1 portnum 1 z0 50
Lp port rfin 0.5n
X1 rfin out en vdd 0 uwb_lna
CL out 0 20f
VP2 out2 0 dc 0 ac 0 portnum 2 z0 1e6
Rdc out out2 1e9
.control
sp lin 1 4g 4g
let s11_sp_4g_db = db(S_1_1)
print s11_sp_4g_db
.endc
.end
