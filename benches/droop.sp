tcam_compare match-line droop as the search lines rise, 16 bits
.csparam vdd={vdd}
* The periphery load is a fixed 2 fF, because the 16 extracted bits alone hold about 24 fF of ML
* capacitance, more than the 15 fF of the first-cut budget.
.param cperiph = 2f

* SUPPLY, PRECHARGE AND SEARCH EDGE
vsupply supply 0 {vdd}
vprecharge precharge 0 pwl(0 {vdd} 0.40n {vdd} 0.45n 0)
vsearch search 0 pwl(0 0 0.50n 0 0.55n {vdd})
.model precharge_switch sw vt={vdd/2} vh=0 ron=100 roff=1e15

* MATCH LINE OF 16 BITS
.subckt match_line ml sl1 slb2 o1 o2b
xbit0 ml sl1 slb2 o1 o2b 0 0 tcam_compare
xbit1 ml sl1 slb2 o1 o2b 0 0 tcam_compare
xbit2 ml sl1 slb2 o1 o2b 0 0 tcam_compare
xbit3 ml sl1 slb2 o1 o2b 0 0 tcam_compare
xbit4 ml sl1 slb2 o1 o2b 0 0 tcam_compare
xbit5 ml sl1 slb2 o1 o2b 0 0 tcam_compare
xbit6 ml sl1 slb2 o1 o2b 0 0 tcam_compare
xbit7 ml sl1 slb2 o1 o2b 0 0 tcam_compare
xbit8 ml sl1 slb2 o1 o2b 0 0 tcam_compare
xbit9 ml sl1 slb2 o1 o2b 0 0 tcam_compare
xbit10 ml sl1 slb2 o1 o2b 0 0 tcam_compare
xbit11 ml sl1 slb2 o1 o2b 0 0 tcam_compare
xbit12 ml sl1 slb2 o1 o2b 0 0 tcam_compare
xbit13 ml sl1 slb2 o1 o2b 0 0 tcam_compare
xbit14 ml sl1 slb2 o1 o2b 0 0 tcam_compare
xbit15 ml sl1 slb2 o1 o2b 0 0 tcam_compare
.ends match_line

* KEY 1, STORED 1
xml_one ml_one search 0 supply 0 match_line
sprecharge_one ml_one supply precharge 0 precharge_switch
cperiph_one ml_one 0 {cperiph}

* KEY (1,0), STORED X
xml_two ml_two search search 0 0 match_line
sprecharge_two ml_two supply precharge 0 precharge_switch
cperiph_two ml_two 0 {cperiph}

* KEY X, STORED X
xml_none ml_none 0 0 0 0 match_line
sprecharge_none ml_none supply precharge 0 precharge_switch
cperiph_none ml_none 0 {cperiph}

* Mid nodes start at 0 V, where writes and leakage leave them while the search lines are low. The
* operating point holds these values and the transient releases them, so uic is not needed.
.ic v(xml_one.xbit0.mida)=0 v(xml_one.xbit0.midb)=0 v(xml_two.xbit0.mida)=0 v(xml_two.xbit0.midb)=0 v(xml_none.xbit0.mida)=0 v(xml_none.xbit0.midb)=0
.ic v(xml_one.xbit1.mida)=0 v(xml_one.xbit1.midb)=0 v(xml_two.xbit1.mida)=0 v(xml_two.xbit1.midb)=0 v(xml_none.xbit1.mida)=0 v(xml_none.xbit1.midb)=0
.ic v(xml_one.xbit2.mida)=0 v(xml_one.xbit2.midb)=0 v(xml_two.xbit2.mida)=0 v(xml_two.xbit2.midb)=0 v(xml_none.xbit2.mida)=0 v(xml_none.xbit2.midb)=0
.ic v(xml_one.xbit3.mida)=0 v(xml_one.xbit3.midb)=0 v(xml_two.xbit3.mida)=0 v(xml_two.xbit3.midb)=0 v(xml_none.xbit3.mida)=0 v(xml_none.xbit3.midb)=0
.ic v(xml_one.xbit4.mida)=0 v(xml_one.xbit4.midb)=0 v(xml_two.xbit4.mida)=0 v(xml_two.xbit4.midb)=0 v(xml_none.xbit4.mida)=0 v(xml_none.xbit4.midb)=0
.ic v(xml_one.xbit5.mida)=0 v(xml_one.xbit5.midb)=0 v(xml_two.xbit5.mida)=0 v(xml_two.xbit5.midb)=0 v(xml_none.xbit5.mida)=0 v(xml_none.xbit5.midb)=0
.ic v(xml_one.xbit6.mida)=0 v(xml_one.xbit6.midb)=0 v(xml_two.xbit6.mida)=0 v(xml_two.xbit6.midb)=0 v(xml_none.xbit6.mida)=0 v(xml_none.xbit6.midb)=0
.ic v(xml_one.xbit7.mida)=0 v(xml_one.xbit7.midb)=0 v(xml_two.xbit7.mida)=0 v(xml_two.xbit7.midb)=0 v(xml_none.xbit7.mida)=0 v(xml_none.xbit7.midb)=0
.ic v(xml_one.xbit8.mida)=0 v(xml_one.xbit8.midb)=0 v(xml_two.xbit8.mida)=0 v(xml_two.xbit8.midb)=0 v(xml_none.xbit8.mida)=0 v(xml_none.xbit8.midb)=0
.ic v(xml_one.xbit9.mida)=0 v(xml_one.xbit9.midb)=0 v(xml_two.xbit9.mida)=0 v(xml_two.xbit9.midb)=0 v(xml_none.xbit9.mida)=0 v(xml_none.xbit9.midb)=0
.ic v(xml_one.xbit10.mida)=0 v(xml_one.xbit10.midb)=0 v(xml_two.xbit10.mida)=0 v(xml_two.xbit10.midb)=0 v(xml_none.xbit10.mida)=0 v(xml_none.xbit10.midb)=0
.ic v(xml_one.xbit11.mida)=0 v(xml_one.xbit11.midb)=0 v(xml_two.xbit11.mida)=0 v(xml_two.xbit11.midb)=0 v(xml_none.xbit11.mida)=0 v(xml_none.xbit11.midb)=0
.ic v(xml_one.xbit12.mida)=0 v(xml_one.xbit12.midb)=0 v(xml_two.xbit12.mida)=0 v(xml_two.xbit12.midb)=0 v(xml_none.xbit12.mida)=0 v(xml_none.xbit12.midb)=0
.ic v(xml_one.xbit13.mida)=0 v(xml_one.xbit13.midb)=0 v(xml_two.xbit13.mida)=0 v(xml_two.xbit13.midb)=0 v(xml_none.xbit13.mida)=0 v(xml_none.xbit13.midb)=0
.ic v(xml_one.xbit14.mida)=0 v(xml_one.xbit14.midb)=0 v(xml_two.xbit14.mida)=0 v(xml_two.xbit14.midb)=0 v(xml_none.xbit14.mida)=0 v(xml_none.xbit14.midb)=0
.ic v(xml_one.xbit15.mida)=0 v(xml_one.xbit15.midb)=0 v(xml_two.xbit15.mida)=0 v(xml_two.xbit15.midb)=0 v(xml_none.xbit15.mida)=0 v(xml_none.xbit15.midb)=0

.control
option num_threads=1
let supply_v = vdd
tran 1p 1.6n

* READ 1 NS AFTER THE EDGE
meas tran ml_one_v find v(ml_one) at=1.55n
meas tran ml_two_v find v(ml_two) at=1.55n
meas tran ml_none_v find v(ml_none) at=1.55n
let droop_one_mv = 1000 * (supply_v - ml_one_v)
let droop_two_mv = 1000 * (supply_v - ml_two_v)
let droop_none_mv = 1000 * (supply_v - ml_none_v)

* MARGIN AGAINST VREF = 0.8 VDD
let margin_one_mv = 1000 * (ml_one_v - 0.8 * supply_v)
let margin_two_mv = 1000 * (ml_two_v - 0.8 * supply_v)

print droop_one_mv
print droop_two_mv
print droop_none_mv
print margin_one_mv
print margin_two_mv
rusage everything
.endc
.end
