* heath-clamp bias: IBN diode, VBP and VBC replicas, decoupling

.subckt bias VBN VBP VBC VBWP VCLAMP RESTORE RESTORE_N VDD VSS

* IBN diode, 10 uA from the SoC
XDIODE VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* VBP: the gate of a feed that carries one bleed with its drain at the clamp
* level. The cascode takes its gate from VBC, so at the bleed current it holds
* the replica's drain within about 10 mV below VCLAMP (VBC is set at 30 uA),
* and the replica's gate is VBP. The switch is
* half the feed switch, since it carries one current where that carries two.
XVBP_SW VBP_S VSS VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XVBP_F VBP_D VBP VBP_S VDD sg13_lv_pmos w=16u l=0.26u ng=4
XVBP_C VBP VBC VBP_D VDD sg13_lv_pmos w=8u l=0.13u ng=2
XVBP_N VBP VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=1

* VBP restore: eight replicas, on for a few ns after each read
* Parking the cell-side feed gates at the end of a read pulls VBP down by
* about 80 mV with sixteen columns, which the lone replica takes several
* cycles to undo. The sink is switched at its drain, so the pulse does not kick VBN.
XRST_SW RST_S RESTORE_N VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8
XRST_F RST_D VBP RST_S VDD sg13_lv_pmos w=128u l=0.26u ng=32
XRST_C VBP VBC RST_D VDD sg13_lv_pmos w=64u l=0.13u ng=16
XRST_NS VBP RESTORE RST_N VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRST_N RST_N VBN VSS VSS sg13_lv_nmos w=64u l=2u ng=8

* VBC: diode PMOS matched to the cascode, from VCLAMP, so a cascode at 30 uA,
* between the bleed and the cell current, puts its source at the clamp level
XVBC_P VBC VBC VCLAMP VDD sg13_lv_pmos w=8u l=0.13u ng=2
XVBC_N VBC VBN VSS VSS sg13_lv_nmos w=6u l=1u ng=1

* VBWP: word-line rise sources, one IBN current in a diode. Its decoupling
* goes to VSS and outweighs the 16 source gates, so VBWP starts low at
* power-up and the diode pulls it up within a few ns; coupled to VDD it rose
* with the supply and the 10 uA took over 30 ns to bring it down.
XVBWP_P VBWP VBWP VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XVBWP_N VBWP VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1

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
XDC_WP1 VSS VBWP VSS VSS sg13_lv_nmos w=10u l=10u ng=1
XDC_WP2 VSS VBWP VSS VSS sg13_lv_nmos w=10u l=10u ng=1

.ends bias
