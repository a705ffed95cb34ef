* uwb_lna core in small under forward body bias, in the line forms of the extracted netlist:
* MN 2 x 5 um in BN, MP 4 x 5.5 um in BP, RWN in two segments, RWP in one, CWN and CWP
.subckt uwb_lna RFIN OUT EN VDD VSS
X0 OUT__t0 gn__t2 x__s0 bn__w1 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 x__s1 gn__t2 OUT__t0 bn__w1 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 dp__t0 gp x__s2 bp__w0 sg13_lv_pmos ad=1.045p pd=5.88u as=1.045p ps=5.88u w=5.5u l=0.13u pre_layout=0
X3 x__s2 gp dp__t1 bp__w0 sg13_lv_pmos ad=1.045p pd=5.88u as=1.045p ps=5.88u w=5.5u l=0.13u pre_layout=0
X4 dp__t1 gp x__s3 bp__w0 sg13_lv_pmos ad=1.045p pd=5.88u as=1.045p ps=5.88u w=5.5u l=0.13u pre_layout=0
X5 x__s3 gp dp__t0 bp__w0 sg13_lv_pmos ad=1.045p pd=5.88u as=1.045p ps=5.88u w=5.5u l=0.13u pre_layout=0
X6 RFIN x__c1 cap_cmim l=63.19u w=63.19u
X7 OUT__t1 dp cap_cmim l=18.205u w=18.205u
X8 x__b rwn_1 VSS__t0 rppd l=9.46u w=0.5u b=0 postsim=1
X18 rwn_1 bn__f VSS__t0 rppd l=9.46u w=0.5u b=0 postsim=1
X19 bp__f x__b VSS__t0 rppd l=9.46u w=0.5u b=0 postsim=1
X9 gnt gn__t1 VSS__t1 rppd l=0.935u w=0.5u b=0 postsim=1
X10 net_1_7 gn__t0 VSS__t1 rppd l=18.765u w=0.5u b=0 postsim=1
X11 VSS__t2 gn VSS__t2 VSS__t3 sg13_lv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=4u pre_layout=0
X12 net_2_3 gp__t0 VSS__t1 rppd l=18.655u w=0.5u b=0 postsim=1
X13 gpb gp__t1 VSS__t1 rppd l=1.275u w=0.5u b=0 postsim=1
X14 VDD__t0 gp__t2 VDD__t0 VDD__t1 sg13_lv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=4u pre_layout=0
X15 VSS__t4 dp__t2 VSS__t5 rppd l=6.435u w=3u b=0 postsim=1
X16 VDD__t2 OUT__t2 VSS__t5 rppd l=6.435u w=3u b=0 postsim=1
X17 bn__c VSS__t6 cap_cmim l=25.765u w=25.765u
X20 bp__c VSS__t7 cap_cmim l=25.765u w=25.765u
Rw0 x__c1 x 2
Rw1 x x__s0 4
Rw2 x x__s1 4
Rw3 x x__s2 8
Rw4 x x__s3 8
Rw5 x x__b 100
Rw6 gn gn__n1 10
Rw7 gn__n1 gn__t2 10
Rw8 gn gn__t2 20
Rw9 gn gn__t0 5
Rw10 gn gn__t1 5
Rw11 gp gp__t2 6
Rw12 gp__t2 gp__t0 20
Rw13 gp__t2 gp__t1 20
Rw14 bp bp__w0 30
Rw15 bn bn__w1 60
Rw17 OUT OUT__t0 3
Rw18 OUT__t0 OUT__t1 5
Rw19 dp dp__t0 4
Rw20 dp__t0 dp__t1 6
Rw21 VSS VSS__t4 2
Rw22 VSS VSS__t2 3
Rw23 VSS__t2 VSS__t3 1
Rw24 VSS VSS__t6 4
Rw25 VSS__t4 VSS__t6 8
Rw26 VDD VDD__t2 5
Rw27 VDD VDD__t0 1.5
Rw28 VDD__t0 VDD__t1 0.5
Rw29 OUT__t0 OUT__t2 7
Rw30 dp__t1 dp__t2 9
Rw31 bn bn__c 11
Rw32 bp bp__c 2
Rw33 bn bn__f 5
Rw34 bp bp__f 7
Rw35 VSS VSS__t7 6
Cw0 x__c1 VSS 1e-14
Cw1 x__s2 dp__t0 4e-15
Cw2 x__s0 OUT__t0 2e-15
Cw3 x__s1 gn__n1 2e-14
Cw4 x__s0 x__s1 1e-16
Cw5 RFIN x__c1 1.5e-15
Cw6 net_9 x 5e-16
Cw7 dp__t1 VSS 3e-15
Cw8 dp__t0 gp 5e-15
Cw9 dp OUT__t1 1e-15
Cw10 OUT__t0 VSS 4e-15
Cw11 OUT__t0 OUT__t1 2e-16
Cw12 bp__w0 VSS 6e-15
Cw13 bn__w1 x__s1 1e-15
Cw14 bn VSS 2e-15
Cw15 bp__c x__s2 3e-15
Cw16 OUT__t0 bn__w1 5e-16
Cw17 dp__t1 bp 7e-16
Cw18 bn bp 4e-16
Cw19 dp bn 2e-16
Rfloat0 net_9 0 1e15
.ends uwb_lna
