Small-signal figures of the core at the first point: tt, 27 C, schematic
* Includes the built netlist; prints the stack current and each core device's gm, gmb, gds.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/cells/uwb_lna.spice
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
let i_vdd_a = -i(VDD)
let v_x_v = v(x1.x)
let v_gn_v = v(x1.gn)
let v_gp_v = v(x1.gp)
let v_out_v = v(out)
let v_dp_v = v(x1.dp)
let gm_n_s = @n.x1.xmn.nsg13_lv_nmos[gm]
let gmb_n_s = @n.x1.xmn.nsg13_lv_nmos[gmb]
let gds_n_s = @n.x1.xmn.nsg13_lv_nmos[gds]
let vdsat_n_v = @n.x1.xmn.nsg13_lv_nmos[vdss]
let gm_p_s = @n.x1.xmp.nsg13_lv_pmos[gm]
let gmb_p_s = @n.x1.xmp.nsg13_lv_pmos[gmb]
let gds_p_s = @n.x1.xmp.nsg13_lv_pmos[gds]
let vdsat_p_v = @n.x1.xmp.nsg13_lv_pmos[vdss]
let cgs_n_f = @n.x1.xmn.nsg13_lv_nmos[cgs]
let cgs_p_f = @n.x1.xmp.nsg13_lv_pmos[cgs]
let cdb_n_f = @n.x1.xmn.nsg13_lv_nmos[cdb]
let cdb_p_f = @n.x1.xmp.nsg13_lv_pmos[cdb]
let cgd_n_f = @n.x1.xmn.nsg13_lv_nmos[cgd]
let cgd_p_f = @n.x1.xmp.nsg13_lv_pmos[cgd]
let csb_n_f = @n.x1.xmn.nsg13_lv_nmos[csb]
let csb_p_f = @n.x1.xmp.nsg13_lv_pmos[csb]
print i_stack_a i_vdd_a v_x_v v_gn_v v_gp_v v_out_v v_dp_v
print gm_n_s gmb_n_s gds_n_s vdsat_n_v gm_p_s gmb_p_s gds_p_s vdsat_p_v
print cgs_n_f cgs_p_f cdb_n_f cdb_p_f cgd_n_f cgd_p_f csb_n_f csb_p_f
.endc
.end
