v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bitline precharge and equaliser to VCLAMP, on while PRE_N is low} -260 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch: restores a written line within 1.5 ns at ss} -380 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -30 0 0 {name=l1 lab=VCLAMP}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} -180 30 0 0 {name=l3 lab=BL}
C {lab_pin.sym} -180 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch: matches M1} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VCLAMP}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=PRE_N}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=BLB}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equaliser: minimum, restore depends on the switches} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 90 0 0 {name=l9 lab=BL}
C {lab_pin.sym} -20 120 0 0 {name=l10 lab=PRE_N}
C {lab_pin.sym} 20 150 0 0 {name=l11 lab=BLB}
C {lab_pin.sym} 20 120 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 240 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy: half of M1 plus M3, rounded up so any residual kick is downward} -420 280 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 210 0 0 {name=l13 lab=BL}
C {lab_pin.sym} -220 240 0 0 {name=l14 lab=PRE}
C {lab_pin.sym} -180 270 0 0 {name=l15 lab=BL}
C {lab_pin.sym} -180 240 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy: matches M4} 240 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 210 0 0 {name=l17 lab=BLB}
C {lab_pin.sym} 180 240 0 0 {name=l18 lab=PRE}
C {lab_pin.sym} 220 270 0 0 {name=l19 lab=BLB}
C {lab_pin.sym} 220 240 0 0 {name=l20 lab=VDD}
T {Stiff hold of both lines on the same gates: it takes the start and the end of a read off the 1 um switches} -260 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 480 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold: six times M1, about 0.75 kohm at ss, so a start or end transient of 50 uA moves the line under 40 mV} -460 520 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 450 0 0 {name=l21 lab=VCLAMP}
C {lab_pin.sym} -220 480 0 0 {name=l22 lab=PRE_N}
C {lab_pin.sym} -180 510 0 0 {name=l23 lab=BL}
C {lab_pin.sym} -180 480 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=M7 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold: matches M6} 240 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 450 0 0 {name=l25 lab=VCLAMP}
C {lab_pin.sym} 180 480 0 0 {name=l26 lab=PRE_N}
C {lab_pin.sym} 220 510 0 0 {name=l27 lab=BLB}
C {lab_pin.sym} 220 480 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 640 0 0 {name=M8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy: half of M6, takes back its channel charge at both edges} -460 680 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 610 0 0 {name=l29 lab=BL}
C {lab_pin.sym} -220 640 0 0 {name=l30 lab=PRE}
C {lab_pin.sym} -180 670 0 0 {name=l31 lab=BL}
C {lab_pin.sym} -180 640 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 640 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy: matches M8} 240 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 610 0 0 {name=l33 lab=BLB}
C {lab_pin.sym} 180 640 0 0 {name=l34 lab=PRE}
C {lab_pin.sym} 220 670 0 0 {name=l35 lab=BLB}
C {lab_pin.sym} 220 640 0 0 {name=l36 lab=VDD}
C {iopin.sym} 400 -100 0 0 {name=p1 lab=BL}
C {iopin.sym} 400 -80 0 0 {name=p2 lab=BLB}
C {iopin.sym} 400 -60 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} 400 -40 0 0 {name=p4 lab=PRE}
C {iopin.sym} 400 -20 0 0 {name=p5 lab=VCLAMP}
C {iopin.sym} 400 0 0 0 {name=p6 lab=VDD}
