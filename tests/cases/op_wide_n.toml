# A second op point for tests/test_model.py: designs/uwb_lna.op.toml (as `make design` wrote
# it at commit e83313a) with Wn, Wp and the core current 20% larger, its predictions left
# out. The generator's replica follows netlist.py.
kit = "ihp-sg13g2"
vdd_v = 1.2

[core]
l_m = 1.3e-07
w_n_m = 5.4e-05
ng_n = 10
w_p_m = 9.954e-05
ng_p = 18
r_load_ohm = 620.0
w_r_load_m = 3e-06
c_1_f = 1e-11
c_c_f = 5e-13
body = "ac"
r_body_ohm = 5000.0
c_body_f = 1e-12
i_core_a = 0.000565373

[bias]
kind = "generator"
v_gn_v = 1.13345
v_gp_v = 0.0656669
w_r_divider_m = 5e-07
w_switch_n_m = 1e-05
w_switch_p_m = 2e-05
w_dec_n_m = 8e-05
ng_dec_n = 8
w_dec_p_m = 0.00016
ng_dec_p = 16
l_dec_m = 4e-06
w_inv_n_m = 1e-06
w_inv_p_m = 2e-06
l_inv_m = 1.3e-07
r_top_ohm = 2000.0
