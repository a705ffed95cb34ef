Core stage alone: Z(X) over the band, gates held by ideal sources
* The test fills in {core}, {vgn} and {vgp}. 1 A into RFIN reaches X through C_1, so
* Z(X) = V(X) over the current in C_1, as tests/cases/accuracy.sp takes it.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {core}
.temp 27
VDD vdd 0 1.2
VGN gn 0 {vgn}
VGP gp 0 {vgp}
Iin 0 rfin dc 0 ac 1
Rdc rfin 0 1g
Xcore rfin x out gn gp vdd 0 core
CL out 0 20f
.control
op
let i_stack_a = abs(@n.xcore.xmn.nsg13_lv_nmos[ids])
print i_stack_a
ac lin 1 500meg 500meg
let r_x_0g5_ohm = real(v(x) / (1 - v(rfin) / 1e9))
print r_x_0g5_ohm
ac lin 1 3.1g 3.1g
let r_x_3g1_ohm = real(v(x) / (1 - v(rfin) / 1e9))
print r_x_3g1_ohm
ac lin 1 4g 4g
let r_x_4g_ohm = real(v(x) / (1 - v(rfin) / 1e9))
print r_x_4g_ohm
ac lin 1 5g 5g
let r_x_5g_ohm = real(v(x) / (1 - v(rfin) / 1e9))
print r_x_5g_ohm
.endc
.end
