Model accuracy: the sparam and noise benches with the agreement drive, on one schematic
* A template: the test writes @MOS@, @RES@, @CAP@, @TEMP@ and @NETLIST@. The first instance
* sits in the S-parameter and noise benches' source and load (50 ohm port at 290 K, 0.5 nH
* bond wire, 20 fF); the second is driven by 1 A into RFIN, so Z(X) = V(X) over the current
* in C_1, as benches/agreement.sp takes it.
.lib cornerMOSlv.lib mos_@MOS@
.lib cornerRES.lib res_@RES@
.lib cornerCAP.lib cap_@CAP@
.include @NETLIST@
.temp @TEMP@
VDD vdd 0 1.2
VEN en 0 1.2
Vemf emf 0 dc 0 ac 1
Rs emf port 50 temp=-10.15
Lp port rfin 0.5n
Xdut rfin out en vdd 0 uwb_lna
CL out 0 20f
Iin 0 rfin2 dc 0 ac 1
Rdc rfin2 0 1g
Xz rfin2 out2 en vdd 0 uwb_lna
CL2 out2 0 20f

.control
op
let i_stack_a = abs(@n.xdut.xmn.nsg13_lv_nmos[ids])
let gm_n_s = @n.xdut.xmn.nsg13_lv_nmos[gm]
let gm_p_s = @n.xdut.xmp.nsg13_lv_pmos[gm]
let gmb_n_s = @n.xdut.xmn.nsg13_lv_nmos[gmb]
let gmb_p_s = @n.xdut.xmp.nsg13_lv_pmos[gmb]
let gds_n_s = @n.xdut.xmn.nsg13_lv_nmos[gds]
let gds_p_s = @n.xdut.xmp.nsg13_lv_pmos[gds]
let vds_n_v = v(out) - v(xdut.x)
let vds_p_v = v(xdut.x) - v(xdut.dp)
let v_x_v = v(xdut.x)
let v_gn_v = v(xdut.gn)
let v_gp_v = v(xdut.gp)
print i_stack_a gm_n_s gm_p_s gmb_n_s gmb_p_s gds_n_s gds_p_s vds_n_v vds_p_v v_x_v v_gn_v v_gp_v
noise v(out) Vemf lin 1 4g 4g
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
ac lin 39 3.1g 5g
let s11 = db(2*v(port)/v(emf) - 1)
let gain = db(2*v(out)/v(emf))
let s11_max_db = vecmax(s11)
let gain_min_db = vecmin(gain)
let gain_4g_db = gain[18]
print s11_max_db gain_min_db gain_4g_db
ac lin 1 500meg 500meg
let r_in_ohm = real(v(xz.x) / (1 - v(rfin2) / 1e9))
let av_db = db(v(out2) / v(xz.x))
print r_in_ohm av_db
ac lin 1 4g 4g
let r_in_rf_ohm = real(v(xz.x) / (1 - v(rfin2) / 1e9))
print r_in_rf_ohm
.endc
.end
