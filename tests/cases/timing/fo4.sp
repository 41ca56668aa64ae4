* fo4 chain of 0.5 / 1.0 um inverters, each driving four of its own size
* Run from this folder with the kit's .spiceinit beside it and PDK=ihp-sg13g2, once per corner, with the
* .lib, .temp and vdd lines set to the corner; fo4_record.json holds the figures.
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.subckt inv a y vdd
xn y a 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1.0u l=0.13u
.ends
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 0.1n 50p 50p 1n 2n)
x1 in n1 vdd inv
x2 n1 n2 vdd inv
x2a n1 d1 vdd inv
x2b n1 d2 vdd inv
x2c n1 d3 vdd inv
x3 n2 n3 vdd inv
x3a n2 e1 vdd inv
x3b n2 e2 vdd inv
x3c n2 e3 vdd inv
x4 n3 n4 vdd inv
x4a n3 f1 vdd inv
x4b n3 f2 vdd inv
x4c n3 f3 vdd inv
x5 n4 n5 vdd inv
x5a n4 g1 vdd inv
x5b n4 g2 vdd inv
x5c n4 g3 vdd inv
.control
option num_threads=1
tran 2p 2.5n
meas tran rise_in when v(n2)={vdd/2} rise=1
meas tran fall_out when v(n3)={vdd/2} fall=1
meas tran fall_in when v(n2)={vdd/2} fall=1
meas tran rise_out when v(n3)={vdd/2} rise=1
.endc
.end
