Crossings: the sparam bench on the schematic at one set of transistor, passive and temperature corners
* A template: `make study-crossings` writes @MOS@, @RES@, @CAP@ and @TEMP@ for each case.
* The bench body is benches/sparam.sp's (50 ohm port, 0.5 nH bond wire, 20 fF load); it
* adds the bias margins of the crossing runs: GN and GP to their rails, the gate span and
* each core device's VDS - VDsat.
.lib cornerMOSlv.lib mos_@MOS@
.lib cornerRES.lib res_@RES@
.lib cornerCAP.lib cap_@CAP@
.include ../cells/uwb_lna.spice
.temp @TEMP@
VDD vdd 0 1.2
VEN en 0 1.2
Vemf emf 0 dc 0 ac 1
Rs emf port 50
Lp port rfin 0.5n
Xdut rfin out en vdd 0 uwb_lna
CL out 0 20f

.control
op
let i_core_ua = -i(VDD)*1e6
let gn_margin_mv = (v(vdd) - v(xdut.gn))*1e3
let gp_margin_mv = v(xdut.gp)*1e3
let gate_span_mv = (v(xdut.gn) - v(xdut.gp))*1e3
* VDS - VDsat: MN from X to OUT, MP from DP to X
let mn_vds_margin_mv = (v(out) - v(xdut.x) - @n.xdut.xmn.nsg13_lv_nmos[vdss])*1e3
let mp_vds_margin_mv = (v(xdut.x) - v(xdut.dp) - @n.xdut.xmp.nsg13_lv_pmos[vdss])*1e3
print i_core_ua gn_margin_mv gp_margin_mv gate_span_mv mn_vds_margin_mv mp_vds_margin_mv
* 3.1 to 5 GHz in 50 MHz steps
ac lin 39 3.1g 5g
let s11 = db(2*v(port)/v(emf) - 1)
let gain = db(2*v(out)/v(emf))
let s11_max_db = vecmax(s11)
let gain_min_db = vecmin(gain)
print s11_max_db gain_min_db
.endc
.end
