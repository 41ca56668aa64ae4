* two-bit row in the shape of signoff extract (rc), written here for the wiring tests
.subckt row2 VDD VSS ML WL CFOOT SL1_0 SLB2_0 D1_0 D1B_0 D2_0 D2B_0 SL1_1 SLB2_1 D1_1 D1B_1 D2_1 D2B_1
X0 ML__a_1_2t0 SL1_0 xbit0_midb VSS sg13_lv_nmos ad=0.1p pd=1.3u as=13f ps=0.3u w=0.15u l=0.13u
Rw0 ML__a_1_2t0 ML__a_7_2t1 12.5
Cw0 ML__a_1_2t0 VSS 1.0e-15
Cw1 ML__a_7_2t1 VSS 0.4f
Cw2 ML__a_1_2t0 SL1_0 0.1e-15
Cw3 ML__a_7_2t1 SLB2_1 0.1e-15
Cw4 WL VSS 2e-15
Cw5 WL ML__a_7_2t1 0.2e-15
Cw6 CFOOT VSS 1.2e-15
Cw7 SL1_0 VSS 0.9e-15
Cw8 SL1_1 VSS
+ 1.1e-15
Cw9 SLB2_0 xbit0_o1 1.0e-15
Cw10 SLB2_1 VSS 0.9e-15
Cw11 D1_0 VSS 1.0e-15
Cw12 D1_1 VSS 1.0e-15
Cw13 D1B_0 D2_0 0.6e-15
Cw14 D1B_1 D2_1 0.6e-15
Cw15 D2B_0 VDD 0.5e-15
Cw16 D2B_1 VDD 0.7e-15
Cw17 xbit0_o1 xbit0_o1b 0.3e-15
.ends row2
