v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {local enable timing} 0 -720 0 0 0.4 0.4 {}
T {reset and regenerative pair} 0 -120 0 0 0.4 0.4 {}
T {output latch} 0 480 0 0 0.4 0.4 {}
T {Until SAE both inputs are held at VSS by MRS1 and MRS2 and tied together by MEQ, whose gates see the full supply, so nothing regenerates and the mirror currents only flow to ground. SAE releases the resets one gate later and the equaliser two gates after that; the mirror currents charge IN and INB and the NMOS pair decides; the PMOS pair joins four gates after that and the output latch samples one gate later still. At the end of a read the output latch closes and the PMOS pair drops before the inputs are reset.} 0 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {local timing gates: wide, since each drives tens of um of wire in the slice} 40 -680 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 -640 0 0 {name=l1 lab=SAE}
C {lab_pin.sym} 20 -670 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -610 0 0 {name=l3 lab=SAE_N}
C {lab_pin.sym} 20 -640 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l5 lab=SAE}
C {lab_pin.sym} 20 -530 0 0 {name=l6 lab=SAE_N}
C {lab_pin.sym} 20 -470 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -500 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -640 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -640 0 0 {name=l9 lab=SAE_N}
C {lab_pin.sym} 220 -670 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -610 0 0 {name=l11 lab=SD1}
C {lab_pin.sym} 220 -640 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l13 lab=SAE_N}
C {lab_pin.sym} 220 -530 0 0 {name=l14 lab=SD1}
C {lab_pin.sym} 220 -470 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -500 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -900 0 0 {name=MI3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two more gates: the NMOS pair decides alone before the PMOS pair joins} 240 -940 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 -900 0 0 {name=l17 lab=SD1}
C {lab_pin.sym} 220 -930 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 220 -870 0 0 {name=l19 lab=SD2}
C {lab_pin.sym} 220 -900 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -800 0 0 {name=MI3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -800 0 0 {name=l21 lab=SD1}
C {lab_pin.sym} 220 -830 0 0 {name=l22 lab=SD2}
C {lab_pin.sym} 220 -770 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 -800 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -900 0 0 {name=MI4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -900 0 0 {name=l25 lab=SD2}
C {lab_pin.sym} 420 -930 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 420 -870 0 0 {name=l27 lab=SAE_D}
C {lab_pin.sym} 420 -900 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -800 0 0 {name=MI4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -800 0 0 {name=l29 lab=SD2}
C {lab_pin.sym} 420 -830 0 0 {name=l30 lab=SAE_D}
C {lab_pin.sym} 420 -770 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 -800 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -640 0 0 {name=MRP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset gate: NOR of SAE and its delayed copy, so the reset comes back last} 440 -680 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 -640 0 0 {name=l33 lab=SAE}
C {lab_pin.sym} 420 -670 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 420 -610 0 0 {name=l35 lab=RM}
C {lab_pin.sym} 420 -640 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -640 0 0 {name=MRP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -640 0 0 {name=l37 lab=SAE_D}
C {lab_pin.sym} 620 -670 0 0 {name=l38 lab=RM}
C {lab_pin.sym} 620 -610 0 0 {name=l39 lab=RST}
C {lab_pin.sym} 620 -640 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=MRN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -500 0 0 {name=l41 lab=SAE}
C {lab_pin.sym} 420 -530 0 0 {name=l42 lab=RST}
C {lab_pin.sym} 420 -470 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 420 -500 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=MRN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l45 lab=SAE_D}
C {lab_pin.sym} 620 -530 0 0 {name=l46 lab=RST}
C {lab_pin.sym} 620 -470 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 -500 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -640 0 0 {name=MHP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header gate: NAND of SAE and its delayed copy, first to drop at the end} 840 -680 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 -640 0 0 {name=l49 lab=SAE}
C {lab_pin.sym} 820 -670 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 820 -610 0 0 {name=l51 lab=HDR_N}
C {lab_pin.sym} 820 -640 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -640 0 0 {name=MHP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -640 0 0 {name=l53 lab=SAE_D}
C {lab_pin.sym} 1020 -670 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1020 -610 0 0 {name=l55 lab=HDR_N}
C {lab_pin.sym} 1020 -640 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=MHN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -500 0 0 {name=l57 lab=SAE}
C {lab_pin.sym} 820 -530 0 0 {name=l58 lab=HDR_N}
C {lab_pin.sym} 820 -470 0 0 {name=l59 lab=HM}
C {lab_pin.sym} 820 -500 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -500 0 0 {name=MHN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -500 0 0 {name=l61 lab=SAE_D}
C {lab_pin.sym} 1020 -530 0 0 {name=l62 lab=HM}
C {lab_pin.sym} 1020 -470 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 -500 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -640 0 0 {name=MEP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -640 0 0 {name=l65 lab=HDR_N}
C {lab_pin.sym} 1220 -670 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1220 -610 0 0 {name=l67 lab=EN}
C {lab_pin.sym} 1220 -640 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=MEN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -500 0 0 {name=l69 lab=HDR_N}
C {lab_pin.sym} 1220 -530 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 1220 -470 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 -500 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MRS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset: full gate drive at every corner; about 1.3 kohm at ss, -40 C, so the mirror currents leave the inputs about 0.1 V above VSS before SAE (offset runs)} 40 60 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 100 0 0 {name=l73 lab=RST}
C {lab_pin.sym} 20 70 0 0 {name=l74 lab=IN}
C {lab_pin.sym} 20 130 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MRS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l77 lab=RST}
C {lab_pin.sym} 220 70 0 0 {name=l78 lab=INB}
C {lab_pin.sym} 220 130 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MEQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {equaliser: lets go two gates after the resets, so their mismatch cannot skew the start of the regeneration} 1040 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 100 0 0 {name=l81 lab=SD2}
C {lab_pin.sym} 1020 70 0 0 {name=l82 lab=IN}
C {lab_pin.sym} 1020 130 0 0 {name=l83 lab=INB}
C {lab_pin.sym} 1020 100 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNA l=0.4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS pair: 0.6 um2, 4.5 mV between the two at 1 sigma, about 5 % of the cell current on the integrated difference} 440 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 100 0 0 {name=l85 lab=INB}
C {lab_pin.sym} 420 70 0 0 {name=l86 lab=IN}
C {lab_pin.sym} 420 130 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNB l=0.4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l89 lab=IN}
C {lab_pin.sym} 620 70 0 0 {name=l90 lab=INB}
C {lab_pin.sym} 620 130 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MPA l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS pair: full swing once the NMOS pair has decided; 0.26 um against dl mismatch} 440 -100 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 -60 0 0 {name=l93 lab=INB}
C {lab_pin.sym} 420 -90 0 0 {name=l94 lab=PS}
C {lab_pin.sym} 420 -30 0 0 {name=l95 lab=IN}
C {lab_pin.sym} 420 -60 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MPB l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -60 0 0 {name=l97 lab=IN}
C {lab_pin.sym} 620 -90 0 0 {name=l98 lab=PS}
C {lab_pin.sym} 620 -30 0 0 {name=l99 lab=INB}
C {lab_pin.sym} 620 -60 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MPH l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -60 0 0 {name=l101 lab=HDR_N}
C {lab_pin.sym} 820 -90 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 820 -30 0 0 {name=l103 lab=PS}
C {lab_pin.sym} 820 -60 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MO1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sampling inverter: QS follows INB while EN is high; with 2 um / 1 um stacks QS crosses 0.04 to 0.24 ns after EN at ss, -40 C, as INB finishes rising} 40 560 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 600 0 0 {name=l105 lab=INB}
C {lab_pin.sym} 20 570 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l107 lab=OA}
C {lab_pin.sym} 20 600 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MO2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l109 lab=HDR_N}
C {lab_pin.sym} 220 570 0 0 {name=l110 lab=OA}
C {lab_pin.sym} 220 630 0 0 {name=l111 lab=QS}
C {lab_pin.sym} 220 600 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=MO2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 720 0 0 {name=l113 lab=EN}
C {lab_pin.sym} 220 690 0 0 {name=l114 lab=QS}
C {lab_pin.sym} 220 750 0 0 {name=l115 lab=OB}
C {lab_pin.sym} 220 720 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MO1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l117 lab=INB}
C {lab_pin.sym} 20 690 0 0 {name=l118 lab=OB}
C {lab_pin.sym} 20 750 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 20 720 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy: loads IN as the sampling inverter loads INB, same sizes} 1040 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 600 0 0 {name=l121 lab=IN}
C {lab_pin.sym} 1020 570 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 1020 630 0 0 {name=l123 lab=DM}
C {lab_pin.sym} 1020 600 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 720 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 720 0 0 {name=l125 lab=IN}
C {lab_pin.sym} 1020 690 0 0 {name=l126 lab=DM}
C {lab_pin.sym} 1020 750 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1020 720 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MK1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper: closes the loop while EN is low, so Q holds until the next read} 440 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 600 0 0 {name=l129 lab=Q}
C {lab_pin.sym} 420 570 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 420 630 0 0 {name=l131 lab=KA}
C {lab_pin.sym} 420 600 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MK2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l133 lab=EN}
C {lab_pin.sym} 620 570 0 0 {name=l134 lab=KA}
C {lab_pin.sym} 620 630 0 0 {name=l135 lab=QS}
C {lab_pin.sym} 620 600 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=MK2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 720 0 0 {name=l137 lab=HDR_N}
C {lab_pin.sym} 620 690 0 0 {name=l138 lab=QS}
C {lab_pin.sym} 620 750 0 0 {name=l139 lab=KB}
C {lab_pin.sym} 620 720 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=MK1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 720 0 0 {name=l141 lab=Q}
C {lab_pin.sym} 420 690 0 0 {name=l142 lab=KB}
C {lab_pin.sym} 420 750 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 420 720 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MOP l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Q driver: a kit gate, 10 fF of wire and the Q route; 2.4 um / 1.2 um gives about 0.13 ns at ss, -40 C} 840 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 600 0 0 {name=l145 lab=QS}
C {lab_pin.sym} 820 570 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 820 630 0 0 {name=l147 lab=Q}
C {lab_pin.sym} 820 600 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 720 0 0 {name=MON l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 720 0 0 {name=l149 lab=QS}
C {lab_pin.sym} 820 690 0 0 {name=l150 lab=Q}
C {lab_pin.sym} 820 750 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 820 720 0 0 {name=l152 lab=VSS}
C {iopin.sym} 1500 -600 0 0 {name=p1 lab=IN}
C {iopin.sym} 1500 -580 0 0 {name=p2 lab=INB}
C {iopin.sym} 1500 -560 0 0 {name=p3 lab=SAE}
C {iopin.sym} 1500 -540 0 0 {name=p4 lab=Q}
C {iopin.sym} 1500 -520 0 0 {name=p5 lab=VDD}
C {iopin.sym} 1500 -500 0 0 {name=p6 lab=VSS}
