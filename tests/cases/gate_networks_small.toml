# A small hand-made gate-network file for tests/test_gate_network.py: two corners, three
# frequencies, round numbers so that the interpolation can be checked by eye.
op_file = "designs/uwb_lna.op.toml"
op_sha256 = "0"
commit = "none"
made_on = "none"
i_core_design_a = 4.71e-4
f_noise_hz = 4e9

[[corner]]
name = "tt"
f_hz = [3e9, 4e9, 5e9]
temp_c = 27.0
z_gn_re_ohm = [1.0, 2.0, 4.0]
z_gn_im_ohm = [-10.0, -8.0, -6.0]
z_gp_re_ohm = [0.5, 0.25, 0.125]
z_gp_im_ohm = [-6.0, -5.0, -4.0]
z_gn_re_ohm_nqs = [50.0, 48.0, 46.0]
z_gn_im_ohm_nqs = [-14.0, -12.0, -10.0]
z_gp_re_ohm_nqs = [33.0, 30.0, 27.0]
z_gp_im_ohm_nqs = [-16.0, -15.0, -14.0]
v2_gn_v2_per_hz = 8e-20
v2_gp_v2_per_hz = 3e-20
v2_gn_v2_per_hz_nqs = 8e-19
v2_gp_v2_per_hz_nqs = 5e-19
i_stack_a = 0.0004985
i_replica_a = 2.7e-5
replica_ratio = 17.0
i_probe_n_a = 2.46e-5
i_probe_p_a = 2.94e-5
v_gn_v = 1.138
v_gp_v = 0.048
v_x_v = 0.594
vds_mn_v = 0.297
vds_mqn_v = 0.329
vsd_mp_v = 0.286
vsd_mqp_v = 0.255
r_ch_mdn_ohm = 144.0
r_ch_mdp_ohm = 367.0

[[corner]]
name = "ss_hot"
f_hz = [3e9, 4e9, 5e9]
temp_c = 125.0
z_gn_re_ohm = [2.0, 4.0, 8.0]
z_gn_im_ohm = [-20.0, -16.0, -12.0]
z_gp_re_ohm = [0.5, 0.25, 0.125]
z_gp_im_ohm = [-6.0, -5.0, -4.0]
z_gn_re_ohm_nqs = [50.0, 48.0, 46.0]
z_gn_im_ohm_nqs = [-14.0, -12.0, -10.0]
z_gp_re_ohm_nqs = [33.0, 30.0, 27.0]
z_gp_im_ohm_nqs = [-16.0, -15.0, -14.0]
v2_gn_v2_per_hz = 8e-20
v2_gp_v2_per_hz = 3e-20
v2_gn_v2_per_hz_nqs = 8e-19
v2_gp_v2_per_hz_nqs = 5e-19
i_stack_a = 0.000997
i_replica_a = 2.7e-5
replica_ratio = 17.0
i_probe_n_a = 2.46e-5
i_probe_p_a = 2.94e-5
v_gn_v = 1.138
v_gp_v = 0.048
v_x_v = 0.594
vds_mn_v = 0.297
vds_mqn_v = 0.329
vsd_mp_v = 0.286
vsd_mqp_v = 0.255
r_ch_mdn_ohm = 144.0
r_ch_mdp_ohm = 367.0
