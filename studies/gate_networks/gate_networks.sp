uwb_lna gate networks: impedance and noise into GN and GP, and the stack current
* src/semblance/gate_network.py fills in {netlist} and the corner. The netlist is the block's
* own with GN and GP brought out as pins, and MN and MP driven from copies of them, so an AC
* current into GN or GP sees the generator alone.
.lib cornerMOSlv.lib mos_{mos}
.lib cornerRES.lib res_{res}
.lib cornerCAP.lib cap_{cap}
.include {netlist}
.temp {temp}
VDD vdd 0 1.2
VEN en 0 1.2
Rs port 0 50
Lp port rfin 0.5n
X1 rfin out en vdd 0 gn gp uwb_lna
CL out 0 20f
IGN 0 gn dc 0 ac 1
IGP 0 gp dc 0 ac 0

.control
op
let i_stack_a = @n.x1.xmn.nsg13_lv_nmos[ids]
let i_replica_a = @n.x1.xmqn.nsg13_lv_nmos[ids]
let i_probe_n_a = @n.x1.xprobe_n.nsg13_lv_nmos[ids]
let i_probe_p_a = @n.x1.xprobe_p.nsg13_lv_pmos[ids]
let gds_mdn_s = @n.x1.xmdn.nsg13_lv_nmos[gds]
let gds_mdp_s = @n.x1.xmdp.nsg13_lv_pmos[gds]
let v_gn_v = v(gn)
let v_gp_v = v(gp)
let v_x_v = v(x1.x)
let vds_mn_v = v(out) - v(x1.x)
let vds_mqn_v = v(x1.dqn) - v(x1.xq)
let vsd_mp_v = v(x1.x) - v(x1.dp)
let vsd_mqp_v = v(x1.xq) - v(x1.dqp)
let vgs_mn_v = v(gn) - v(x1.x)
let vgs_mqn_v = v(gn) - v(x1.xq)
print i_stack_a i_replica_a i_probe_n_a i_probe_p_a gds_mdn_s gds_mdp_s
print v_gn_v v_gp_v v_x_v vds_mn_v vds_mqn_v vsd_mp_v vsd_mqp_v vgs_mn_v vgs_mqn_v

* 1 A into GN, then into GP: the node voltage is the impedance; 1 to 6 GHz, point 15 is 4 GHz
ac lin 26 1g 6g
let z = v(gn)
let k = 0
while k < 26
  let re = real(z[k])
  let im = imag(z[k])
  echo "z_gn_re_$&k = $&re"
  echo "z_gn_im_$&k = $&im"
  let k = k + 1
end
alter ign acmag=0
alter igp acmag=1
ac lin 26 1g 6g
let z = v(gp)
let k = 0
while k < 26
  let re = real(z[k])
  let im = imag(z[k])
  echo "z_gp_re_$&k = $&re"
  echo "z_gp_im_$&k = $&im"
  let k = k + 1
end

* open-circuit noise on each gate: the current sources carry no noise
noise v(gn) ign lin 1 4g 4g
let v2_gn = onoise_spectrum^2
print v2_gn
noise v(gp) igp lin 1 4g 4g
let v2_gp = onoise_spectrum^2
print v2_gp
.endc
.end
