Core stage alone: NF and gain at 4 GHz, gates held by ideal sources
* The test fills in {core}, {vgn} and {vgp}. The port resistor sits at 290 K (temp=-10.15,
* as benches/noise.sp explains). The 1 in the noise line asks for every device's own
* contribution in the noise1 plot.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {core}
.temp 27
VDD vdd 0 1.2
VGN gn 0 {vgn}
VGP gp 0 {vgp}
Vemf emf 0 dc 0 ac 1
Rs emf port 50 temp=-10.15
Lp port rfin 0.5n
Xcore rfin x out gn gp vdd 0 core
CL out 0 20f
.control
op
let i_stack_a = abs(@n.xcore.xmn.nsg13_lv_nmos[ids])
print i_stack_a
noise v(out) Vemf lin 1 4g 4g 1
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
print all
ac lin 1 4g 4g
let gain_4g_db = db(2*v(out)/v(emf))
print gain_4g_db
.endc
.end
