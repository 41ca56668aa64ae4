* tcam_2x2 with XNDB, which the report does not list, in tcam_compare_2x2
.subckt tcam_compare_2x2 ML SL1 O1 CFOOT VSS
XNSA ML SL1 MIDA VSS sg13_lv_nmos w=0.30u l=0.13u
XNDA MIDA O1 CFOOT VSS sg13_lv_nmos w=150n l=130n
XNDB MIDB O1 CFOOT VSS sg13_lv_nmos w=0.15u l=0.13u
.ends tcam_compare_2x2

.subckt ml_precharge_2x2 ML PREB VDD VSS
XPPRE ML PREB VDD VDD sg13_lv_pmos w=8e-7 l=0.13um
XPKEEP ML MLB VDD VDD sg13_lv_pmos
+ w=0.15u l=0.30u
.ends

.subckt tcam_ctrl EN VREF VDD VSS
XRTOP VDD VREF VSS rhigh w=0.50u l=8.75u
XNEN VX EN VSS VSS sg13_lv_nmos w = 2.00u l = 0.13u
.ends tcam_ctrl

.subckt tcam_2x2 VDD VSS EN PREB VREF
+ ML0 ML1 SL1 O1 O2
XCMP0 ML0 SL1 O1 VSS VSS tcam_compare_2x2
XCMP1 ML1 SL1 O2 VSS VSS tcam_compare_2x2
XPRE0 ML0 PREB VDD VSS ml_precharge_2x2
XPRE1 ML1 PREB VDD VSS ml_precharge_2x2
XCTRL EN VREF VDD VSS tcam_ctrl
.ends tcam_2x2
