* A hand-written extracted netlist for studies/parasitics/gate_fingers.py: MDN's gate at gn__d,
* MN's two fingers at gn__f1 (5 ohm on) and gn__f2 (3 ohm on from gn__a), MDP's gate at gp__d and
* MP's one finger at gp__f; RN's VDD end 2 ohm from the VDD pin, RP's VSS end 4 ohm from VSS's.
.subckt uwb_lna RFIN OUT EN VDD VSS
XMDN VSS gn__d VSS VSS sg13_lv_nmos w=10u l=4u
XMN1 OUT gn__f1 x VSS sg13_lv_nmos w=5u l=0.13u
XMN2 x gn__f2 OUT VSS sg13_lv_nmos w=5u l=0.13u
XMDP VDD gp__d VDD VDD sg13_lv_pmos w=10u l=4u
XMP1 dp gp__f x VDD sg13_lv_pmos w=5u l=0.13u
XRN VDD__e OUT VSS rppd w=3u l=5u
XRP dp VSS__e VSS rppd w=3u l=5u
Rw1 gn__d gn__a 10
Rw2 gn__a gn__f1 5
Rw3 gn__a gn__f2 3
Rw4 gp__d gp__f 7
Rw5 VDD VDD__e 2
Rw6 VSS VSS__e 4
Cw1 gn__a VSS 1e-15
.ends uwb_lna
