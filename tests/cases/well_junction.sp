BODY's well junctions: the kit's isolbox card at the drawn sizes, C from the .ac current
* MN's p-well (isosub) in an isolbox of outer l by w, its n-region at VDD; MP's n-well on
* nBuLay, l by w, over the substrate at VSS. Each well at its DC, 1 V of AC at 1 MHz:
* C = Im(I) / (2 pi f). tt: the cards' own 27 C.
.include diodes.lib
.temp 27
VDD nw 0 {vdd}
VMN pw 0 dc {v_mn} ac 1
XMN pw nw dpwdnw l={iso_l}u w={iso_w}u
VMP nwp 0 dc {v_mp} ac 1
XMP nwp 0 ddnwpsub l={nw_l}u w={nw_w}u
.control
ac lin 1 1meg 1meg
let c_mn_f = abs(imag(i(VMN)))/(2*pi*1e6)
let c_mp_f = abs(imag(i(VMP)))/(2*pi*1e6)
print c_mn_f c_mp_f
.endc
.end
