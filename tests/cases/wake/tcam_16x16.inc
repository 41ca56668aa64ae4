* wake-up stimulus of tcam_16x16: written by didcam compile, do not edit

.param tstop=1113.000n
.csparam tstop={tstop}

* ARRAY
xdut vdd 0 en clk we wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 key1_0 key1_1 key1_2 key1_3 key1_4 key1_5 key1_6 key1_7 key1_8 key1_9 key1_10 key1_11 key1_12 key1_13 key1_14 key1_15 key2_0 key2_1 key2_2 key2_3 key2_4 key2_5 key2_6 key2_7 key2_8 key2_9 key2_10 key2_11 key2_12 key2_13 key2_14 key2_15 din1_0 din1_1 din1_2 din1_3 din1_4 din1_5 din1_6 din1_7 din1_8 din1_9 din1_10 din1_11 din1_12 din1_13 din1_14 din1_15 din2_0 din2_1 din2_2 din2_3 din2_4 din2_5 din2_6 din2_7 din2_8 din2_9 din2_10 din2_11 din2_12 din2_13 din2_14 din2_15 match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 tcam_16x16

* EN RISES FROM STANDBY, CLK STAYS LOW UNTIL THE WAKE-UP TIME
ven en 0 pwl(0 0 1.000n 0 1.050n {vdd})
vclk clk 0 pwl(0 0 1110.975n 0 1111.025n {vdd} 1111.975n {vdd} 1112.025n 0)

* TIME STEP DURING THE SEARCH
vpace pace 0 pwl(0 0 1110.900n 0m 1110.920n 1m 1110.940n 0m 1110.960n 1m 1110.980n 0m 1111.000n 1m 1111.020n 0m 1111.040n 1m 1111.060n 0m 1111.080n 1m 1111.100n 0m 1111.120n 1m 1111.140n 0m 1111.160n 1m 1111.180n 0m 1111.200n 1m 1111.220n 0m 1111.240n 1m 1111.260n 0m 1111.280n 1m 1111.300n 0m 1111.320n 1m 1111.340n 0m 1111.360n 1m 1111.380n 0m 1111.400n 1m 1111.420n 0m 1111.440n 1m 1111.460n 0m 1111.480n 1m 1111.500n 0m 1111.520n 1m 1111.540n 0m 1111.560n 1m 1111.580n 0m 1111.600n 1m 1111.620n 0m 1111.640n 1m 1111.660n 0m 1111.680n 1m 1111.700n 0m 1111.720n 1m 1111.740n 0m 1111.760n 1m 1111.780n 0m 1111.800n 1m 1111.820n 0m 1111.840n 1m 1111.860n 0m 1111.880n 1m 1111.900n 0m 1111.920n 1m 1111.940n 0m 1111.960n 1m 1111.980n 0m 1112.000n 1m 1112.020n 0m 1112.040n 1m 1112.060n 0m 1112.080n 1m 1112.100n 0m 1112.120n 1m 1112.140n 0m 1112.160n 1m 1112.180n 0m 1112.200n 1m 1112.220n 0m 1112.240n 1m 1112.260n 0m 1112.280n 1m 1112.300n 0m 1112.320n 1m 1112.340n 0m 1112.360n 1m 1112.380n 0m 1112.400n 1m 1112.420n 0m 1112.440n 1m 1112.460n 0m 1112.480n 1m 1112.500n 0m 1112.520n 1m 1112.540n 0m 1112.560n 1m 1112.580n 0m 1112.600n 1m 1112.620n 0m 1112.640n 1m 1112.660n 0m 1112.680n 1m 1112.700n 0m 1112.720n 1m 1112.740n 0m 1112.760n 1m 1112.780n 0m 1112.800n 1m 1112.820n 0m 1112.840n 1m 1112.860n 0m 1112.880n 1m 1112.900n 0m 1112.920n 1m 1112.940n 0m 1112.960n 1m 1112.980n 0m 1113.000n 1m)

* INPUTS, STEADY FROM THE START
vkey1_0 key1_0 0 0
vkey1_1 key1_1 0 {vdd}
vkey1_2 key1_2 0 0
vkey1_3 key1_3 0 {vdd}
vkey1_4 key1_4 0 0
vkey1_5 key1_5 0 {vdd}
vkey1_6 key1_6 0 0
vkey1_7 key1_7 0 {vdd}
vkey1_8 key1_8 0 0
vkey1_9 key1_9 0 {vdd}
vkey1_10 key1_10 0 0
vkey1_11 key1_11 0 {vdd}
vkey1_12 key1_12 0 0
vkey1_13 key1_13 0 {vdd}
vkey1_14 key1_14 0 0
vkey1_15 key1_15 0 {vdd}
vkey2_0 key2_0 0 0
vkey2_1 key2_1 0 {vdd}
vkey2_2 key2_2 0 0
vkey2_3 key2_3 0 {vdd}
vkey2_4 key2_4 0 0
vkey2_5 key2_5 0 {vdd}
vkey2_6 key2_6 0 0
vkey2_7 key2_7 0 {vdd}
vkey2_8 key2_8 0 {vdd}
vkey2_9 key2_9 0 {vdd}
vkey2_10 key2_10 0 0
vkey2_11 key2_11 0 {vdd}
vkey2_12 key2_12 0 0
vkey2_13 key2_13 0 {vdd}
vkey2_14 key2_14 0 0
vkey2_15 key2_15 0 {vdd}
vwe we 0 0
vwsel0 wsel0 0 0
vwsel1 wsel1 0 0
vwsel2 wsel2 0 0
vwsel3 wsel3 0 0
vwsel4 wsel4 0 0
vwsel5 wsel5 0 0
vwsel6 wsel6 0 0
vwsel7 wsel7 0 0
vwsel8 wsel8 0 0
vwsel9 wsel9 0 0
vwsel10 wsel10 0 0
vwsel11 wsel11 0 0
vwsel12 wsel12 0 0
vwsel13 wsel13 0 0
vwsel14 wsel14 0 0
vwsel15 wsel15 0 0
vdin1_0 din1_0 0 0
vdin1_1 din1_1 0 0
vdin1_2 din1_2 0 0
vdin1_3 din1_3 0 0
vdin1_4 din1_4 0 0
vdin1_5 din1_5 0 0
vdin1_6 din1_6 0 0
vdin1_7 din1_7 0 0
vdin1_8 din1_8 0 0
vdin1_9 din1_9 0 0
vdin1_10 din1_10 0 0
vdin1_11 din1_11 0 0
vdin1_12 din1_12 0 0
vdin1_13 din1_13 0 0
vdin1_14 din1_14 0 0
vdin1_15 din1_15 0 0
vdin2_0 din2_0 0 0
vdin2_1 din2_1 0 0
vdin2_2 din2_2 0 0
vdin2_3 din2_3 0 0
vdin2_4 din2_4 0 0
vdin2_5 din2_5 0 0
vdin2_6 din2_6 0 0
vdin2_7 din2_7 0 0
vdin2_8 din2_8 0 0
vdin2_9 din2_9 0 0
vdin2_10 din2_10 0 0
vdin2_11 din2_11 0 0
vdin2_12 din2_12 0 0
vdin2_13 din2_13 0 0
vdin2_14 din2_14 0 0
vdin2_15 din2_15 0 0

* STORED CONTENTS
.ic v(xdut.xrow0.xbit0.o1)=0 v(xdut.xrow0.xbit0.o1b)='vdd' v(xdut.xrow0.xbit0.o2)=0 v(xdut.xrow0.xbit0.o2b)='vdd' v(xdut.xrow0.xbit1.o1)=0 v(xdut.xrow0.xbit1.o1b)='vdd'
.ic v(xdut.xrow0.xbit1.o2)='vdd' v(xdut.xrow0.xbit1.o2b)=0 v(xdut.xrow0.xbit2.o1)=0 v(xdut.xrow0.xbit2.o1b)='vdd' v(xdut.xrow0.xbit2.o2)='vdd' v(xdut.xrow0.xbit2.o2b)=0
.ic v(xdut.xrow0.xbit3.o1)=0 v(xdut.xrow0.xbit3.o1b)='vdd' v(xdut.xrow0.xbit3.o2)='vdd' v(xdut.xrow0.xbit3.o2b)=0 v(xdut.xrow0.xbit4.o1)=0 v(xdut.xrow0.xbit4.o1b)='vdd'
.ic v(xdut.xrow0.xbit4.o2)='vdd' v(xdut.xrow0.xbit4.o2b)=0 v(xdut.xrow0.xbit5.o1)=0 v(xdut.xrow0.xbit5.o1b)='vdd' v(xdut.xrow0.xbit5.o2)='vdd' v(xdut.xrow0.xbit5.o2b)=0
.ic v(xdut.xrow0.xbit6.o1)=0 v(xdut.xrow0.xbit6.o1b)='vdd' v(xdut.xrow0.xbit6.o2)='vdd' v(xdut.xrow0.xbit6.o2b)=0 v(xdut.xrow0.xbit7.o1)=0 v(xdut.xrow0.xbit7.o1b)='vdd'
.ic v(xdut.xrow0.xbit7.o2)='vdd' v(xdut.xrow0.xbit7.o2b)=0 v(xdut.xrow0.xbit8.o1)=0 v(xdut.xrow0.xbit8.o1b)='vdd' v(xdut.xrow0.xbit8.o2)='vdd' v(xdut.xrow0.xbit8.o2b)=0
.ic v(xdut.xrow0.xbit9.o1)=0 v(xdut.xrow0.xbit9.o1b)='vdd' v(xdut.xrow0.xbit9.o2)='vdd' v(xdut.xrow0.xbit9.o2b)=0 v(xdut.xrow0.xbit10.o1)=0 v(xdut.xrow0.xbit10.o1b)='vdd'
.ic v(xdut.xrow0.xbit10.o2)='vdd' v(xdut.xrow0.xbit10.o2b)=0 v(xdut.xrow0.xbit11.o1)=0 v(xdut.xrow0.xbit11.o1b)='vdd' v(xdut.xrow0.xbit11.o2)='vdd' v(xdut.xrow0.xbit11.o2b)=0
.ic v(xdut.xrow0.xbit12.o1)=0 v(xdut.xrow0.xbit12.o1b)='vdd' v(xdut.xrow0.xbit12.o2)='vdd' v(xdut.xrow0.xbit12.o2b)=0 v(xdut.xrow0.xbit13.o1)=0 v(xdut.xrow0.xbit13.o1b)='vdd'
.ic v(xdut.xrow0.xbit13.o2)='vdd' v(xdut.xrow0.xbit13.o2b)=0 v(xdut.xrow0.xbit14.o1)=0 v(xdut.xrow0.xbit14.o1b)='vdd' v(xdut.xrow0.xbit14.o2)='vdd' v(xdut.xrow0.xbit14.o2b)=0
.ic v(xdut.xrow0.xbit15.o1)=0 v(xdut.xrow0.xbit15.o1b)='vdd' v(xdut.xrow0.xbit15.o2)='vdd' v(xdut.xrow0.xbit15.o2b)=0
.ic v(xdut.xrow1.xbit0.o1)='vdd' v(xdut.xrow1.xbit0.o1b)=0 v(xdut.xrow1.xbit0.o2)='vdd' v(xdut.xrow1.xbit0.o2b)=0 v(xdut.xrow1.xbit1.o1)=0 v(xdut.xrow1.xbit1.o1b)='vdd'
.ic v(xdut.xrow1.xbit1.o2)='vdd' v(xdut.xrow1.xbit1.o2b)=0 v(xdut.xrow1.xbit2.o1)=0 v(xdut.xrow1.xbit2.o1b)='vdd' v(xdut.xrow1.xbit2.o2)='vdd' v(xdut.xrow1.xbit2.o2b)=0
.ic v(xdut.xrow1.xbit3.o1)=0 v(xdut.xrow1.xbit3.o1b)='vdd' v(xdut.xrow1.xbit3.o2)='vdd' v(xdut.xrow1.xbit3.o2b)=0 v(xdut.xrow1.xbit4.o1)=0 v(xdut.xrow1.xbit4.o1b)='vdd'
.ic v(xdut.xrow1.xbit4.o2)='vdd' v(xdut.xrow1.xbit4.o2b)=0 v(xdut.xrow1.xbit5.o1)=0 v(xdut.xrow1.xbit5.o1b)='vdd' v(xdut.xrow1.xbit5.o2)='vdd' v(xdut.xrow1.xbit5.o2b)=0
.ic v(xdut.xrow1.xbit6.o1)=0 v(xdut.xrow1.xbit6.o1b)='vdd' v(xdut.xrow1.xbit6.o2)='vdd' v(xdut.xrow1.xbit6.o2b)=0 v(xdut.xrow1.xbit7.o1)=0 v(xdut.xrow1.xbit7.o1b)='vdd'
.ic v(xdut.xrow1.xbit7.o2)='vdd' v(xdut.xrow1.xbit7.o2b)=0 v(xdut.xrow1.xbit8.o1)=0 v(xdut.xrow1.xbit8.o1b)='vdd' v(xdut.xrow1.xbit8.o2)='vdd' v(xdut.xrow1.xbit8.o2b)=0
.ic v(xdut.xrow1.xbit9.o1)=0 v(xdut.xrow1.xbit9.o1b)='vdd' v(xdut.xrow1.xbit9.o2)='vdd' v(xdut.xrow1.xbit9.o2b)=0 v(xdut.xrow1.xbit10.o1)=0 v(xdut.xrow1.xbit10.o1b)='vdd'
.ic v(xdut.xrow1.xbit10.o2)='vdd' v(xdut.xrow1.xbit10.o2b)=0 v(xdut.xrow1.xbit11.o1)=0 v(xdut.xrow1.xbit11.o1b)='vdd' v(xdut.xrow1.xbit11.o2)='vdd' v(xdut.xrow1.xbit11.o2b)=0
.ic v(xdut.xrow1.xbit12.o1)=0 v(xdut.xrow1.xbit12.o1b)='vdd' v(xdut.xrow1.xbit12.o2)='vdd' v(xdut.xrow1.xbit12.o2b)=0 v(xdut.xrow1.xbit13.o1)=0 v(xdut.xrow1.xbit13.o1b)='vdd'
.ic v(xdut.xrow1.xbit13.o2)='vdd' v(xdut.xrow1.xbit13.o2b)=0 v(xdut.xrow1.xbit14.o1)=0 v(xdut.xrow1.xbit14.o1b)='vdd' v(xdut.xrow1.xbit14.o2)='vdd' v(xdut.xrow1.xbit14.o2b)=0
.ic v(xdut.xrow1.xbit15.o1)=0 v(xdut.xrow1.xbit15.o1b)='vdd' v(xdut.xrow1.xbit15.o2)='vdd' v(xdut.xrow1.xbit15.o2b)=0
.ic v(xdut.xrow2.xbit0.o1)=0 v(xdut.xrow2.xbit0.o1b)='vdd' v(xdut.xrow2.xbit0.o2)='vdd' v(xdut.xrow2.xbit0.o2b)=0 v(xdut.xrow2.xbit1.o1)=0 v(xdut.xrow2.xbit1.o1b)='vdd'
.ic v(xdut.xrow2.xbit1.o2)='vdd' v(xdut.xrow2.xbit1.o2b)=0 v(xdut.xrow2.xbit2.o1)=0 v(xdut.xrow2.xbit2.o1b)='vdd' v(xdut.xrow2.xbit2.o2)='vdd' v(xdut.xrow2.xbit2.o2b)=0
.ic v(xdut.xrow2.xbit3.o1)=0 v(xdut.xrow2.xbit3.o1b)='vdd' v(xdut.xrow2.xbit3.o2)='vdd' v(xdut.xrow2.xbit3.o2b)=0 v(xdut.xrow2.xbit4.o1)=0 v(xdut.xrow2.xbit4.o1b)='vdd'
.ic v(xdut.xrow2.xbit4.o2)='vdd' v(xdut.xrow2.xbit4.o2b)=0 v(xdut.xrow2.xbit5.o1)=0 v(xdut.xrow2.xbit5.o1b)='vdd' v(xdut.xrow2.xbit5.o2)='vdd' v(xdut.xrow2.xbit5.o2b)=0
.ic v(xdut.xrow2.xbit6.o1)=0 v(xdut.xrow2.xbit6.o1b)='vdd' v(xdut.xrow2.xbit6.o2)='vdd' v(xdut.xrow2.xbit6.o2b)=0 v(xdut.xrow2.xbit7.o1)=0 v(xdut.xrow2.xbit7.o1b)='vdd'
.ic v(xdut.xrow2.xbit7.o2)='vdd' v(xdut.xrow2.xbit7.o2b)=0 v(xdut.xrow2.xbit8.o1)=0 v(xdut.xrow2.xbit8.o1b)='vdd' v(xdut.xrow2.xbit8.o2)='vdd' v(xdut.xrow2.xbit8.o2b)=0
.ic v(xdut.xrow2.xbit9.o1)=0 v(xdut.xrow2.xbit9.o1b)='vdd' v(xdut.xrow2.xbit9.o2)='vdd' v(xdut.xrow2.xbit9.o2b)=0 v(xdut.xrow2.xbit10.o1)=0 v(xdut.xrow2.xbit10.o1b)='vdd'
.ic v(xdut.xrow2.xbit10.o2)='vdd' v(xdut.xrow2.xbit10.o2b)=0 v(xdut.xrow2.xbit11.o1)=0 v(xdut.xrow2.xbit11.o1b)='vdd' v(xdut.xrow2.xbit11.o2)='vdd' v(xdut.xrow2.xbit11.o2b)=0
.ic v(xdut.xrow2.xbit12.o1)=0 v(xdut.xrow2.xbit12.o1b)='vdd' v(xdut.xrow2.xbit12.o2)='vdd' v(xdut.xrow2.xbit12.o2b)=0 v(xdut.xrow2.xbit13.o1)=0 v(xdut.xrow2.xbit13.o1b)='vdd'
.ic v(xdut.xrow2.xbit13.o2)='vdd' v(xdut.xrow2.xbit13.o2b)=0 v(xdut.xrow2.xbit14.o1)=0 v(xdut.xrow2.xbit14.o1b)='vdd' v(xdut.xrow2.xbit14.o2)='vdd' v(xdut.xrow2.xbit14.o2b)=0
.ic v(xdut.xrow2.xbit15.o1)=0 v(xdut.xrow2.xbit15.o1b)='vdd' v(xdut.xrow2.xbit15.o2)='vdd' v(xdut.xrow2.xbit15.o2b)=0
.ic v(xdut.xrow3.xbit0.o1)=0 v(xdut.xrow3.xbit0.o1b)='vdd' v(xdut.xrow3.xbit0.o2)='vdd' v(xdut.xrow3.xbit0.o2b)=0 v(xdut.xrow3.xbit1.o1)=0 v(xdut.xrow3.xbit1.o1b)='vdd'
.ic v(xdut.xrow3.xbit1.o2)='vdd' v(xdut.xrow3.xbit1.o2b)=0 v(xdut.xrow3.xbit2.o1)=0 v(xdut.xrow3.xbit2.o1b)='vdd' v(xdut.xrow3.xbit2.o2)='vdd' v(xdut.xrow3.xbit2.o2b)=0
.ic v(xdut.xrow3.xbit3.o1)=0 v(xdut.xrow3.xbit3.o1b)='vdd' v(xdut.xrow3.xbit3.o2)='vdd' v(xdut.xrow3.xbit3.o2b)=0 v(xdut.xrow3.xbit4.o1)=0 v(xdut.xrow3.xbit4.o1b)='vdd'
.ic v(xdut.xrow3.xbit4.o2)='vdd' v(xdut.xrow3.xbit4.o2b)=0 v(xdut.xrow3.xbit5.o1)=0 v(xdut.xrow3.xbit5.o1b)='vdd' v(xdut.xrow3.xbit5.o2)='vdd' v(xdut.xrow3.xbit5.o2b)=0
.ic v(xdut.xrow3.xbit6.o1)=0 v(xdut.xrow3.xbit6.o1b)='vdd' v(xdut.xrow3.xbit6.o2)='vdd' v(xdut.xrow3.xbit6.o2b)=0 v(xdut.xrow3.xbit7.o1)=0 v(xdut.xrow3.xbit7.o1b)='vdd'
.ic v(xdut.xrow3.xbit7.o2)='vdd' v(xdut.xrow3.xbit7.o2b)=0 v(xdut.xrow3.xbit8.o1)=0 v(xdut.xrow3.xbit8.o1b)='vdd' v(xdut.xrow3.xbit8.o2)='vdd' v(xdut.xrow3.xbit8.o2b)=0
.ic v(xdut.xrow3.xbit9.o1)=0 v(xdut.xrow3.xbit9.o1b)='vdd' v(xdut.xrow3.xbit9.o2)='vdd' v(xdut.xrow3.xbit9.o2b)=0 v(xdut.xrow3.xbit10.o1)=0 v(xdut.xrow3.xbit10.o1b)='vdd'
.ic v(xdut.xrow3.xbit10.o2)='vdd' v(xdut.xrow3.xbit10.o2b)=0 v(xdut.xrow3.xbit11.o1)=0 v(xdut.xrow3.xbit11.o1b)='vdd' v(xdut.xrow3.xbit11.o2)='vdd' v(xdut.xrow3.xbit11.o2b)=0
.ic v(xdut.xrow3.xbit12.o1)=0 v(xdut.xrow3.xbit12.o1b)='vdd' v(xdut.xrow3.xbit12.o2)='vdd' v(xdut.xrow3.xbit12.o2b)=0 v(xdut.xrow3.xbit13.o1)=0 v(xdut.xrow3.xbit13.o1b)='vdd'
.ic v(xdut.xrow3.xbit13.o2)='vdd' v(xdut.xrow3.xbit13.o2b)=0 v(xdut.xrow3.xbit14.o1)=0 v(xdut.xrow3.xbit14.o1b)='vdd' v(xdut.xrow3.xbit14.o2)='vdd' v(xdut.xrow3.xbit14.o2b)=0
.ic v(xdut.xrow3.xbit15.o1)=0 v(xdut.xrow3.xbit15.o1b)='vdd' v(xdut.xrow3.xbit15.o2)=0 v(xdut.xrow3.xbit15.o2b)='vdd'
.ic v(xdut.xrow4.xbit0.o1)=0 v(xdut.xrow4.xbit0.o1b)='vdd' v(xdut.xrow4.xbit0.o2)='vdd' v(xdut.xrow4.xbit0.o2b)=0 v(xdut.xrow4.xbit1.o1)=0 v(xdut.xrow4.xbit1.o1b)='vdd'
.ic v(xdut.xrow4.xbit1.o2)='vdd' v(xdut.xrow4.xbit1.o2b)=0 v(xdut.xrow4.xbit2.o1)=0 v(xdut.xrow4.xbit2.o1b)='vdd' v(xdut.xrow4.xbit2.o2)='vdd' v(xdut.xrow4.xbit2.o2b)=0
.ic v(xdut.xrow4.xbit3.o1)=0 v(xdut.xrow4.xbit3.o1b)='vdd' v(xdut.xrow4.xbit3.o2)='vdd' v(xdut.xrow4.xbit3.o2b)=0 v(xdut.xrow4.xbit4.o1)=0 v(xdut.xrow4.xbit4.o1b)='vdd'
.ic v(xdut.xrow4.xbit4.o2)='vdd' v(xdut.xrow4.xbit4.o2b)=0 v(xdut.xrow4.xbit5.o1)=0 v(xdut.xrow4.xbit5.o1b)='vdd' v(xdut.xrow4.xbit5.o2)='vdd' v(xdut.xrow4.xbit5.o2b)=0
.ic v(xdut.xrow4.xbit6.o1)=0 v(xdut.xrow4.xbit6.o1b)='vdd' v(xdut.xrow4.xbit6.o2)='vdd' v(xdut.xrow4.xbit6.o2b)=0 v(xdut.xrow4.xbit7.o1)=0 v(xdut.xrow4.xbit7.o1b)='vdd'
.ic v(xdut.xrow4.xbit7.o2)='vdd' v(xdut.xrow4.xbit7.o2b)=0 v(xdut.xrow4.xbit8.o1)=0 v(xdut.xrow4.xbit8.o1b)='vdd' v(xdut.xrow4.xbit8.o2)='vdd' v(xdut.xrow4.xbit8.o2b)=0
.ic v(xdut.xrow4.xbit9.o1)=0 v(xdut.xrow4.xbit9.o1b)='vdd' v(xdut.xrow4.xbit9.o2)='vdd' v(xdut.xrow4.xbit9.o2b)=0 v(xdut.xrow4.xbit10.o1)=0 v(xdut.xrow4.xbit10.o1b)='vdd'
.ic v(xdut.xrow4.xbit10.o2)='vdd' v(xdut.xrow4.xbit10.o2b)=0 v(xdut.xrow4.xbit11.o1)=0 v(xdut.xrow4.xbit11.o1b)='vdd' v(xdut.xrow4.xbit11.o2)='vdd' v(xdut.xrow4.xbit11.o2b)=0
.ic v(xdut.xrow4.xbit12.o1)=0 v(xdut.xrow4.xbit12.o1b)='vdd' v(xdut.xrow4.xbit12.o2)='vdd' v(xdut.xrow4.xbit12.o2b)=0 v(xdut.xrow4.xbit13.o1)=0 v(xdut.xrow4.xbit13.o1b)='vdd'
.ic v(xdut.xrow4.xbit13.o2)='vdd' v(xdut.xrow4.xbit13.o2b)=0 v(xdut.xrow4.xbit14.o1)=0 v(xdut.xrow4.xbit14.o1b)='vdd' v(xdut.xrow4.xbit14.o2)='vdd' v(xdut.xrow4.xbit14.o2b)=0
.ic v(xdut.xrow4.xbit15.o1)='vdd' v(xdut.xrow4.xbit15.o1b)=0 v(xdut.xrow4.xbit15.o2)='vdd' v(xdut.xrow4.xbit15.o2b)=0
.ic v(xdut.xrow5.xbit0.o1)=0 v(xdut.xrow5.xbit0.o1b)='vdd' v(xdut.xrow5.xbit0.o2)='vdd' v(xdut.xrow5.xbit0.o2b)=0 v(xdut.xrow5.xbit1.o1)=0 v(xdut.xrow5.xbit1.o1b)='vdd'
.ic v(xdut.xrow5.xbit1.o2)='vdd' v(xdut.xrow5.xbit1.o2b)=0 v(xdut.xrow5.xbit2.o1)=0 v(xdut.xrow5.xbit2.o1b)='vdd' v(xdut.xrow5.xbit2.o2)='vdd' v(xdut.xrow5.xbit2.o2b)=0
.ic v(xdut.xrow5.xbit3.o1)=0 v(xdut.xrow5.xbit3.o1b)='vdd' v(xdut.xrow5.xbit3.o2)='vdd' v(xdut.xrow5.xbit3.o2b)=0 v(xdut.xrow5.xbit4.o1)=0 v(xdut.xrow5.xbit4.o1b)='vdd'
.ic v(xdut.xrow5.xbit4.o2)='vdd' v(xdut.xrow5.xbit4.o2b)=0 v(xdut.xrow5.xbit5.o1)=0 v(xdut.xrow5.xbit5.o1b)='vdd' v(xdut.xrow5.xbit5.o2)='vdd' v(xdut.xrow5.xbit5.o2b)=0
.ic v(xdut.xrow5.xbit6.o1)=0 v(xdut.xrow5.xbit6.o1b)='vdd' v(xdut.xrow5.xbit6.o2)='vdd' v(xdut.xrow5.xbit6.o2b)=0 v(xdut.xrow5.xbit7.o1)=0 v(xdut.xrow5.xbit7.o1b)='vdd'
.ic v(xdut.xrow5.xbit7.o2)='vdd' v(xdut.xrow5.xbit7.o2b)=0 v(xdut.xrow5.xbit8.o1)=0 v(xdut.xrow5.xbit8.o1b)='vdd' v(xdut.xrow5.xbit8.o2)='vdd' v(xdut.xrow5.xbit8.o2b)=0
.ic v(xdut.xrow5.xbit9.o1)=0 v(xdut.xrow5.xbit9.o1b)='vdd' v(xdut.xrow5.xbit9.o2)='vdd' v(xdut.xrow5.xbit9.o2b)=0 v(xdut.xrow5.xbit10.o1)=0 v(xdut.xrow5.xbit10.o1b)='vdd'
.ic v(xdut.xrow5.xbit10.o2)='vdd' v(xdut.xrow5.xbit10.o2b)=0 v(xdut.xrow5.xbit11.o1)=0 v(xdut.xrow5.xbit11.o1b)='vdd' v(xdut.xrow5.xbit11.o2)='vdd' v(xdut.xrow5.xbit11.o2b)=0
.ic v(xdut.xrow5.xbit12.o1)=0 v(xdut.xrow5.xbit12.o1b)='vdd' v(xdut.xrow5.xbit12.o2)='vdd' v(xdut.xrow5.xbit12.o2b)=0 v(xdut.xrow5.xbit13.o1)=0 v(xdut.xrow5.xbit13.o1b)='vdd'
.ic v(xdut.xrow5.xbit13.o2)='vdd' v(xdut.xrow5.xbit13.o2b)=0 v(xdut.xrow5.xbit14.o1)=0 v(xdut.xrow5.xbit14.o1b)='vdd' v(xdut.xrow5.xbit14.o2)='vdd' v(xdut.xrow5.xbit14.o2b)=0
.ic v(xdut.xrow5.xbit15.o1)=0 v(xdut.xrow5.xbit15.o1b)='vdd' v(xdut.xrow5.xbit15.o2)='vdd' v(xdut.xrow5.xbit15.o2b)=0
.ic v(xdut.xrow6.xbit0.o1)=0 v(xdut.xrow6.xbit0.o1b)='vdd' v(xdut.xrow6.xbit0.o2)='vdd' v(xdut.xrow6.xbit0.o2b)=0 v(xdut.xrow6.xbit1.o1)=0 v(xdut.xrow6.xbit1.o1b)='vdd'
.ic v(xdut.xrow6.xbit1.o2)='vdd' v(xdut.xrow6.xbit1.o2b)=0 v(xdut.xrow6.xbit2.o1)=0 v(xdut.xrow6.xbit2.o1b)='vdd' v(xdut.xrow6.xbit2.o2)='vdd' v(xdut.xrow6.xbit2.o2b)=0
.ic v(xdut.xrow6.xbit3.o1)=0 v(xdut.xrow6.xbit3.o1b)='vdd' v(xdut.xrow6.xbit3.o2)='vdd' v(xdut.xrow6.xbit3.o2b)=0 v(xdut.xrow6.xbit4.o1)=0 v(xdut.xrow6.xbit4.o1b)='vdd'
.ic v(xdut.xrow6.xbit4.o2)='vdd' v(xdut.xrow6.xbit4.o2b)=0 v(xdut.xrow6.xbit5.o1)=0 v(xdut.xrow6.xbit5.o1b)='vdd' v(xdut.xrow6.xbit5.o2)='vdd' v(xdut.xrow6.xbit5.o2b)=0
.ic v(xdut.xrow6.xbit6.o1)=0 v(xdut.xrow6.xbit6.o1b)='vdd' v(xdut.xrow6.xbit6.o2)='vdd' v(xdut.xrow6.xbit6.o2b)=0 v(xdut.xrow6.xbit7.o1)=0 v(xdut.xrow6.xbit7.o1b)='vdd'
.ic v(xdut.xrow6.xbit7.o2)='vdd' v(xdut.xrow6.xbit7.o2b)=0 v(xdut.xrow6.xbit8.o1)=0 v(xdut.xrow6.xbit8.o1b)='vdd' v(xdut.xrow6.xbit8.o2)=0 v(xdut.xrow6.xbit8.o2b)='vdd'
.ic v(xdut.xrow6.xbit9.o1)=0 v(xdut.xrow6.xbit9.o1b)='vdd' v(xdut.xrow6.xbit9.o2)='vdd' v(xdut.xrow6.xbit9.o2b)=0 v(xdut.xrow6.xbit10.o1)=0 v(xdut.xrow6.xbit10.o1b)='vdd'
.ic v(xdut.xrow6.xbit10.o2)='vdd' v(xdut.xrow6.xbit10.o2b)=0 v(xdut.xrow6.xbit11.o1)=0 v(xdut.xrow6.xbit11.o1b)='vdd' v(xdut.xrow6.xbit11.o2)='vdd' v(xdut.xrow6.xbit11.o2b)=0
.ic v(xdut.xrow6.xbit12.o1)=0 v(xdut.xrow6.xbit12.o1b)='vdd' v(xdut.xrow6.xbit12.o2)='vdd' v(xdut.xrow6.xbit12.o2b)=0 v(xdut.xrow6.xbit13.o1)=0 v(xdut.xrow6.xbit13.o1b)='vdd'
.ic v(xdut.xrow6.xbit13.o2)='vdd' v(xdut.xrow6.xbit13.o2b)=0 v(xdut.xrow6.xbit14.o1)=0 v(xdut.xrow6.xbit14.o1b)='vdd' v(xdut.xrow6.xbit14.o2)='vdd' v(xdut.xrow6.xbit14.o2b)=0
.ic v(xdut.xrow6.xbit15.o1)=0 v(xdut.xrow6.xbit15.o1b)='vdd' v(xdut.xrow6.xbit15.o2)='vdd' v(xdut.xrow6.xbit15.o2b)=0
.ic v(xdut.xrow7.xbit0.o1)=0 v(xdut.xrow7.xbit0.o1b)='vdd' v(xdut.xrow7.xbit0.o2)='vdd' v(xdut.xrow7.xbit0.o2b)=0 v(xdut.xrow7.xbit1.o1)=0 v(xdut.xrow7.xbit1.o1b)='vdd'
.ic v(xdut.xrow7.xbit1.o2)='vdd' v(xdut.xrow7.xbit1.o2b)=0 v(xdut.xrow7.xbit2.o1)=0 v(xdut.xrow7.xbit2.o1b)='vdd' v(xdut.xrow7.xbit2.o2)='vdd' v(xdut.xrow7.xbit2.o2b)=0
.ic v(xdut.xrow7.xbit3.o1)=0 v(xdut.xrow7.xbit3.o1b)='vdd' v(xdut.xrow7.xbit3.o2)='vdd' v(xdut.xrow7.xbit3.o2b)=0 v(xdut.xrow7.xbit4.o1)=0 v(xdut.xrow7.xbit4.o1b)='vdd'
.ic v(xdut.xrow7.xbit4.o2)='vdd' v(xdut.xrow7.xbit4.o2b)=0 v(xdut.xrow7.xbit5.o1)=0 v(xdut.xrow7.xbit5.o1b)='vdd' v(xdut.xrow7.xbit5.o2)='vdd' v(xdut.xrow7.xbit5.o2b)=0
.ic v(xdut.xrow7.xbit6.o1)=0 v(xdut.xrow7.xbit6.o1b)='vdd' v(xdut.xrow7.xbit6.o2)='vdd' v(xdut.xrow7.xbit6.o2b)=0 v(xdut.xrow7.xbit7.o1)=0 v(xdut.xrow7.xbit7.o1b)='vdd'
.ic v(xdut.xrow7.xbit7.o2)='vdd' v(xdut.xrow7.xbit7.o2b)=0 v(xdut.xrow7.xbit8.o1)='vdd' v(xdut.xrow7.xbit8.o1b)=0 v(xdut.xrow7.xbit8.o2)='vdd' v(xdut.xrow7.xbit8.o2b)=0
.ic v(xdut.xrow7.xbit9.o1)=0 v(xdut.xrow7.xbit9.o1b)='vdd' v(xdut.xrow7.xbit9.o2)='vdd' v(xdut.xrow7.xbit9.o2b)=0 v(xdut.xrow7.xbit10.o1)=0 v(xdut.xrow7.xbit10.o1b)='vdd'
.ic v(xdut.xrow7.xbit10.o2)='vdd' v(xdut.xrow7.xbit10.o2b)=0 v(xdut.xrow7.xbit11.o1)=0 v(xdut.xrow7.xbit11.o1b)='vdd' v(xdut.xrow7.xbit11.o2)='vdd' v(xdut.xrow7.xbit11.o2b)=0
.ic v(xdut.xrow7.xbit12.o1)=0 v(xdut.xrow7.xbit12.o1b)='vdd' v(xdut.xrow7.xbit12.o2)='vdd' v(xdut.xrow7.xbit12.o2b)=0 v(xdut.xrow7.xbit13.o1)=0 v(xdut.xrow7.xbit13.o1b)='vdd'
.ic v(xdut.xrow7.xbit13.o2)='vdd' v(xdut.xrow7.xbit13.o2b)=0 v(xdut.xrow7.xbit14.o1)=0 v(xdut.xrow7.xbit14.o1b)='vdd' v(xdut.xrow7.xbit14.o2)='vdd' v(xdut.xrow7.xbit14.o2b)=0
.ic v(xdut.xrow7.xbit15.o1)=0 v(xdut.xrow7.xbit15.o1b)='vdd' v(xdut.xrow7.xbit15.o2)='vdd' v(xdut.xrow7.xbit15.o2b)=0
.ic v(xdut.xrow8.xbit0.o1)=0 v(xdut.xrow8.xbit0.o1b)='vdd' v(xdut.xrow8.xbit0.o2)='vdd' v(xdut.xrow8.xbit0.o2b)=0 v(xdut.xrow8.xbit1.o1)=0 v(xdut.xrow8.xbit1.o1b)='vdd'
.ic v(xdut.xrow8.xbit1.o2)='vdd' v(xdut.xrow8.xbit1.o2b)=0 v(xdut.xrow8.xbit2.o1)=0 v(xdut.xrow8.xbit2.o1b)='vdd' v(xdut.xrow8.xbit2.o2)='vdd' v(xdut.xrow8.xbit2.o2b)=0
.ic v(xdut.xrow8.xbit3.o1)=0 v(xdut.xrow8.xbit3.o1b)='vdd' v(xdut.xrow8.xbit3.o2)='vdd' v(xdut.xrow8.xbit3.o2b)=0 v(xdut.xrow8.xbit4.o1)=0 v(xdut.xrow8.xbit4.o1b)='vdd'
.ic v(xdut.xrow8.xbit4.o2)='vdd' v(xdut.xrow8.xbit4.o2b)=0 v(xdut.xrow8.xbit5.o1)=0 v(xdut.xrow8.xbit5.o1b)='vdd' v(xdut.xrow8.xbit5.o2)='vdd' v(xdut.xrow8.xbit5.o2b)=0
.ic v(xdut.xrow8.xbit6.o1)=0 v(xdut.xrow8.xbit6.o1b)='vdd' v(xdut.xrow8.xbit6.o2)='vdd' v(xdut.xrow8.xbit6.o2b)=0 v(xdut.xrow8.xbit7.o1)=0 v(xdut.xrow8.xbit7.o1b)='vdd'
.ic v(xdut.xrow8.xbit7.o2)='vdd' v(xdut.xrow8.xbit7.o2b)=0 v(xdut.xrow8.xbit8.o1)=0 v(xdut.xrow8.xbit8.o1b)='vdd' v(xdut.xrow8.xbit8.o2)='vdd' v(xdut.xrow8.xbit8.o2b)=0
.ic v(xdut.xrow8.xbit9.o1)=0 v(xdut.xrow8.xbit9.o1b)='vdd' v(xdut.xrow8.xbit9.o2)='vdd' v(xdut.xrow8.xbit9.o2b)=0 v(xdut.xrow8.xbit10.o1)=0 v(xdut.xrow8.xbit10.o1b)='vdd'
.ic v(xdut.xrow8.xbit10.o2)='vdd' v(xdut.xrow8.xbit10.o2b)=0 v(xdut.xrow8.xbit11.o1)=0 v(xdut.xrow8.xbit11.o1b)='vdd' v(xdut.xrow8.xbit11.o2)='vdd' v(xdut.xrow8.xbit11.o2b)=0
.ic v(xdut.xrow8.xbit12.o1)=0 v(xdut.xrow8.xbit12.o1b)='vdd' v(xdut.xrow8.xbit12.o2)='vdd' v(xdut.xrow8.xbit12.o2b)=0 v(xdut.xrow8.xbit13.o1)=0 v(xdut.xrow8.xbit13.o1b)='vdd'
.ic v(xdut.xrow8.xbit13.o2)='vdd' v(xdut.xrow8.xbit13.o2b)=0 v(xdut.xrow8.xbit14.o1)=0 v(xdut.xrow8.xbit14.o1b)='vdd' v(xdut.xrow8.xbit14.o2)='vdd' v(xdut.xrow8.xbit14.o2b)=0
.ic v(xdut.xrow8.xbit15.o1)=0 v(xdut.xrow8.xbit15.o1b)='vdd' v(xdut.xrow8.xbit15.o2)='vdd' v(xdut.xrow8.xbit15.o2b)=0
.ic v(xdut.xrow9.xbit0.o1)=0 v(xdut.xrow9.xbit0.o1b)='vdd' v(xdut.xrow9.xbit0.o2)=0 v(xdut.xrow9.xbit0.o2b)='vdd' v(xdut.xrow9.xbit1.o1)='vdd' v(xdut.xrow9.xbit1.o1b)=0
.ic v(xdut.xrow9.xbit1.o2)='vdd' v(xdut.xrow9.xbit1.o2b)=0 v(xdut.xrow9.xbit2.o1)=0 v(xdut.xrow9.xbit2.o1b)='vdd' v(xdut.xrow9.xbit2.o2)=0 v(xdut.xrow9.xbit2.o2b)='vdd'
.ic v(xdut.xrow9.xbit3.o1)='vdd' v(xdut.xrow9.xbit3.o1b)=0 v(xdut.xrow9.xbit3.o2)='vdd' v(xdut.xrow9.xbit3.o2b)=0 v(xdut.xrow9.xbit4.o1)=0 v(xdut.xrow9.xbit4.o1b)='vdd'
.ic v(xdut.xrow9.xbit4.o2)=0 v(xdut.xrow9.xbit4.o2b)='vdd' v(xdut.xrow9.xbit5.o1)='vdd' v(xdut.xrow9.xbit5.o1b)=0 v(xdut.xrow9.xbit5.o2)='vdd' v(xdut.xrow9.xbit5.o2b)=0
.ic v(xdut.xrow9.xbit6.o1)=0 v(xdut.xrow9.xbit6.o1b)='vdd' v(xdut.xrow9.xbit6.o2)=0 v(xdut.xrow9.xbit6.o2b)='vdd' v(xdut.xrow9.xbit7.o1)='vdd' v(xdut.xrow9.xbit7.o1b)=0
.ic v(xdut.xrow9.xbit7.o2)='vdd' v(xdut.xrow9.xbit7.o2b)=0 v(xdut.xrow9.xbit8.o1)=0 v(xdut.xrow9.xbit8.o1b)='vdd' v(xdut.xrow9.xbit8.o2)='vdd' v(xdut.xrow9.xbit8.o2b)=0
.ic v(xdut.xrow9.xbit9.o1)='vdd' v(xdut.xrow9.xbit9.o1b)=0 v(xdut.xrow9.xbit9.o2)='vdd' v(xdut.xrow9.xbit9.o2b)=0 v(xdut.xrow9.xbit10.o1)=0 v(xdut.xrow9.xbit10.o1b)='vdd'
.ic v(xdut.xrow9.xbit10.o2)=0 v(xdut.xrow9.xbit10.o2b)='vdd' v(xdut.xrow9.xbit11.o1)='vdd' v(xdut.xrow9.xbit11.o1b)=0 v(xdut.xrow9.xbit11.o2)='vdd' v(xdut.xrow9.xbit11.o2b)=0
.ic v(xdut.xrow9.xbit12.o1)=0 v(xdut.xrow9.xbit12.o1b)='vdd' v(xdut.xrow9.xbit12.o2)=0 v(xdut.xrow9.xbit12.o2b)='vdd' v(xdut.xrow9.xbit13.o1)='vdd' v(xdut.xrow9.xbit13.o1b)=0
.ic v(xdut.xrow9.xbit13.o2)='vdd' v(xdut.xrow9.xbit13.o2b)=0 v(xdut.xrow9.xbit14.o1)=0 v(xdut.xrow9.xbit14.o1b)='vdd' v(xdut.xrow9.xbit14.o2)=0 v(xdut.xrow9.xbit14.o2b)='vdd'
.ic v(xdut.xrow9.xbit15.o1)='vdd' v(xdut.xrow9.xbit15.o1b)=0 v(xdut.xrow9.xbit15.o2)='vdd' v(xdut.xrow9.xbit15.o2b)=0
.ic v(xdut.xrow10.xbit0.o1)='vdd' v(xdut.xrow10.xbit0.o1b)=0 v(xdut.xrow10.xbit0.o2)='vdd' v(xdut.xrow10.xbit0.o2b)=0 v(xdut.xrow10.xbit1.o1)=0 v(xdut.xrow10.xbit1.o1b)='vdd'
.ic v(xdut.xrow10.xbit1.o2)='vdd' v(xdut.xrow10.xbit1.o2b)=0 v(xdut.xrow10.xbit2.o1)='vdd' v(xdut.xrow10.xbit2.o1b)=0 v(xdut.xrow10.xbit2.o2)='vdd' v(xdut.xrow10.xbit2.o2b)=0
.ic v(xdut.xrow10.xbit3.o1)='vdd' v(xdut.xrow10.xbit3.o1b)=0 v(xdut.xrow10.xbit3.o2)='vdd' v(xdut.xrow10.xbit3.o2b)=0 v(xdut.xrow10.xbit4.o1)=0 v(xdut.xrow10.xbit4.o1b)='vdd'
.ic v(xdut.xrow10.xbit4.o2)=0 v(xdut.xrow10.xbit4.o2b)='vdd' v(xdut.xrow10.xbit5.o1)=0 v(xdut.xrow10.xbit5.o1b)='vdd' v(xdut.xrow10.xbit5.o2)=0 v(xdut.xrow10.xbit5.o2b)='vdd'
.ic v(xdut.xrow10.xbit6.o1)=0 v(xdut.xrow10.xbit6.o1b)='vdd' v(xdut.xrow10.xbit6.o2)='vdd' v(xdut.xrow10.xbit6.o2b)=0 v(xdut.xrow10.xbit7.o1)=0 v(xdut.xrow10.xbit7.o1b)='vdd'
.ic v(xdut.xrow10.xbit7.o2)=0 v(xdut.xrow10.xbit7.o2b)='vdd' v(xdut.xrow10.xbit8.o1)='vdd' v(xdut.xrow10.xbit8.o1b)=0 v(xdut.xrow10.xbit8.o2)='vdd' v(xdut.xrow10.xbit8.o2b)=0
.ic v(xdut.xrow10.xbit9.o1)=0 v(xdut.xrow10.xbit9.o1b)='vdd' v(xdut.xrow10.xbit9.o2)='vdd' v(xdut.xrow10.xbit9.o2b)=0 v(xdut.xrow10.xbit10.o1)='vdd' v(xdut.xrow10.xbit10.o1b)=0
.ic v(xdut.xrow10.xbit10.o2)='vdd' v(xdut.xrow10.xbit10.o2b)=0 v(xdut.xrow10.xbit11.o1)=0 v(xdut.xrow10.xbit11.o1b)='vdd' v(xdut.xrow10.xbit11.o2)='vdd' v(xdut.xrow10.xbit11.o2b)=0
.ic v(xdut.xrow10.xbit12.o1)=0 v(xdut.xrow10.xbit12.o1b)='vdd' v(xdut.xrow10.xbit12.o2)=0 v(xdut.xrow10.xbit12.o2b)='vdd' v(xdut.xrow10.xbit13.o1)='vdd' v(xdut.xrow10.xbit13.o1b)=0
.ic v(xdut.xrow10.xbit13.o2)='vdd' v(xdut.xrow10.xbit13.o2b)=0 v(xdut.xrow10.xbit14.o1)=0 v(xdut.xrow10.xbit14.o1b)='vdd' v(xdut.xrow10.xbit14.o2)='vdd' v(xdut.xrow10.xbit14.o2b)=0
.ic v(xdut.xrow10.xbit15.o1)=0 v(xdut.xrow10.xbit15.o1b)='vdd' v(xdut.xrow10.xbit15.o2)='vdd' v(xdut.xrow10.xbit15.o2b)=0
.ic v(xdut.xrow11.xbit0.o1)=0 v(xdut.xrow11.xbit0.o1b)='vdd' v(xdut.xrow11.xbit0.o2)='vdd' v(xdut.xrow11.xbit0.o2b)=0 v(xdut.xrow11.xbit1.o1)=0 v(xdut.xrow11.xbit1.o1b)='vdd'
.ic v(xdut.xrow11.xbit1.o2)=0 v(xdut.xrow11.xbit1.o2b)='vdd' v(xdut.xrow11.xbit2.o1)=0 v(xdut.xrow11.xbit2.o1b)='vdd' v(xdut.xrow11.xbit2.o2)='vdd' v(xdut.xrow11.xbit2.o2b)=0
.ic v(xdut.xrow11.xbit3.o1)='vdd' v(xdut.xrow11.xbit3.o1b)=0 v(xdut.xrow11.xbit3.o2)='vdd' v(xdut.xrow11.xbit3.o2b)=0 v(xdut.xrow11.xbit4.o1)=0 v(xdut.xrow11.xbit4.o1b)='vdd'
.ic v(xdut.xrow11.xbit4.o2)=0 v(xdut.xrow11.xbit4.o2b)='vdd' v(xdut.xrow11.xbit5.o1)=0 v(xdut.xrow11.xbit5.o1b)='vdd' v(xdut.xrow11.xbit5.o2)='vdd' v(xdut.xrow11.xbit5.o2b)=0
.ic v(xdut.xrow11.xbit6.o1)='vdd' v(xdut.xrow11.xbit6.o1b)=0 v(xdut.xrow11.xbit6.o2)='vdd' v(xdut.xrow11.xbit6.o2b)=0 v(xdut.xrow11.xbit7.o1)=0 v(xdut.xrow11.xbit7.o1b)='vdd'
.ic v(xdut.xrow11.xbit7.o2)='vdd' v(xdut.xrow11.xbit7.o2b)=0 v(xdut.xrow11.xbit8.o1)='vdd' v(xdut.xrow11.xbit8.o1b)=0 v(xdut.xrow11.xbit8.o2)='vdd' v(xdut.xrow11.xbit8.o2b)=0
.ic v(xdut.xrow11.xbit9.o1)=0 v(xdut.xrow11.xbit9.o1b)='vdd' v(xdut.xrow11.xbit9.o2)=0 v(xdut.xrow11.xbit9.o2b)='vdd' v(xdut.xrow11.xbit10.o1)=0 v(xdut.xrow11.xbit10.o1b)='vdd'
.ic v(xdut.xrow11.xbit10.o2)=0 v(xdut.xrow11.xbit10.o2b)='vdd' v(xdut.xrow11.xbit11.o1)=0 v(xdut.xrow11.xbit11.o1b)='vdd' v(xdut.xrow11.xbit11.o2)=0 v(xdut.xrow11.xbit11.o2b)='vdd'
.ic v(xdut.xrow11.xbit12.o1)=0 v(xdut.xrow11.xbit12.o1b)='vdd' v(xdut.xrow11.xbit12.o2)=0 v(xdut.xrow11.xbit12.o2b)='vdd' v(xdut.xrow11.xbit13.o1)=0 v(xdut.xrow11.xbit13.o1b)='vdd'
.ic v(xdut.xrow11.xbit13.o2)=0 v(xdut.xrow11.xbit13.o2b)='vdd' v(xdut.xrow11.xbit14.o1)=0 v(xdut.xrow11.xbit14.o1b)='vdd' v(xdut.xrow11.xbit14.o2)=0 v(xdut.xrow11.xbit14.o2b)='vdd'
.ic v(xdut.xrow11.xbit15.o1)=0 v(xdut.xrow11.xbit15.o1b)='vdd' v(xdut.xrow11.xbit15.o2)='vdd' v(xdut.xrow11.xbit15.o2b)=0
.ic v(xdut.xrow12.xbit0.o1)=0 v(xdut.xrow12.xbit0.o1b)='vdd' v(xdut.xrow12.xbit0.o2)='vdd' v(xdut.xrow12.xbit0.o2b)=0 v(xdut.xrow12.xbit1.o1)=0 v(xdut.xrow12.xbit1.o1b)='vdd'
.ic v(xdut.xrow12.xbit1.o2)=0 v(xdut.xrow12.xbit1.o2b)='vdd' v(xdut.xrow12.xbit2.o1)=0 v(xdut.xrow12.xbit2.o1b)='vdd' v(xdut.xrow12.xbit2.o2)='vdd' v(xdut.xrow12.xbit2.o2b)=0
.ic v(xdut.xrow12.xbit3.o1)='vdd' v(xdut.xrow12.xbit3.o1b)=0 v(xdut.xrow12.xbit3.o2)='vdd' v(xdut.xrow12.xbit3.o2b)=0 v(xdut.xrow12.xbit4.o1)=0 v(xdut.xrow12.xbit4.o1b)='vdd'
.ic v(xdut.xrow12.xbit4.o2)='vdd' v(xdut.xrow12.xbit4.o2b)=0 v(xdut.xrow12.xbit5.o1)=0 v(xdut.xrow12.xbit5.o1b)='vdd' v(xdut.xrow12.xbit5.o2)=0 v(xdut.xrow12.xbit5.o2b)='vdd'
.ic v(xdut.xrow12.xbit6.o1)='vdd' v(xdut.xrow12.xbit6.o1b)=0 v(xdut.xrow12.xbit6.o2)='vdd' v(xdut.xrow12.xbit6.o2b)=0 v(xdut.xrow12.xbit7.o1)=0 v(xdut.xrow12.xbit7.o1b)='vdd'
.ic v(xdut.xrow12.xbit7.o2)=0 v(xdut.xrow12.xbit7.o2b)='vdd' v(xdut.xrow12.xbit8.o1)=0 v(xdut.xrow12.xbit8.o1b)='vdd' v(xdut.xrow12.xbit8.o2)='vdd' v(xdut.xrow12.xbit8.o2b)=0
.ic v(xdut.xrow12.xbit9.o1)=0 v(xdut.xrow12.xbit9.o1b)='vdd' v(xdut.xrow12.xbit9.o2)=0 v(xdut.xrow12.xbit9.o2b)='vdd' v(xdut.xrow12.xbit10.o1)=0 v(xdut.xrow12.xbit10.o1b)='vdd'
.ic v(xdut.xrow12.xbit10.o2)='vdd' v(xdut.xrow12.xbit10.o2b)=0 v(xdut.xrow12.xbit11.o1)='vdd' v(xdut.xrow12.xbit11.o1b)=0 v(xdut.xrow12.xbit11.o2)='vdd' v(xdut.xrow12.xbit11.o2b)=0
.ic v(xdut.xrow12.xbit12.o1)=0 v(xdut.xrow12.xbit12.o1b)='vdd' v(xdut.xrow12.xbit12.o2)=0 v(xdut.xrow12.xbit12.o2b)='vdd' v(xdut.xrow12.xbit13.o1)='vdd' v(xdut.xrow12.xbit13.o1b)=0
.ic v(xdut.xrow12.xbit13.o2)='vdd' v(xdut.xrow12.xbit13.o2b)=0 v(xdut.xrow12.xbit14.o1)=0 v(xdut.xrow12.xbit14.o1b)='vdd' v(xdut.xrow12.xbit14.o2)=0 v(xdut.xrow12.xbit14.o2b)='vdd'
.ic v(xdut.xrow12.xbit15.o1)='vdd' v(xdut.xrow12.xbit15.o1b)=0 v(xdut.xrow12.xbit15.o2)='vdd' v(xdut.xrow12.xbit15.o2b)=0
.ic v(xdut.xrow13.xbit0.o1)='vdd' v(xdut.xrow13.xbit0.o1b)=0 v(xdut.xrow13.xbit0.o2)='vdd' v(xdut.xrow13.xbit0.o2b)=0 v(xdut.xrow13.xbit1.o1)='vdd' v(xdut.xrow13.xbit1.o1b)=0
.ic v(xdut.xrow13.xbit1.o2)='vdd' v(xdut.xrow13.xbit1.o2b)=0 v(xdut.xrow13.xbit2.o1)=0 v(xdut.xrow13.xbit2.o1b)='vdd' v(xdut.xrow13.xbit2.o2)=0 v(xdut.xrow13.xbit2.o2b)='vdd'
.ic v(xdut.xrow13.xbit3.o1)=0 v(xdut.xrow13.xbit3.o1b)='vdd' v(xdut.xrow13.xbit3.o2)=0 v(xdut.xrow13.xbit3.o2b)='vdd' v(xdut.xrow13.xbit4.o1)=0 v(xdut.xrow13.xbit4.o1b)='vdd'
.ic v(xdut.xrow13.xbit4.o2)='vdd' v(xdut.xrow13.xbit4.o2b)=0 v(xdut.xrow13.xbit5.o1)=0 v(xdut.xrow13.xbit5.o1b)='vdd' v(xdut.xrow13.xbit5.o2)=0 v(xdut.xrow13.xbit5.o2b)='vdd'
.ic v(xdut.xrow13.xbit6.o1)='vdd' v(xdut.xrow13.xbit6.o1b)=0 v(xdut.xrow13.xbit6.o2)='vdd' v(xdut.xrow13.xbit6.o2b)=0 v(xdut.xrow13.xbit7.o1)=0 v(xdut.xrow13.xbit7.o1b)='vdd'
.ic v(xdut.xrow13.xbit7.o2)=0 v(xdut.xrow13.xbit7.o2b)='vdd' v(xdut.xrow13.xbit8.o1)='vdd' v(xdut.xrow13.xbit8.o1b)=0 v(xdut.xrow13.xbit8.o2)='vdd' v(xdut.xrow13.xbit8.o2b)=0
.ic v(xdut.xrow13.xbit9.o1)='vdd' v(xdut.xrow13.xbit9.o1b)=0 v(xdut.xrow13.xbit9.o2)='vdd' v(xdut.xrow13.xbit9.o2b)=0 v(xdut.xrow13.xbit10.o1)=0 v(xdut.xrow13.xbit10.o1b)='vdd'
.ic v(xdut.xrow13.xbit10.o2)=0 v(xdut.xrow13.xbit10.o2b)='vdd' v(xdut.xrow13.xbit11.o1)=0 v(xdut.xrow13.xbit11.o1b)='vdd' v(xdut.xrow13.xbit11.o2)=0 v(xdut.xrow13.xbit11.o2b)='vdd'
.ic v(xdut.xrow13.xbit12.o1)=0 v(xdut.xrow13.xbit12.o1b)='vdd' v(xdut.xrow13.xbit12.o2)=0 v(xdut.xrow13.xbit12.o2b)='vdd' v(xdut.xrow13.xbit13.o1)='vdd' v(xdut.xrow13.xbit13.o1b)=0
.ic v(xdut.xrow13.xbit13.o2)='vdd' v(xdut.xrow13.xbit13.o2b)=0 v(xdut.xrow13.xbit14.o1)=0 v(xdut.xrow13.xbit14.o1b)='vdd' v(xdut.xrow13.xbit14.o2)='vdd' v(xdut.xrow13.xbit14.o2b)=0
.ic v(xdut.xrow13.xbit15.o1)=0 v(xdut.xrow13.xbit15.o1b)='vdd' v(xdut.xrow13.xbit15.o2)=0 v(xdut.xrow13.xbit15.o2b)='vdd'
.ic v(xdut.xrow14.xbit0.o1)=0 v(xdut.xrow14.xbit0.o1b)='vdd' v(xdut.xrow14.xbit0.o2)='vdd' v(xdut.xrow14.xbit0.o2b)=0 v(xdut.xrow14.xbit1.o1)=0 v(xdut.xrow14.xbit1.o1b)='vdd'
.ic v(xdut.xrow14.xbit1.o2)=0 v(xdut.xrow14.xbit1.o2b)='vdd' v(xdut.xrow14.xbit2.o1)=0 v(xdut.xrow14.xbit2.o1b)='vdd' v(xdut.xrow14.xbit2.o2)=0 v(xdut.xrow14.xbit2.o2b)='vdd'
.ic v(xdut.xrow14.xbit3.o1)=0 v(xdut.xrow14.xbit3.o1b)='vdd' v(xdut.xrow14.xbit3.o2)='vdd' v(xdut.xrow14.xbit3.o2b)=0 v(xdut.xrow14.xbit4.o1)=0 v(xdut.xrow14.xbit4.o1b)='vdd'
.ic v(xdut.xrow14.xbit4.o2)=0 v(xdut.xrow14.xbit4.o2b)='vdd' v(xdut.xrow14.xbit5.o1)=0 v(xdut.xrow14.xbit5.o1b)='vdd' v(xdut.xrow14.xbit5.o2)=0 v(xdut.xrow14.xbit5.o2b)='vdd'
.ic v(xdut.xrow14.xbit6.o1)='vdd' v(xdut.xrow14.xbit6.o1b)=0 v(xdut.xrow14.xbit6.o2)='vdd' v(xdut.xrow14.xbit6.o2b)=0 v(xdut.xrow14.xbit7.o1)=0 v(xdut.xrow14.xbit7.o1b)='vdd'
.ic v(xdut.xrow14.xbit7.o2)=0 v(xdut.xrow14.xbit7.o2b)='vdd' v(xdut.xrow14.xbit8.o1)=0 v(xdut.xrow14.xbit8.o1b)='vdd' v(xdut.xrow14.xbit8.o2)=0 v(xdut.xrow14.xbit8.o2b)='vdd'
.ic v(xdut.xrow14.xbit9.o1)=0 v(xdut.xrow14.xbit9.o1b)='vdd' v(xdut.xrow14.xbit9.o2)=0 v(xdut.xrow14.xbit9.o2b)='vdd' v(xdut.xrow14.xbit10.o1)=0 v(xdut.xrow14.xbit10.o1b)='vdd'
.ic v(xdut.xrow14.xbit10.o2)='vdd' v(xdut.xrow14.xbit10.o2b)=0 v(xdut.xrow14.xbit11.o1)=0 v(xdut.xrow14.xbit11.o1b)='vdd' v(xdut.xrow14.xbit11.o2)=0 v(xdut.xrow14.xbit11.o2b)='vdd'
.ic v(xdut.xrow14.xbit12.o1)=0 v(xdut.xrow14.xbit12.o1b)='vdd' v(xdut.xrow14.xbit12.o2)='vdd' v(xdut.xrow14.xbit12.o2b)=0 v(xdut.xrow14.xbit13.o1)=0 v(xdut.xrow14.xbit13.o1b)='vdd'
.ic v(xdut.xrow14.xbit13.o2)=0 v(xdut.xrow14.xbit13.o2b)='vdd' v(xdut.xrow14.xbit14.o1)=0 v(xdut.xrow14.xbit14.o1b)='vdd' v(xdut.xrow14.xbit14.o2)='vdd' v(xdut.xrow14.xbit14.o2b)=0
.ic v(xdut.xrow14.xbit15.o1)='vdd' v(xdut.xrow14.xbit15.o1b)=0 v(xdut.xrow14.xbit15.o2)='vdd' v(xdut.xrow14.xbit15.o2b)=0
.ic v(xdut.xrow15.xbit0.o1)=0 v(xdut.xrow15.xbit0.o1b)='vdd' v(xdut.xrow15.xbit0.o2)='vdd' v(xdut.xrow15.xbit0.o2b)=0 v(xdut.xrow15.xbit1.o1)=0 v(xdut.xrow15.xbit1.o1b)='vdd'
.ic v(xdut.xrow15.xbit1.o2)=0 v(xdut.xrow15.xbit1.o2b)='vdd' v(xdut.xrow15.xbit2.o1)='vdd' v(xdut.xrow15.xbit2.o1b)=0 v(xdut.xrow15.xbit2.o2)='vdd' v(xdut.xrow15.xbit2.o2b)=0
.ic v(xdut.xrow15.xbit3.o1)=0 v(xdut.xrow15.xbit3.o1b)='vdd' v(xdut.xrow15.xbit3.o2)=0 v(xdut.xrow15.xbit3.o2b)='vdd' v(xdut.xrow15.xbit4.o1)='vdd' v(xdut.xrow15.xbit4.o1b)=0
.ic v(xdut.xrow15.xbit4.o2)='vdd' v(xdut.xrow15.xbit4.o2b)=0 v(xdut.xrow15.xbit5.o1)=0 v(xdut.xrow15.xbit5.o1b)='vdd' v(xdut.xrow15.xbit5.o2)=0 v(xdut.xrow15.xbit5.o2b)='vdd'
.ic v(xdut.xrow15.xbit6.o1)=0 v(xdut.xrow15.xbit6.o1b)='vdd' v(xdut.xrow15.xbit6.o2)='vdd' v(xdut.xrow15.xbit6.o2b)=0 v(xdut.xrow15.xbit7.o1)=0 v(xdut.xrow15.xbit7.o1b)='vdd'
.ic v(xdut.xrow15.xbit7.o2)=0 v(xdut.xrow15.xbit7.o2b)='vdd' v(xdut.xrow15.xbit8.o1)=0 v(xdut.xrow15.xbit8.o1b)='vdd' v(xdut.xrow15.xbit8.o2)='vdd' v(xdut.xrow15.xbit8.o2b)=0
.ic v(xdut.xrow15.xbit9.o1)=0 v(xdut.xrow15.xbit9.o1b)='vdd' v(xdut.xrow15.xbit9.o2)='vdd' v(xdut.xrow15.xbit9.o2b)=0 v(xdut.xrow15.xbit10.o1)=0 v(xdut.xrow15.xbit10.o1b)='vdd'
.ic v(xdut.xrow15.xbit10.o2)=0 v(xdut.xrow15.xbit10.o2b)='vdd' v(xdut.xrow15.xbit11.o1)=0 v(xdut.xrow15.xbit11.o1b)='vdd' v(xdut.xrow15.xbit11.o2)=0 v(xdut.xrow15.xbit11.o2b)='vdd'
.ic v(xdut.xrow15.xbit12.o1)=0 v(xdut.xrow15.xbit12.o1b)='vdd' v(xdut.xrow15.xbit12.o2)='vdd' v(xdut.xrow15.xbit12.o2b)=0 v(xdut.xrow15.xbit13.o1)=0 v(xdut.xrow15.xbit13.o1b)='vdd'
.ic v(xdut.xrow15.xbit13.o2)='vdd' v(xdut.xrow15.xbit13.o2b)=0 v(xdut.xrow15.xbit14.o1)=0 v(xdut.xrow15.xbit14.o1b)='vdd' v(xdut.xrow15.xbit14.o2)=0 v(xdut.xrow15.xbit14.o2b)='vdd'
.ic v(xdut.xrow15.xbit15.o1)=0 v(xdut.xrow15.xbit15.o1b)='vdd' v(xdut.xrow15.xbit15.o2)=0 v(xdut.xrow15.xbit15.o2b)='vdd'

* MID NODES LEFT AT 0 V BY EARLIER WRITES AND MISSES
.ic v(xdut.xrow9.xbit0.xcompare.mida)=0 v(xdut.xrow9.xbit0.xcompare.midb)=0 v(xdut.xrow9.xbit1.xcompare.mida)=0 v(xdut.xrow9.xbit1.xcompare.midb)=0 v(xdut.xrow9.xbit2.xcompare.mida)=0 v(xdut.xrow9.xbit2.xcompare.midb)=0
.ic v(xdut.xrow9.xbit3.xcompare.mida)=0 v(xdut.xrow9.xbit3.xcompare.midb)=0 v(xdut.xrow9.xbit4.xcompare.mida)=0 v(xdut.xrow9.xbit4.xcompare.midb)=0 v(xdut.xrow9.xbit5.xcompare.mida)=0 v(xdut.xrow9.xbit5.xcompare.midb)=0
.ic v(xdut.xrow9.xbit6.xcompare.mida)=0 v(xdut.xrow9.xbit6.xcompare.midb)=0 v(xdut.xrow9.xbit7.xcompare.mida)=0 v(xdut.xrow9.xbit7.xcompare.midb)=0 v(xdut.xrow9.xbit8.xcompare.mida)=0 v(xdut.xrow9.xbit8.xcompare.midb)=0
.ic v(xdut.xrow9.xbit9.xcompare.mida)=0 v(xdut.xrow9.xbit9.xcompare.midb)=0 v(xdut.xrow9.xbit10.xcompare.mida)=0 v(xdut.xrow9.xbit10.xcompare.midb)=0 v(xdut.xrow9.xbit11.xcompare.mida)=0 v(xdut.xrow9.xbit11.xcompare.midb)=0
.ic v(xdut.xrow9.xbit12.xcompare.mida)=0 v(xdut.xrow9.xbit12.xcompare.midb)=0 v(xdut.xrow9.xbit13.xcompare.mida)=0 v(xdut.xrow9.xbit13.xcompare.midb)=0 v(xdut.xrow9.xbit14.xcompare.mida)=0 v(xdut.xrow9.xbit14.xcompare.midb)=0
.ic v(xdut.xrow9.xbit15.xcompare.mida)=0 v(xdut.xrow9.xbit15.xcompare.midb)=0

* EVERY OUTPUT HIGH, AS AFTER A MATCH
.ic v(match0)='vdd' v(match1)='vdd' v(match2)='vdd' v(match3)='vdd' v(match4)='vdd' v(match5)='vdd'
.ic v(match6)='vdd' v(match7)='vdd' v(match8)='vdd' v(match9)='vdd' v(match10)='vdd' v(match11)='vdd'
.ic v(match12)='vdd' v(match13)='vdd' v(match14)='vdd' v(match15)='vdd' v(xdut.xsa0.matchb)=0 v(xdut.xsa1.matchb)=0
.ic v(xdut.xsa2.matchb)=0 v(xdut.xsa3.matchb)=0 v(xdut.xsa4.matchb)=0 v(xdut.xsa5.matchb)=0 v(xdut.xsa6.matchb)=0 v(xdut.xsa7.matchb)=0
.ic v(xdut.xsa8.matchb)=0 v(xdut.xsa9.matchb)=0 v(xdut.xsa10.matchb)=0 v(xdut.xsa11.matchb)=0 v(xdut.xsa12.matchb)=0 v(xdut.xsa13.matchb)=0
.ic v(xdut.xsa14.matchb)=0 v(xdut.xsa15.matchb)=0

* PROBES
.save v(clk) v(en) v(xdut.sae) v(xdut.vref) v(xdut.ml0) v(match0) v(xdut.xsa0.oml) v(xdut.xsa0.oref)
.save v(xdut.ml1) v(match1) v(xdut.xsa1.oml) v(xdut.xsa1.oref) v(xdut.ml2) v(match2) v(xdut.xsa2.oml) v(xdut.xsa2.oref)
.save v(xdut.ml3) v(match3) v(xdut.xsa3.oml) v(xdut.xsa3.oref) v(xdut.ml4) v(match4) v(xdut.xsa4.oml) v(xdut.xsa4.oref)
.save v(xdut.ml5) v(match5) v(xdut.xsa5.oml) v(xdut.xsa5.oref) v(xdut.ml6) v(match6) v(xdut.xsa6.oml) v(xdut.xsa6.oref)
.save v(xdut.ml7) v(match7) v(xdut.xsa7.oml) v(xdut.xsa7.oref) v(xdut.ml8) v(match8) v(xdut.xsa8.oml) v(xdut.xsa8.oref)
.save v(xdut.ml9) v(match9) v(xdut.xsa9.oml) v(xdut.xsa9.oref) v(xdut.ml10) v(match10) v(xdut.xsa10.oml) v(xdut.xsa10.oref)
.save v(xdut.ml11) v(match11) v(xdut.xsa11.oml) v(xdut.xsa11.oref) v(xdut.ml12) v(match12) v(xdut.xsa12.oml) v(xdut.xsa12.oref)
.save v(xdut.ml13) v(match13) v(xdut.xsa13.oml) v(xdut.xsa13.oref) v(xdut.ml14) v(match14) v(xdut.xsa14.oml) v(xdut.xsa14.oref)
.save v(xdut.ml15) v(match15) v(xdut.xsa15.oml) v(xdut.xsa15.oref)
