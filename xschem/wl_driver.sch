v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {word-line driver, WL = PA.PB} 0 -380 0 0 0.4 0.4 {}
T {PB takes the gated high predecode line, so its device sits next to the output} 0 -330 0 0 0.25 0.25 {}

T {NAND2} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=l1 lab=PA}
C {lab_pin.sym} 20 -190 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -160 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -130 0 1 {name=l4 lab=WL_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-ups: WL fall within the rise time, small load on the predecode lines} 0 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -160 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 220 -190 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -160 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -130 0 1 {name=l8 lab=WL_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack: fast fall of WL_N, the rising word line waits on it} 60 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 40 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 20 10 0 1 {name=l10 lab=WL_N}
C {lab_pin.sym} 20 40 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 70 0 1 {name=l12 lab=STACK}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=MN1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 190 0 0 {name=l13 lab=PA}
C {lab_pin.sym} 20 160 0 1 {name=l14 lab=STACK}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l16 lab=VSS}

T {word-line inverter} 450 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -160 0 0 {name=MOP l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {32 access gates and 12 fF: WL at 50 % 0.10 ns after PB at ss} 510 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 430 -160 0 0 {name=l17 lab=WL_N}
C {lab_pin.sym} 470 -190 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 470 -160 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 470 -130 0 1 {name=l20 lab=WL}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 40 0 0 {name=MON l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fall: WL below 0.3 V soon after its 50 % point} 510 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 430 40 0 0 {name=l21 lab=WL_N}
C {lab_pin.sym} 470 10 0 1 {name=l22 lab=WL}
C {lab_pin.sym} 470 40 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 470 70 0 1 {name=l24 lab=VSS}

C {iopin.sym} 900 -160 0 0 {name=p1 lab=PA}
C {iopin.sym} 900 -140 0 0 {name=p2 lab=PB}
C {iopin.sym} 900 -120 0 0 {name=p3 lab=WL}
C {iopin.sym} 900 -100 0 0 {name=p4 lab=VDD}
C {iopin.sym} 900 -80 0 0 {name=p5 lab=VSS}
