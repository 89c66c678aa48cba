* heath-clamp bias: IBN diode, VBP and VBC replicas, decoupling

.subckt bias VBN VBP VBC VCLAMP VDD VSS

* IBN diode, 10 uA from the SoC
XDIODE VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* VBP: diode PMOS matched to the feed, carrying one bleed current
XVBP_P VBP VBP VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XVBP_N VBP VBN VSS VSS sg13_lv_nmos w=3u l=1u ng=1

* VBC: diode PMOS matched to the cascode, from VCLAMP, so a cascode at the
* bleed current puts its source at the clamp level
XVBC_P VBC VBC VCLAMP VDD sg13_lv_pmos w=4u l=0.13u ng=2
XVBC_N VBC VBN VSS VSS sg13_lv_nmos w=3u l=1u ng=1

* decoupling, 5 pF or more on VCLAMP and VBN
* 1.1 pF for each 100 um2 gate at the 0.45 V of VBN, 1.24 pF at VCLAMP
XDC_CL1 VSS VCLAMP VSS VSS sg13_lv_nmos w=10u l=10u ng=1
XDC_CL2 VSS VCLAMP VSS VSS sg13_lv_nmos w=10u l=10u ng=1
XDC_CL3 VSS VCLAMP VSS VSS sg13_lv_nmos w=10u l=10u ng=1
XDC_CL4 VSS VCLAMP VSS VSS sg13_lv_nmos w=10u l=10u ng=1
XDC_CL5 VSS VCLAMP VSS VSS sg13_lv_nmos w=10u l=10u ng=1
XDC_BN1 VSS VBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
XDC_BN2 VSS VBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
XDC_BN3 VSS VBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
XDC_BN4 VSS VBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
XDC_BN5 VSS VBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
XDC_BP1 VDD VBP VDD VDD sg13_lv_pmos w=5u l=5u ng=1
XDC_BC1 VSS VBC VSS VSS sg13_lv_nmos w=5u l=5u ng=1

.ends bias
