v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {word-line driver, WL = PA.PB} 0 -380 0 0 0.4 0.4 {}
T {PB takes the gated high predecode line, so its device sits next to the output} 0 -330 0 0 0.25 0.25 {}
T {The word line rises and falls at a fixed current from the IBN reference, so its slope is about the same at every corner and the clamp loops can follow the cell current as it comes and goes. MOK holds the line low while IBN is off in standby.} 0 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-ups: small load on the predecode lines} 40 -200 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 -160 0 0 {name=l1 lab=PA}
C {lab_pin.sym} 20 -190 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=WL_N}
C {lab_pin.sym} 20 -160 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -160 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 220 -190 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -130 0 0 {name=l7 lab=WL_N}
C {lab_pin.sym} 220 -160 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack: fast fall of WL_N, the rising word line waits on it} 40 0 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 40 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 20 10 0 0 {name=l10 lab=WL_N}
C {lab_pin.sym} 20 70 0 0 {name=l11 lab=STACK}
C {lab_pin.sym} 20 40 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=MN1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 190 0 0 {name=l13 lab=PA}
C {lab_pin.sym} 20 160 0 0 {name=l14 lab=STACK}
C {lab_pin.sym} 20 220 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 190 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -300 0 0 {name=MSP l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {rise source: eight times the VBWP diode, about 80 uA, WL up in about 0.5 ns} 490 -340 0 0 0.15 0.15 {}
C {lab_pin.sym} 430 -300 0 0 {name=l17 lab=VBWP}
C {lab_pin.sym} 470 -330 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 470 -270 0 0 {name=l19 lab=WLS}
C {lab_pin.sym} 470 -300 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -160 0 0 {name=MOP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch: a few tens of mV at the source current} 490 -200 0 0 0.15 0.15 {}
C {lab_pin.sym} 430 -160 0 0 {name=l21 lab=WL_N}
C {lab_pin.sym} 470 -190 0 0 {name=l22 lab=WLS}
C {lab_pin.sym} 470 -130 0 0 {name=l23 lab=WL}
C {lab_pin.sym} 470 -160 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 40 0 0 {name=MON l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 40 0 0 {name=l25 lab=WL_N}
C {lab_pin.sym} 470 10 0 0 {name=l26 lab=WL}
C {lab_pin.sym} 470 70 0 0 {name=l27 lab=WLF}
C {lab_pin.sym} 470 40 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 190 0 0 {name=MSN l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fall source: eight times the IBN diode, about 80 uA} 490 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 430 190 0 0 {name=l29 lab=VBN}
C {lab_pin.sym} 470 160 0 0 {name=l30 lab=WLF}
C {lab_pin.sym} 470 220 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 470 190 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 40 0 0 {name=MOK l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper: holds WL low with the sources off} 690 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 630 40 0 0 {name=l33 lab=WL_N}
C {lab_pin.sym} 670 10 0 0 {name=l34 lab=WL}
C {lab_pin.sym} 670 70 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 670 40 0 0 {name=l36 lab=VSS}
C {iopin.sym} 900 -600 0 0 {name=p1 lab=PA}
C {iopin.sym} 900 -580 0 0 {name=p2 lab=PB}
C {iopin.sym} 900 -560 0 0 {name=p3 lab=WL}
C {iopin.sym} 900 -540 0 0 {name=p4 lab=VBWP}
C {iopin.sym} 900 -520 0 0 {name=p5 lab=VBN}
C {iopin.sym} 900 -500 0 0 {name=p6 lab=VDD}
C {iopin.sym} 900 -480 0 0 {name=p7 lab=VSS}
