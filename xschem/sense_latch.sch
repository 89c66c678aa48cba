v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {local enable timing} 0 -720 0 0 0.4 0.4 {}
T {regenerative pair} 0 -120 0 0 0.4 0.4 {}
T {set, reset and output latch} 0 480 0 0 0.4 0.4 {}
T {While SAE is low MEQ ties the pair's drains together, so the pair sinks both mirror currents about as two diodes; at ss it still leans up to 0.3 V toward the larger current before SAE. SAE opens MEQ at once and enables SET and RESET two gate delays later. At the end of a read SET and RESET are blocked one gate after SAE falls and MEQ closes two gates after that, so the output latch never sees the pair on its way back to balance.} 0 -820 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l1 lab=SAE}
C {lab_pin.sym} 20 -530 0 0 {name=l2 lab=S1}
C {lab_pin.sym} 20 -470 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=MI1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -640 0 0 {name=l5 lab=SAE}
C {lab_pin.sym} 20 -670 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 -610 0 0 {name=l7 lab=S1}
C {lab_pin.sym} 20 -640 0 0 {name=l8 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l9 lab=S1}
C {lab_pin.sym} 220 -530 0 0 {name=l10 lab=S2}
C {lab_pin.sym} 220 -470 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -500 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -640 0 0 {name=MI2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -640 0 0 {name=l13 lab=S1}
C {lab_pin.sym} 220 -670 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 220 -610 0 0 {name=l15 lab=S2}
C {lab_pin.sym} 220 -640 0 0 {name=l16 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -640 0 0 {name=MGP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -640 0 0 {name=l17 lab=SAE}
C {lab_pin.sym} 420 -670 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 420 -610 0 0 {name=l19 lab=GN}
C {lab_pin.sym} 420 -640 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -640 0 0 {name=MGP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -640 0 0 {name=l21 lab=S2}
C {lab_pin.sym} 620 -670 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 620 -610 0 0 {name=l23 lab=GN}
C {lab_pin.sym} 620 -640 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=MGN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -500 0 0 {name=l25 lab=SAE}
C {lab_pin.sym} 420 -530 0 0 {name=l26 lab=GN}
C {lab_pin.sym} 420 -470 0 0 {name=l27 lab=GM}
C {lab_pin.sym} 420 -500 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=MGN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l29 lab=S2}
C {lab_pin.sym} 620 -530 0 0 {name=l30 lab=GM}
C {lab_pin.sym} 620 -470 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -500 0 0 {name=l32 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 -640 0 0 {name=MEP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -640 0 0 {name=l33 lab=S2}
C {lab_pin.sym} 820 -670 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 820 -610 0 0 {name=l35 lab=EM}
C {lab_pin.sym} 820 -640 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -640 0 0 {name=MEP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -640 0 0 {name=l37 lab=SAE}
C {lab_pin.sym} 1020 -670 0 0 {name=l38 lab=EM}
C {lab_pin.sym} 1020 -610 0 0 {name=l39 lab=EQ}
C {lab_pin.sym} 1020 -640 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=MEN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -500 0 0 {name=l41 lab=SAE}
C {lab_pin.sym} 820 -530 0 0 {name=l42 lab=EQ}
C {lab_pin.sym} 820 -470 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 820 -500 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -500 0 0 {name=MEN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -500 0 0 {name=l45 lab=S2}
C {lab_pin.sym} 1020 -530 0 0 {name=l46 lab=EQ}
C {lab_pin.sym} 1020 -470 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 -500 0 0 {name=l48 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MEQ l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {equaliser: 4 um, as its gate sees only 0.4 to 0.6 V; at 1 um the pair leaned 0.4 V before SAE at ss and the tie moved to 1.5 cell currents} 40 60 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 100 0 0 {name=l49 lab=EQ}
C {lab_pin.sym} 20 70 0 0 {name=l50 lab=IN}
C {lab_pin.sym} 20 130 0 0 {name=l51 lab=INB}
C {lab_pin.sym} 20 100 0 0 {name=l52 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNA l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS pair: sets the current offset, so long and wide} 240 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 100 0 0 {name=l53 lab=INB}
C {lab_pin.sym} 220 70 0 0 {name=l54 lab=IN}
C {lab_pin.sym} 220 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNB l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l57 lab=IN}
C {lab_pin.sym} 420 70 0 0 {name=l58 lab=INB}
C {lab_pin.sym} 420 130 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l60 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS pair: full swing once SAE is high} 240 -100 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 -60 0 0 {name=l61 lab=INB}
C {lab_pin.sym} 220 -90 0 0 {name=l62 lab=PS}
C {lab_pin.sym} 220 -30 0 0 {name=l63 lab=IN}
C {lab_pin.sym} 220 -60 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=l65 lab=IN}
C {lab_pin.sym} 420 -90 0 0 {name=l66 lab=PS}
C {lab_pin.sym} 420 -30 0 0 {name=l67 lab=INB}
C {lab_pin.sym} 420 -60 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MPH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -60 0 0 {name=l69 lab=S1}
C {lab_pin.sym} 620 -90 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 620 -30 0 0 {name=l71 lab=PS}
C {lab_pin.sym} 620 -60 0 0 {name=l72 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MSP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {SET and RESET: weak series PMOS keep the threshold below the balanced pair} 40 260 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 300 0 0 {name=l73 lab=GN}
C {lab_pin.sym} 20 270 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 20 330 0 0 {name=l75 lab=SM}
C {lab_pin.sym} 20 300 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=MSP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 420 0 0 {name=l77 lab=IN}
C {lab_pin.sym} 20 390 0 0 {name=l78 lab=SM}
C {lab_pin.sym} 20 450 0 0 {name=l79 lab=SET}
C {lab_pin.sym} 20 420 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=MSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 420 0 0 {name=l81 lab=IN}
C {lab_pin.sym} 220 390 0 0 {name=l82 lab=SET}
C {lab_pin.sym} 220 450 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 220 420 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 420 0 0 {name=l85 lab=GN}
C {lab_pin.sym} 420 390 0 0 {name=l86 lab=SET}
C {lab_pin.sym} 420 450 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 420 420 0 0 {name=l88 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MRP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l89 lab=GN}
C {lab_pin.sym} 620 270 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 620 330 0 0 {name=l91 lab=RM}
C {lab_pin.sym} 620 300 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 420 0 0 {name=MRP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 420 0 0 {name=l93 lab=INB}
C {lab_pin.sym} 620 390 0 0 {name=l94 lab=RM}
C {lab_pin.sym} 620 450 0 0 {name=l95 lab=RST}
C {lab_pin.sym} 620 420 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 420 0 0 {name=MRN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 420 0 0 {name=l97 lab=INB}
C {lab_pin.sym} 820 390 0 0 {name=l98 lab=RST}
C {lab_pin.sym} 820 450 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 820 420 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 420 0 0 {name=MRN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 420 0 0 {name=l101 lab=GN}
C {lab_pin.sym} 1020 390 0 0 {name=l102 lab=RST}
C {lab_pin.sym} 1020 450 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1020 420 0 0 {name=l104 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MQP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l105 lab=RST}
C {lab_pin.sym} 20 570 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l107 lab=QM}
C {lab_pin.sym} 20 600 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MQP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l109 lab=QOB}
C {lab_pin.sym} 20 690 0 0 {name=l110 lab=QM}
C {lab_pin.sym} 20 750 0 0 {name=l111 lab=QO}
C {lab_pin.sym} 20 720 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=MQN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 720 0 0 {name=l113 lab=RST}
C {lab_pin.sym} 220 690 0 0 {name=l114 lab=QO}
C {lab_pin.sym} 220 750 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 220 720 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=MQN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 720 0 0 {name=l117 lab=QOB}
C {lab_pin.sym} 420 690 0 0 {name=l118 lab=QO}
C {lab_pin.sym} 420 750 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 420 720 0 0 {name=l120 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MQP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l121 lab=SET}
C {lab_pin.sym} 620 570 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 620 630 0 0 {name=l123 lab=QBM}
C {lab_pin.sym} 620 600 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 720 0 0 {name=MQP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 720 0 0 {name=l125 lab=QO}
C {lab_pin.sym} 620 690 0 0 {name=l126 lab=QBM}
C {lab_pin.sym} 620 750 0 0 {name=l127 lab=QOB}
C {lab_pin.sym} 620 720 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 720 0 0 {name=MQN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 720 0 0 {name=l129 lab=SET}
C {lab_pin.sym} 820 690 0 0 {name=l130 lab=QOB}
C {lab_pin.sym} 820 750 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 820 720 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 720 0 0 {name=MQN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 720 0 0 {name=l133 lab=QO}
C {lab_pin.sym} 1020 690 0 0 {name=l134 lab=QOB}
C {lab_pin.sym} 1020 750 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1020 720 0 0 {name=l136 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MOP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Q driver: a kit gate and 10 fF of wire} 1240 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1180 600 0 0 {name=l137 lab=QOB}
C {lab_pin.sym} 1220 570 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 1220 630 0 0 {name=l139 lab=Q}
C {lab_pin.sym} 1220 600 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MON l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 720 0 0 {name=l141 lab=QOB}
C {lab_pin.sym} 1220 690 0 0 {name=l142 lab=Q}
C {lab_pin.sym} 1220 750 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1220 720 0 0 {name=l144 lab=VSS}

C {iopin.sym} 1500 -600 0 0 {name=p1 lab=IN}
C {iopin.sym} 1500 -580 0 0 {name=p2 lab=INB}
C {iopin.sym} 1500 -560 0 0 {name=p3 lab=SAE}
C {iopin.sym} 1500 -540 0 0 {name=p4 lab=Q}
C {iopin.sym} 1500 -520 0 0 {name=p5 lab=VDD}
C {iopin.sym} 1500 -500 0 0 {name=p6 lab=VSS}
