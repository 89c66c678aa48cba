* 6T bitcell whose storage nodes are named X1 and X2 instead of Q and QB
.lib cornerMOSlv.lib mos_tt
.subckt bitcell BL BLB WL VDD VSS
XA1 BL WL X1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XA2 BLB WL X2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1 X1 X2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XN2 X2 X1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP1 X1 X2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP2 X2 X1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends
