First estimate of the specific currents: gm/ID of sg13_lv_nmos and sg13_lv_pmos, 10 um / 0.13 um
* Saturation, source = body = 0, |VDS| = 0.3 V (the design's VDS is 0.25 V); tt, 27 C.
* The full extraction over corners and L is a later step (make extract); this is one sweep.
.lib cornerMOSlv.lib mos_tt
.temp 27
VDN dn 0 0.3
VGN gn 0 0.5
XMN dn gn 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
VDP dp 0 -0.3
VGP gp 0 -0.5
XMP dp gp 0 0 sg13_lv_pmos w=10u l=0.13u ng=2
.control
dc VGN 0 1.2 0.005
let id = -i(VDN)
let gm = deriv(id)
wrdata nmos.dat id gm
dc VGP 0 -1.2 -0.005
let id = i(VDP)
let gm = -deriv(id)
wrdata pmos.dat id gm
.endc
.end
