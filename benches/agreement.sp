uwb_lna agreement bench: .op and .ac of the written netlist at tt 27 C
* Bench elements only: the supplies, the load and a 1 A AC current into RFIN. X is reached
* through C_1, so Z(X) = V(X) over the current in C_1 (all of Iin but what the 1 Gohm DC path
* of RFIN takes). src/semblance/agreement.py fills in the braces.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
.temp 27
VDD vdd 0 {vdd}
VEN en 0 {vdd}
Iin 0 rfin dc 0 ac 1
Rdc rfin 0 1g
X1 rfin out en vdd 0 uwb_lna
CL out 0 {c_load}

.control
op
let gm_n_s = @n.x1.xmn.n{model_mn}[gm]
let gm_p_s = @n.x1.xmp.n{model_mp}[gm]
let i_stack_a = abs(@n.x1.xmn.n{model_mn}[ids])
let v_x_v = v(x1.x)
let vgs_n_v = v(x1.gn) - v(x1.x)
let vsg_p_v = v(x1.x) - v(x1.gp)
print gm_n_s gm_p_s i_stack_a v_x_v vgs_n_v vsg_p_v

* mid-band: over the well decap's corner, under the poles
ac lin 1 {f_low} {f_low}
let r_in_low_ohm = real(v(x1.x) / (1 - v(rfin) / 1e9))
let av_db = db(v(out) / v(x1.x))
print r_in_low_ohm av_db

ac lin 1 {f_rf} {f_rf}
let r_in_rf_ohm = real(v(x1.x) / (1 - v(rfin) / 1e9))
print r_in_rf_ohm

* f_high: X to OUT 3 dB under its mid-band value
ac dec 100 {f_low} 200g
let av_sweep = db(v(out) / v(x1.x))
let av_3db = av_sweep[0] - 3
meas ac f_high_hz when av_sweep=av_3db fall=1
.endc
.end
