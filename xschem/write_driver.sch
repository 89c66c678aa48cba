v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Write driver, pulls BLB low for DL = 1 and BL low for DL = 0 while WDE is high} -360 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -60 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {data inverter: minimum, settles before WDE} -520 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -320 -60 0 0 {name=l2 lab=DL}
C {lab_pin.sym} -280 -30 0 0 {name=l3 lab=DL_N}
C {lab_pin.sym} -280 -60 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 60 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {data inverter: minimum} -520 90 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 30 0 0 {name=l5 lab=DL_N}
C {lab_pin.sym} -320 60 0 0 {name=l6 lab=DL}
C {lab_pin.sym} -280 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -280 60 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable: BL below 10 % of VDD 0.3 ns after WDE at ss} -240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -30 0 0 {name=l9 lab=BL}
C {lab_pin.sym} -120 0 0 0 {name=l10 lab=WDE}
C {lab_pin.sym} -80 30 0 0 {name=l11 lab=BL_PULL}
C {lab_pin.sym} -80 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {data: matches M3} -240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 70 0 0 {name=l13 lab=BL_PULL}
C {lab_pin.sym} -120 100 0 0 {name=l14 lab=DL_N}
C {lab_pin.sym} -80 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -80 100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable: matches M3} 140 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 0 {name=l17 lab=BLB}
C {lab_pin.sym} 80 0 0 0 {name=l18 lab=WDE}
C {lab_pin.sym} 120 30 0 0 {name=l19 lab=BLB_PULL}
C {lab_pin.sym} 120 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {data: matches M3} 140 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 70 0 0 {name=l21 lab=BLB_PULL}
C {lab_pin.sym} 80 100 0 0 {name=l22 lab=DL}
C {lab_pin.sym} 120 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l24 lab=VSS}
C {iopin.sym} 400 -100 0 0 {name=p1 lab=BL}
C {iopin.sym} 400 -80 0 0 {name=p2 lab=BLB}
C {iopin.sym} 400 -60 0 0 {name=p3 lab=DL}
C {iopin.sym} 400 -40 0 0 {name=p4 lab=WDE}
C {iopin.sym} 400 -20 0 0 {name=p5 lab=VDD}
C {iopin.sym} 400 0 0 0 {name=p6 lab=VSS}
