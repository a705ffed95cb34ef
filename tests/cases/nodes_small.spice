* uwb_lna core in small for the per-node table: MN 2 x 5 um, MP 2 x 5 um, C_1 in two pieces, CB
.subckt uwb_lna RFIN OUT EN VDD VSS
X0 OUT__d0 gn__g0 x__s0 body__w0 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 x__s0 gn__g0 OUT__d0 body__w0 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 dp__d0 gp__g0 x__s1 body__w0 sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 x__s1 gp__g0 dp__d0 body__w0 sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 RFIN x__c0 cap_cmim l=50u w=50u
X5 RFIN__p1 x__c1 cap_cmim l=50u w=50u
X6 OUT__c dp__c cap_cmim l=18u w=18u
X7 x__b body VSS__t0 rppd l=9.46u w=0.5u b=0 postsim=1
X8 net_1 gn__t0 VSS__t0 rppd l=18u w=0.5u b=0 postsim=1
X9 VSS__t1 gn__t1 VSS__t1 VSS__t2 sg13_lv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=4u pre_layout=0
X10 net_2 gp__t0 VSS__t0 rppd l=18u w=0.5u b=0 postsim=1
X11 VDD__t0 gp__t1 VDD__t0 VDD__t1 sg13_lv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=4u pre_layout=0
X12 body__c VSS__t0 cap_cmim l=25u w=25u
Rw0 x__c0 x 0.2
Rw1 x__c1 x 0.2
Rw2 x x__s0 0.3
Rw3 x x__s1 0.3
Rw4 x x__b 50
Rw5 gn__t0 gn 4
Rw6 gn__t1 gn 4
Rw7 gn gn__g0 10
Rw8 gp__t0 gp 6
Rw9 gp__t1 gp 6
Rw10 gp gp__g0 5
Rw11 OUT OUT__d0 1
Rw12 OUT OUT__c 1
Rw13 dp dp__d0 1
Rw14 dp dp__c 1
Rw15 body body__w0 10
Rw16 body body__c 5
Cw0 x__c0 VSS 2e-14
Cw1 x__c1 VSS__t0 2e-14
Cw2 x__s0 OUT__d0 2.5e-15
Cw3 x__s1 dp__d0 1.6e-15
Cw4 x RFIN 5e-15
Cw5 x__s0 gn__g0 4e-16
Cw6 x__s0 x__s1 3e-16
Cw7 x__s0 VDD 1e-15
Cw8 OUT VSS 5e-16
Cw9 OUT__c dp 3e-16
Cw10 OUT__d0 gn 2e-16
Cw11 OUT__c VDD__t0 3e-16
Cw12 dp__c VSS 3e-15
Cw13 dp__d0 gp__g0 4e-16
Cw14 dp VDD 2e-16
Cw15 gn VSS__t1 5e-15
Cw16 gp VDD__t1 2e-15
Cw17 gp__t0 VSS 1e-15
Cw18 body__w0 VSS 6e-15
.ends uwb_lna
