* heath-clamp row decoder
.subckt row_decoder A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 VBWP VBN VDD VSS

* low predecoder, always enabled
xlow A0 A1 VDD PL0 PL1 PL2 PL3 VDD VSS predecoder

* high predecoder, gated by the word-line enable
xhigh A2 A3 WLEN PH0 PH1 PH2 PH3 VDD VSS predecoder

* predecode lines run the height of the 16 rows (about 70 um of Metal2)
cpl0 PL0 VSS 10f $ wire estimate
cpl1 PL1 VSS 10f $ wire estimate
cpl2 PL2 VSS 10f $ wire estimate
cpl3 PL3 VSS 10f $ wire estimate
cph0 PH0 VSS 10f $ wire estimate
cph1 PH1 VSS 10f $ wire estimate
cph2 PH2 VSS 10f $ wire estimate
cph3 PH3 VSS 10f $ wire estimate

* word-line drivers, WLi = PL(i mod 4).PH(i div 4)
xrow0 PL0 PH0 WL0 VBWP VBN VDD VSS wl_driver
xrow1 PL1 PH0 WL1 VBWP VBN VDD VSS wl_driver
xrow2 PL2 PH0 WL2 VBWP VBN VDD VSS wl_driver
xrow3 PL3 PH0 WL3 VBWP VBN VDD VSS wl_driver
xrow4 PL0 PH1 WL4 VBWP VBN VDD VSS wl_driver
xrow5 PL1 PH1 WL5 VBWP VBN VDD VSS wl_driver
xrow6 PL2 PH1 WL6 VBWP VBN VDD VSS wl_driver
xrow7 PL3 PH1 WL7 VBWP VBN VDD VSS wl_driver
xrow8 PL0 PH2 WL8 VBWP VBN VDD VSS wl_driver
xrow9 PL1 PH2 WL9 VBWP VBN VDD VSS wl_driver
xrow10 PL2 PH2 WL10 VBWP VBN VDD VSS wl_driver
xrow11 PL3 PH2 WL11 VBWP VBN VDD VSS wl_driver
xrow12 PL0 PH3 WL12 VBWP VBN VDD VSS wl_driver
xrow13 PL1 PH3 WL13 VBWP VBN VDD VSS wl_driver
xrow14 PL2 PH3 WL14 VBWP VBN VDD VSS wl_driver
xrow15 PL3 PH3 WL15 VBWP VBN VDD VSS wl_driver
.ends
