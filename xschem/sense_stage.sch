v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {BL clamp-mirror} 0 -520 0 0 0.4 0.4 {}
T {BLB clamp-mirror} 1200 -520 0 0 0.4 0.4 {}
T {shared switches} 2400 -520 0 0 0.4 0.4 {}
T {BLS and BLBS are the amplifier inputs. The column ties them to BL and BLB, and the loop bench breaks the loop there.} 0 -600 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MF l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feed: stays saturated at 0.23 V across it up to the ff cell current} 40 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=FG}
C {lab_pin.sym} 20 -430 0 0 {name=l2 lab=FS}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=BL}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MM l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror: equal to the feed, same gate and source} 240 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 -400 0 0 {name=l5 lab=FG}
C {lab_pin.sym} 220 -430 0 0 {name=l6 lab=FS}
C {lab_pin.sym} 220 -370 0 0 {name=l7 lab=MD}
C {lab_pin.sym} 220 -400 0 0 {name=l8 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MC l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode: holds MD near the clamp level until SAE} 440 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 -400 0 0 {name=l9 lab=VBC}
C {lab_pin.sym} 420 -430 0 0 {name=l10 lab=MD}
C {lab_pin.sym} 420 -370 0 0 {name=l11 lab=IN}
C {lab_pin.sym} 420 -400 0 0 {name=l12 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load: balance point near mid range of FG} 40 -240 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 -200 0 0 {name=l13 lab=X}
C {lab_pin.sym} 20 -230 0 0 {name=l14 lab=LS}
C {lab_pin.sym} 20 -170 0 0 {name=l15 lab=X}
C {lab_pin.sym} 20 -200 0 0 {name=l16 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l17 lab=X}
C {lab_pin.sym} 220 -230 0 0 {name=l18 lab=LS}
C {lab_pin.sym} 220 -170 0 0 {name=l19 lab=FG}
C {lab_pin.sym} 220 -200 0 0 {name=l20 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair: long for gain, sized for the clamp-level common mode} 40 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 0 0 0 {name=l21 lab=BLS}
C {lab_pin.sym} 20 -30 0 0 {name=l22 lab=X}
C {lab_pin.sym} 20 30 0 0 {name=l23 lab=TN}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l25 lab=VCLAMP}
C {lab_pin.sym} 220 -30 0 0 {name=l26 lab=FG}
C {lab_pin.sym} 220 30 0 0 {name=l27 lab=TN}
C {lab_pin.sym} 220 0 0 0 {name=l28 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MTS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail switch at the drain, so SE does not kick VBN} 40 160 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 200 0 0 {name=l29 lab=SE}
C {lab_pin.sym} 20 170 0 0 {name=l30 lab=TN}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=TD}
C {lab_pin.sym} 20 200 0 0 {name=l32 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MT l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail: four times the IBN diode, 40 uA} 40 360 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 20 370 0 0 {name=l34 lab=TD}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MBS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bleed switch: small, to limit its kick on BL} 240 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 200 0 0 {name=l37 lab=SE}
C {lab_pin.sym} 220 170 0 0 {name=l38 lab=BL}
C {lab_pin.sym} 220 230 0 0 {name=l39 lab=BD}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MB l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bleed: 1.5 times the IBN diode, 15 uA, for the bleed-only phase margin} 240 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 400 0 0 {name=l41 lab=VBN}
C {lab_pin.sym} 220 370 0 0 {name=l42 lab=BD}
C {lab_pin.sym} 220 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l44 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {park FG and X at VBP while SE is low} 440 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 0 0 0 {name=l45 lab=SE_N}
C {lab_pin.sym} 420 -30 0 0 {name=l46 lab=FG}
C {lab_pin.sym} 420 30 0 0 {name=l47 lab=VBP}
C {lab_pin.sym} 420 0 0 0 {name=l48 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l49 lab=SE}
C {lab_pin.sym} 420 170 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 420 230 0 0 {name=l51 lab=FG}
C {lab_pin.sym} 420 200 0 0 {name=l52 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MXN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l53 lab=SE_N}
C {lab_pin.sym} 620 -30 0 0 {name=l54 lab=X}
C {lab_pin.sym} 620 30 0 0 {name=l55 lab=VBP}
C {lab_pin.sym} 620 0 0 0 {name=l56 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MXP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l57 lab=SE}
C {lab_pin.sym} 620 170 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 620 230 0 0 {name=l59 lab=X}
C {lab_pin.sym} 620 200 0 0 {name=l60 lab=VDD}

C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=RZ w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {nulling resistor: above 1/gm of the feed} 840 -240 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 -230 0 0 {name=l61 lab=FG}
C {lab_pin.sym} 800 -170 0 0 {name=l62 lab=CN}

C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CC w=5u l=5u model=cap_cmim spiceprefix=X m=1}
T {Miller capacitor: splits the BL and FG poles} 840 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 -30 0 0 {name=l63 lab=BL}
C {lab_pin.sym} 800 30 0 0 {name=l64 lab=CN}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MFB l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l101 lab=FGB}
C {lab_pin.sym} 1220 -430 0 0 {name=l102 lab=FSB}
C {lab_pin.sym} 1220 -370 0 0 {name=l103 lab=BLB}
C {lab_pin.sym} 1220 -400 0 0 {name=l104 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MMB l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l105 lab=FGB}
C {lab_pin.sym} 1420 -430 0 0 {name=l106 lab=FSB}
C {lab_pin.sym} 1420 -370 0 0 {name=l107 lab=MDB}
C {lab_pin.sym} 1420 -400 0 0 {name=l108 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MCB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -400 0 0 {name=l109 lab=VBC}
C {lab_pin.sym} 1620 -430 0 0 {name=l110 lab=MDB}
C {lab_pin.sym} 1620 -370 0 0 {name=l111 lab=INB}
C {lab_pin.sym} 1620 -400 0 0 {name=l112 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M3B l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l113 lab=XB}
C {lab_pin.sym} 1220 -230 0 0 {name=l114 lab=LS}
C {lab_pin.sym} 1220 -170 0 0 {name=l115 lab=XB}
C {lab_pin.sym} 1220 -200 0 0 {name=l116 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=M4B l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -200 0 0 {name=l117 lab=XB}
C {lab_pin.sym} 1420 -230 0 0 {name=l118 lab=LS}
C {lab_pin.sym} 1420 -170 0 0 {name=l119 lab=FGB}
C {lab_pin.sym} 1420 -200 0 0 {name=l120 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1B l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l121 lab=BLBS}
C {lab_pin.sym} 1220 -30 0 0 {name=l122 lab=XB}
C {lab_pin.sym} 1220 30 0 0 {name=l123 lab=TNB}
C {lab_pin.sym} 1220 0 0 0 {name=l124 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M2B l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l125 lab=VCLAMP}
C {lab_pin.sym} 1420 -30 0 0 {name=l126 lab=FGB}
C {lab_pin.sym} 1420 30 0 0 {name=l127 lab=TNB}
C {lab_pin.sym} 1420 0 0 0 {name=l128 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MTSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l129 lab=SE}
C {lab_pin.sym} 1220 170 0 0 {name=l130 lab=TNB}
C {lab_pin.sym} 1220 230 0 0 {name=l131 lab=TDB}
C {lab_pin.sym} 1220 200 0 0 {name=l132 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MTB l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l133 lab=VBN}
C {lab_pin.sym} 1220 370 0 0 {name=l134 lab=TDB}
C {lab_pin.sym} 1220 430 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l136 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MBSB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l137 lab=SE}
C {lab_pin.sym} 1420 170 0 0 {name=l138 lab=BLB}
C {lab_pin.sym} 1420 230 0 0 {name=l139 lab=BDB}
C {lab_pin.sym} 1420 200 0 0 {name=l140 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MBB l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 400 0 0 {name=l141 lab=VBN}
C {lab_pin.sym} 1420 370 0 0 {name=l142 lab=BDB}
C {lab_pin.sym} 1420 430 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l144 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MPNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l145 lab=SE_N}
C {lab_pin.sym} 1620 -30 0 0 {name=l146 lab=FGB}
C {lab_pin.sym} 1620 30 0 0 {name=l147 lab=VBP}
C {lab_pin.sym} 1620 0 0 0 {name=l148 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l149 lab=SE}
C {lab_pin.sym} 1620 170 0 0 {name=l150 lab=VBP}
C {lab_pin.sym} 1620 230 0 0 {name=l151 lab=FGB}
C {lab_pin.sym} 1620 200 0 0 {name=l152 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MXNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l153 lab=SE_N}
C {lab_pin.sym} 1820 -30 0 0 {name=l154 lab=XB}
C {lab_pin.sym} 1820 30 0 0 {name=l155 lab=VBP}
C {lab_pin.sym} 1820 0 0 0 {name=l156 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MXPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l157 lab=SE}
C {lab_pin.sym} 1820 170 0 0 {name=l158 lab=VBP}
C {lab_pin.sym} 1820 230 0 0 {name=l159 lab=XB}
C {lab_pin.sym} 1820 200 0 0 {name=l160 lab=VDD}

C {sg13g2_pr/rppd.sym} 2000 -200 0 0 {name=RZB w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -230 0 0 {name=l161 lab=FGB}
C {lab_pin.sym} 2000 -170 0 0 {name=l162 lab=CNB}

C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CCB w=5u l=5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l163 lab=BLB}
C {lab_pin.sym} 2000 30 0 0 {name=l164 lab=CNB}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MSW l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feed source switch: 20 mV at the cell current of feed and mirror} 2440 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} 2380 -400 0 0 {name=l201 lab=SE_N}
C {lab_pin.sym} 2420 -430 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 2420 -370 0 0 {name=l203 lab=FS}
C {lab_pin.sym} 2420 -400 0 0 {name=l204 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MSWB l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -200 0 0 {name=l205 lab=SE_N}
C {lab_pin.sym} 2420 -230 0 0 {name=l206 lab=VDD}
C {lab_pin.sym} 2420 -170 0 0 {name=l207 lab=FSB}
C {lab_pin.sym} 2420 -200 0 0 {name=l208 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MSL l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load source switch: keeps the amplifier loads off while X is parked} 2440 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2380 0 0 0 {name=l209 lab=SE_N}
C {lab_pin.sym} 2420 -30 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 2420 30 0 0 {name=l211 lab=LS}
C {lab_pin.sym} 2420 0 0 0 {name=l212 lab=VDD}

C {iopin.sym} 2800 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} 2800 -380 0 0 {name=p2 lab=BLB}
C {iopin.sym} 2800 -360 0 0 {name=p3 lab=BLS}
C {iopin.sym} 2800 -340 0 0 {name=p4 lab=BLBS}
C {iopin.sym} 2800 -320 0 0 {name=p5 lab=IN}
C {iopin.sym} 2800 -300 0 0 {name=p6 lab=INB}
C {iopin.sym} 2800 -280 0 0 {name=p7 lab=SE}
C {iopin.sym} 2800 -260 0 0 {name=p8 lab=SE_N}
C {iopin.sym} 2800 -240 0 0 {name=p9 lab=VCLAMP}
C {iopin.sym} 2800 -220 0 0 {name=p10 lab=VBN}
C {iopin.sym} 2800 -200 0 0 {name=p11 lab=VBP}
C {iopin.sym} 2800 -180 0 0 {name=p12 lab=VBC}
C {iopin.sym} 2800 -160 0 0 {name=p13 lab=VDD}
C {iopin.sym} 2800 -140 0 0 {name=p14 lab=VSS}
