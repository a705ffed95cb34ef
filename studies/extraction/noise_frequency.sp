Drain noise of sg13_lv_pmos against frequency: 88 um / 1 um, 16 fingers, tt 27 C, IC 0.01
* VGS is the extraction's bias for IC 0.01 at this length (build/extract/pmos_tt_1000nm/ac/deck.sp).
* The drain current reaches the output through a CCVS, so onoise_spectrum is S_id in A/sqrt(Hz).
.lib cornerMOSlv.lib mos_tt
.temp 27
VG g 0 -0.2244 ac 1
VD d 0 -0.6
XM d g 0 0 sg13_lv_pmos w=88u l=1u ng=16
H1 out 0 VD 1
.control
op
let sid_thermal = @n.xm.nsg13_lv_pmos[sid]
let gm_s = abs(@n.xm.nsg13_lv_pmos[gm])
print sid_thermal gm_s
noise v(out) VG dec 2 10meg 10g
setplot noise1
let sid_a2_per_hz = onoise_spectrum * onoise_spectrum
print frequency sid_a2_per_hz
.endc
.end
