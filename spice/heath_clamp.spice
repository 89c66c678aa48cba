* heath-clamp: 256-bit 6T SRAM macro, 16 words of 16 bits

.subckt heath_clamp CLK CS WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VCLAMP IBN VDD VSS

XCONTROL CLK CS WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ AL0 AL1 AL2 AL3
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ WLEN PRE_N PRE SE SE_N SAE SAE_N WDE RESTORE RESTORE_N VDD VSS control

XDECODER AL0 AL1 AL2 AL3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBWP IBN VDD VSS row_decoder

* IBN is the diode's gate, VBN
XBIAS IBN VBP VBC VBWP VCLAMP RESTORE RESTORE_N VDD VSS bias

XCOL0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N PRE WDE DL0 SE SE_N SAE VCLAMP IBN VBP VBC Q0 VDD VSS column
XCOL1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N PRE WDE DL1 SE SE_N SAE VCLAMP IBN VBP VBC Q1 VDD VSS column
XCOL2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N PRE WDE DL2 SE SE_N SAE VCLAMP IBN VBP VBC Q2 VDD VSS column
XCOL3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N PRE WDE DL3 SE SE_N SAE VCLAMP IBN VBP VBC Q3 VDD VSS column
XCOL4 BL4 BLB4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N PRE WDE DL4 SE SE_N SAE VCLAMP IBN VBP VBC Q4 VDD VSS column
XCOL5 BL5 BLB5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N PRE WDE DL5 SE SE_N SAE VCLAMP IBN VBP VBC Q5 VDD VSS column
XCOL6 BL6 BLB6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N PRE WDE DL6 SE SE_N SAE VCLAMP IBN VBP VBC Q6 VDD VSS column
XCOL7 BL7 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N PRE WDE DL7 SE SE_N SAE VCLAMP IBN VBP VBC Q7 VDD VSS column
XCOL8 BL8 BLB8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N PRE WDE DL8 SE SE_N SAE VCLAMP IBN VBP VBC Q8 VDD VSS column
XCOL9 BL9 BLB9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N PRE WDE DL9 SE SE_N SAE VCLAMP IBN VBP VBC Q9 VDD VSS column
XCOL10 BL10 BLB10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N PRE WDE DL10 SE SE_N SAE VCLAMP IBN VBP VBC Q10 VDD VSS column
XCOL11 BL11 BLB11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N PRE WDE DL11 SE SE_N SAE VCLAMP IBN VBP VBC Q11 VDD VSS column
XCOL12 BL12 BLB12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N PRE WDE DL12 SE SE_N SAE VCLAMP IBN VBP VBC Q12 VDD VSS column
XCOL13 BL13 BLB13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N PRE WDE DL13 SE SE_N SAE VCLAMP IBN VBP VBC Q13 VDD VSS column
XCOL14 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N PRE WDE DL14 SE SE_N SAE VCLAMP IBN VBP VBC Q14 VDD VSS column
XCOL15 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N PRE WDE DL15 SE SE_N SAE VCLAMP IBN VBP VBC Q15 VDD VSS column

* control lines from the control block to the first column
CW_SE SE VSS 5f
CW_SE_N SE_N VSS 5f
CW_PRE_N PRE_N VSS 5f
CW_PRE PRE VSS 5f
CW_SAE SAE VSS 5f
CW_WDE WDE VSS 5f

.ends heath_clamp
