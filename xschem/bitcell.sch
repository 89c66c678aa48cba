v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {6T bitcell, one sizing for every row} -240 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {access: minimum width, >= 15 uA at ss with the bitline at the clamp level} -380 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -30 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=WL}
C {lab_pin.sym} -180 30 0 0 {name=l3 lab=Q}
C {lab_pin.sym} -180 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {access: matches M1} 240 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=BLB}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=WL}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=QB}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 120 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down: read SNM and the ff/ss current spread} -300 170 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 90 0 0 {name=l9 lab=Q}
C {lab_pin.sym} -80 120 0 0 {name=l10 lab=QB}
C {lab_pin.sym} -40 150 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -40 120 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 120 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down: matches M3} 100 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 90 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 40 120 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 80 150 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 80 120 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -120 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up: minimum, weaker than the access for writes} -330 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 -150 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -80 -120 0 0 {name=l18 lab=QB}
C {lab_pin.sym} -40 -90 0 0 {name=l19 lab=Q}
C {lab_pin.sym} -40 -120 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -120 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up: matches M5} 100 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -150 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 40 -120 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 80 -90 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 80 -120 0 0 {name=l24 lab=VDD}
C {iopin.sym} 400 -100 0 0 {name=p1 lab=BL}
C {iopin.sym} 400 -80 0 0 {name=p2 lab=BLB}
C {iopin.sym} 400 -60 0 0 {name=p3 lab=WL}
C {iopin.sym} 400 -40 0 0 {name=p4 lab=VDD}
C {iopin.sym} 400 -20 0 0 {name=p5 lab=VSS}
