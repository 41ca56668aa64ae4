* ------------------------------------------------------
*
*		Made-up bit cell in the form of the kit's SRAM netlist, with an X instance inside the cell
*
* ------------------------------------------------------

.SUBCKT RM_IHPSG13_256x8_c3_1P_BITKIT_EDGE_LR LWL NW PW VDD VSS
MN1 VSS LWL VSS VSS sg13_lv_nmos m=1 w=300.0n l=130.00n ng=1 nrd=0 nrs=0
.ENDS
.SUBCKT RM_IHPSG13_256x8_c3_1P_BITKIT_CELL BLC_BOT BLC_TOP BLT_BOT BLT_TOP LWL NW PW 
+ RWL VDD VSS
MN0 NC NT VSS PW sg13_lv_nmos m=2 w=400.0n l=150.00n ng=1 nrd=0 nrs=0
MN1 NT NC VSS PW sg13_lv_nmos m=2 w=400.0n l=150.00n ng=1 nrd=0 nrs=0
MN3 NC RWL BLC_TOP PW sg13_lv_nmos m=1 w=350.0n 
+ l=150.00n ng=1 nrd=0 nrs=0
MN2 BLT_BOT LWL NT PW sg13_lv_nmos m=1 w=350.0n l=150.00n ng=1 nrd=0 nrs=0
MP1 NT NC VDD NW sg13_lv_pmos m=1 w=200.00n l=150.00n ng=1 nrd=0 nrs=0
MP0 NC NT VDD NW sg13_lv_pmos m=1 w=200.00n l=150.00n ng=1 nrd=0 nrs=0
R1 BLC_BOT BLC_TOP lvsres w=2.6e-07 l=6e-07
R0 BLT_BOT BLT_TOP lvsres w=2.6e-07 l=6e-07
R2 RWL LWL lvsres w=2.6e-07 l=6e-07
XDUMMY NC NT VSS PW RM_IHPSG13_256x8_c3_1P_BITKIT_EDGE_LR
.ENDS
.SUBCKT RM_IHPSG13_256x8_c3_1P_BITKIT_CELL_PAIR A_BLC<0> A_BLT<0> A_WL<1> A_WL<0> VDD VSS
XCELL<1> A_BLC<0> A_RBLC<0> A_BLT<0> A_RBLT<0> A_WL<1> VDD VSS A_XWL<1> VDD VSS / 
+ RM_IHPSG13_256x8_c3_1P_BITKIT_CELL
XCELL<0> A_RBLC<0> A_SBLC<0> A_RBLT<0> A_SBLT<0> A_WL<0> VDD VSS A_XWL<0> VDD VSS / 
+ RM_IHPSG13_256x8_c3_1P_BITKIT_CELL
.ENDS
