v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {2-to-4 predecoder, P(2B+A) = EN and (B,A)} 0 -480 0 0 0.4 0.4 {}
T {EN sits at the top of each NAND3 stack because in the gated copy it is the last input to arrive} 0 -430 0 0 0.25 0.25 {}

T {complements of A and B} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complement: two NAND3 inputs, off the critical path} 60 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l4 lab=A_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {balanced against the 2u pull-up} 60 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=A_N}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=MBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complement: two NAND3 inputs, off the critical path} 310 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 230 -200 0 0 {name=l9 lab=B}
C {lab_pin.sym} 270 -230 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 270 -200 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 270 -170 0 1 {name=l12 lab=B_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {balanced against the 2u pull-up} 310 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 230 0 0 0 {name=l13 lab=B}
C {lab_pin.sym} 270 -30 0 1 {name=l14 lab=B_N}
C {lab_pin.sym} 270 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 270 30 0 1 {name=l16 lab=VSS}

T {P0 = EN.B_N.A_N} 600 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M0P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l17 lab=A_N}
C {lab_pin.sym} 620 -230 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 620 -200 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l20 lab=P0_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M0P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l21 lab=B_N}
C {lab_pin.sym} 820 -230 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 820 -200 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 820 -170 0 1 {name=l24 lab=P0_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M0P3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-ups: line off within 0.2 ns of EN falling at ss} 600 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -200 0 0 {name=l25 lab=EN}
C {lab_pin.sym} 1020 -230 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1020 -170 0 1 {name=l28 lab=P0_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M0N3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of three: line on about 0.15 ns after EN at ss} 660 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l29 lab=EN}
C {lab_pin.sym} 620 -30 0 1 {name=l30 lab=P0_N}
C {lab_pin.sym} 620 0 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l32 lab=P0_S1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M0N2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l33 lab=B_N}
C {lab_pin.sym} 620 120 0 1 {name=l34 lab=P0_S1}
C {lab_pin.sym} 620 150 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 180 0 1 {name=l36 lab=P0_S2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M0N1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l37 lab=A_N}
C {lab_pin.sym} 620 270 0 1 {name=l38 lab=P0_S2}
C {lab_pin.sym} 620 300 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 330 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M0OP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four wl_driver inputs and 10 fF of line, 80 ps edge at ss} 1260 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -200 0 0 {name=l41 lab=P0_N}
C {lab_pin.sym} 1220 -230 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1220 -200 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 -170 0 1 {name=l44 lab=P0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M0ON l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {falling edge matched to the rise} 1260 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l45 lab=P0_N}
C {lab_pin.sym} 1220 -30 0 1 {name=l46 lab=P0}
C {lab_pin.sym} 1220 0 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 30 0 1 {name=l48 lab=VSS}

T {P1 = EN.B_N.A} 1500 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=M1P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l49 lab=A}
C {lab_pin.sym} 1520 -230 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1520 -200 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1520 -170 0 1 {name=l52 lab=P1_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=M1P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -200 0 0 {name=l53 lab=B_N}
C {lab_pin.sym} 1720 -230 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1720 -200 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1720 -170 0 1 {name=l56 lab=P1_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=M1P3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-ups as in P0} 1500 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 -200 0 0 {name=l57 lab=EN}
C {lab_pin.sym} 1920 -230 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1920 -200 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1920 -170 0 1 {name=l60 lab=P1_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M1N3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack as in P0} 1560 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 0 0 0 {name=l61 lab=EN}
C {lab_pin.sym} 1520 -30 0 1 {name=l62 lab=P1_N}
C {lab_pin.sym} 1520 0 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 30 0 1 {name=l64 lab=P1_S1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=M1N2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l65 lab=B_N}
C {lab_pin.sym} 1520 120 0 1 {name=l66 lab=P1_S1}
C {lab_pin.sym} 1520 150 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 180 0 1 {name=l68 lab=P1_S2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M1N1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l69 lab=A}
C {lab_pin.sym} 1520 270 0 1 {name=l70 lab=P1_S2}
C {lab_pin.sym} 1520 300 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 330 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=M1OP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output inverter as in P0} 2160 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 -200 0 0 {name=l73 lab=P1_N}
C {lab_pin.sym} 2120 -230 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 2120 -200 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2120 -170 0 1 {name=l76 lab=P1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M1ON l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l77 lab=P1_N}
C {lab_pin.sym} 2120 -30 0 1 {name=l78 lab=P1}
C {lab_pin.sym} 2120 0 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2120 30 0 1 {name=l80 lab=VSS}

T {P2 = EN.B.A_N} 2400 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=M2P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -200 0 0 {name=l81 lab=A_N}
C {lab_pin.sym} 2420 -230 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 2420 -200 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2420 -170 0 1 {name=l84 lab=P2_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=M2P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -200 0 0 {name=l85 lab=B}
C {lab_pin.sym} 2620 -230 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 2620 -200 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2620 -170 0 1 {name=l88 lab=P2_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=M2P3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-ups as in P0} 2400 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 -200 0 0 {name=l89 lab=EN}
C {lab_pin.sym} 2820 -230 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 2820 -200 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2820 -170 0 1 {name=l92 lab=P2_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M2N3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack as in P0} 2460 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 0 0 0 {name=l93 lab=EN}
C {lab_pin.sym} 2420 -30 0 1 {name=l94 lab=P2_N}
C {lab_pin.sym} 2420 0 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2420 30 0 1 {name=l96 lab=P2_S1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 150 0 0 {name=M2N2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 150 0 0 {name=l97 lab=B}
C {lab_pin.sym} 2420 120 0 1 {name=l98 lab=P2_S1}
C {lab_pin.sym} 2420 150 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2420 180 0 1 {name=l100 lab=P2_S2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M2N1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l101 lab=A_N}
C {lab_pin.sym} 2420 270 0 1 {name=l102 lab=P2_S2}
C {lab_pin.sym} 2420 300 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2420 330 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=M2OP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output inverter as in P0} 3060 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2980 -200 0 0 {name=l105 lab=P2_N}
C {lab_pin.sym} 3020 -230 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 3020 -200 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 3020 -170 0 1 {name=l108 lab=P2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M2ON l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l109 lab=P2_N}
C {lab_pin.sym} 3020 -30 0 1 {name=l110 lab=P2}
C {lab_pin.sym} 3020 0 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 3020 30 0 1 {name=l112 lab=VSS}

T {P3 = EN.B.A} 3300 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -200 0 0 {name=M3P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -200 0 0 {name=l113 lab=A}
C {lab_pin.sym} 3320 -230 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 3320 -200 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 3320 -170 0 1 {name=l116 lab=P3_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -200 0 0 {name=M3P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -200 0 0 {name=l117 lab=B}
C {lab_pin.sym} 3520 -230 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 3520 -200 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 3520 -170 0 1 {name=l120 lab=P3_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -200 0 0 {name=M3P3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-ups as in P0} 3300 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 3680 -200 0 0 {name=l121 lab=EN}
C {lab_pin.sym} 3720 -230 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 3720 -200 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 3720 -170 0 1 {name=l124 lab=P3_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 0 0 0 {name=M3N3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack as in P0} 3360 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 3280 0 0 0 {name=l125 lab=EN}
C {lab_pin.sym} 3320 -30 0 1 {name=l126 lab=P3_N}
C {lab_pin.sym} 3320 0 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 3320 30 0 1 {name=l128 lab=P3_S1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 150 0 0 {name=M3N2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 150 0 0 {name=l129 lab=B}
C {lab_pin.sym} 3320 120 0 1 {name=l130 lab=P3_S1}
C {lab_pin.sym} 3320 150 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 3320 180 0 1 {name=l132 lab=P3_S2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 300 0 0 {name=M3N1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 300 0 0 {name=l133 lab=A}
C {lab_pin.sym} 3320 270 0 1 {name=l134 lab=P3_S2}
C {lab_pin.sym} 3320 300 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 3320 330 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -200 0 0 {name=M3OP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output inverter as in P0} 3960 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 3880 -200 0 0 {name=l137 lab=P3_N}
C {lab_pin.sym} 3920 -230 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 3920 -200 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 3920 -170 0 1 {name=l140 lab=P3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 0 0 0 {name=M3ON l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 0 0 0 {name=l141 lab=P3_N}
C {lab_pin.sym} 3920 -30 0 1 {name=l142 lab=P3}
C {lab_pin.sym} 3920 0 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 3920 30 0 1 {name=l144 lab=VSS}

C {iopin.sym} 4300 -200 0 0 {name=p1 lab=A}
C {iopin.sym} 4300 -180 0 0 {name=p2 lab=B}
C {iopin.sym} 4300 -160 0 0 {name=p3 lab=EN}
C {iopin.sym} 4300 -140 0 0 {name=p4 lab=P0}
C {iopin.sym} 4300 -120 0 0 {name=p5 lab=P1}
C {iopin.sym} 4300 -100 0 0 {name=p6 lab=P2}
C {iopin.sym} 4300 -80 0 0 {name=p7 lab=P3}
C {iopin.sym} 4300 -60 0 0 {name=p8 lab=VDD}
C {iopin.sym} 4300 -40 0 0 {name=p9 lab=VSS}
