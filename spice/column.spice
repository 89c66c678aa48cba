* heath-clamp column slice: 16 bitcells, precharge, write driver, sense stage, latch

.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N PRE WDE DL SE SE_N SAE VCLAMP VBN VBP VBC Q VDD VSS

* bitcells, row 0 nearest the periphery
XCELL0 BL BLB WL0 VDD VSS bitcell
XCELL1 BL BLB WL1 VDD VSS bitcell
XCELL2 BL BLB WL2 VDD VSS bitcell
XCELL3 BL BLB WL3 VDD VSS bitcell
XCELL4 BL BLB WL4 VDD VSS bitcell
XCELL5 BL BLB WL5 VDD VSS bitcell
XCELL6 BL BLB WL6 VDD VSS bitcell
XCELL7 BL BLB WL7 VDD VSS bitcell
XCELL8 BL BLB WL8 VDD VSS bitcell
XCELL9 BL BLB WL9 VDD VSS bitcell
XCELL10 BL BLB WL10 VDD VSS bitcell
XCELL11 BL BLB WL11 VDD VSS bitcell
XCELL12 BL BLB WL12 VDD VSS bitcell
XCELL13 BL BLB WL13 VDD VSS bitcell
XCELL14 BL BLB WL14 VDD VSS bitcell
XCELL15 BL BLB WL15 VDD VSS bitcell

* periphery
XPRE BL BLB PRE_N PRE VCLAMP VDD precharge
XWD BL BLB DL WDE VDD VSS write_driver
XSENSE BL BLB BL BLB IN INB SE SE_N VCLAMP VBN VBP VBC VDD VSS sense_stage
XLATCH IN INB SAE Q VDD VSS sense_latch

* wire estimates
* Bitlines run 16 cells of 2.6 um plus 20 um of periphery on Metal2 at about
* 0.2 fF/um, split between the far end and the sense end.
CBL_FAR BL VSS 6f
CBL_NEAR BL VSS 6f
CBLB_FAR BLB VSS 6f
CBLB_NEAR BLB VSS 6f
CIN IN VSS 1f
CINB INB VSS 1f

* Share of each horizontal line over one 6 um column
CW_PRE_N PRE_N VSS 1.2f
CW_PRE PRE VSS 1.2f
CW_WDE WDE VSS 1.2f
CW_SE SE VSS 1.2f
CW_SE_N SE_N VSS 1.2f
CW_SAE SAE VSS 1.2f
CW_VCLAMP VCLAMP VSS 1.2f
CW_VBN VBN VSS 1.2f
CW_VBP VBP VSS 1.2f
CW_VBC VBC VSS 1.2f
CW_WL0 WL0 VSS 0.6f
CW_WL1 WL1 VSS 0.6f
CW_WL2 WL2 VSS 0.6f
CW_WL3 WL3 VSS 0.6f
CW_WL4 WL4 VSS 0.6f
CW_WL5 WL5 VSS 0.6f
CW_WL6 WL6 VSS 0.6f
CW_WL7 WL7 VSS 0.6f
CW_WL8 WL8 VSS 0.6f
CW_WL9 WL9 VSS 0.6f
CW_WL10 WL10 VSS 0.6f
CW_WL11 WL11 VSS 0.6f
CW_WL12 WL12 VSS 0.6f
CW_WL13 WL13 VSS 0.6f
CW_WL14 WL14 VSS 0.6f
CW_WL15 WL15 VSS 0.6f
CW_DL DL VSS 2f

.ends column
