v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {BL clamp-mirror} 0 -520 0 0 0.4 0.4 {}
T {BLB clamp-mirror} 1400 -520 0 0 0.4 0.4 {}
T {shared switches} 2800 -520 0 0 0.4 0.4 {}
T {BLS and BLBS are the amplifier inputs. The column ties them to BL and BLB, and the loop bench breaks the loop there.} 0 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MF l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feed: 4.2 um2 and 0.26 um against Vth and dl mismatch, 1.3 % of its current at 1 sigma, 3.4 % of the ss cell current for the pair with the mirror; overdrive under 0.17 V at the ss cell current, planned with 0.23 V across it; at ss, -40 C it has 0.20 V, the mirror 0.13 V (offset run, one sample)} 40 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=FG}
C {lab_pin.sym} 20 -430 0 0 {name=l2 lab=FS}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=BL}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MM l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror: equal to the feed, same gate and source} 240 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 -400 0 0 {name=l5 lab=FG}
C {lab_pin.sym} 220 -430 0 0 {name=l6 lab=FS}
C {lab_pin.sym} 220 -370 0 0 {name=l7 lab=MD}
C {lab_pin.sym} 220 -400 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MC l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode: wide, meant to hold MD within 25 mV of the clamp level from the bleed to the cell current; at ss, -40 C the mirror drains stand up to 34 to 51 mV off it at SAE over 30 samples (offset runs)} 440 -440 0 0 0.15 0.15 {}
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
T {input pair: long for gain; its offset only moves BL, a few tenths of a percent of the current} 40 -40 0 0 0.15 0.15 {}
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
T {tail switch at the drain, so SE does not kick VBN; closed by START with the loads, so TN has fallen to its running level before the parks open at SE} 40 160 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 200 0 0 {name=l29 lab=START}
C {lab_pin.sym} 20 170 0 0 {name=l30 lab=TN}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=TD}
C {lab_pin.sym} 20 200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MT l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail: six times the IBN diode by width, 80 to 82 uA in the loop bench, sets the slew of FG at the word-line edges} 40 360 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 20 370 0 0 {name=l34 lab=TD}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MBS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bleed switch: 1 um holds BD at 0.28 V at ss (0.10 V at 0.3 um, at the edge of the bleed saturation); closed by START with the feed, so the line sees no feed current alone} 240 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 200 0 0 {name=l37 lab=START}
C {lab_pin.sym} 220 170 0 0 {name=l38 lab=BL}
C {lab_pin.sym} 220 230 0 0 {name=l39 lab=BD}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MB l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bleed: twice the IBN diode by width, 28 to 31 uA in the loop bench behind the earlier 0.3 um switch, for the bleed-only phase margin; 16 um2, 1.3 % of the cell current at 1 sigma between the two sides} 240 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 400 0 0 {name=l41 lab=VBN}
C {lab_pin.sym} 220 370 0 0 {name=l42 lab=BD}
C {lab_pin.sym} 220 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {park FG and X at VBP while SE is low: 4 um; the rising feed sources still lift FG 18 to 44 mV above VBP before SE (66 to 90 mV at 1 um), and 10 um parks moved the lines once they opened; the NMOS half holds until SE through PARK} 440 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 0 0 0 {name=l45 lab=PARK}
C {lab_pin.sym} 420 -30 0 0 {name=l46 lab=FG}
C {lab_pin.sym} 420 30 0 0 {name=l47 lab=VBP}
C {lab_pin.sym} 420 0 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l49 lab=SE}
C {lab_pin.sym} 420 170 0 0 {name=l50 lab=FG}
C {lab_pin.sym} 420 230 0 0 {name=l51 lab=VBP}
C {lab_pin.sym} 420 200 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MXN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l53 lab=PARK}
C {lab_pin.sym} 620 -30 0 0 {name=l54 lab=X}
C {lab_pin.sym} 620 30 0 0 {name=l55 lab=VBP}
C {lab_pin.sym} 620 0 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MXP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l57 lab=SE}
C {lab_pin.sym} 620 170 0 0 {name=l58 lab=X}
C {lab_pin.sym} 620 230 0 0 {name=l59 lab=VBP}
C {lab_pin.sym} 620 200 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MCS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Miller switch: opens the bitline end while SE is low, so a write cannot reach FG} 840 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 200 0 0 {name=l61 lab=SE_N}
C {lab_pin.sym} 820 170 0 0 {name=l62 lab=BL}
C {lab_pin.sym} 820 230 0 0 {name=l63 lab=CT}
C {lab_pin.sym} 820 200 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MCP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Miller park: holds that plate at VCLAMP between reads} 1040 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 200 0 0 {name=l65 lab=SE}
C {lab_pin.sym} 1020 170 0 0 {name=l66 lab=VCLAMP}
C {lab_pin.sym} 1020 230 0 0 {name=l67 lab=CT}
C {lab_pin.sym} 1020 200 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=RZ w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {nulling resistor: above 1/gm of the feed} 840 -240 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 -230 0 0 {name=l1001 lab=FG}
C {lab_pin.sym} 800 -170 0 0 {name=l1002 lab=CN}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CC w=6.5u l=10u model=cap_cmim spiceprefix=X m=1}
T {Miller capacitor: splits the BL and FG poles; 6.5 x 10 um for the drawn slice's wiring (49 degrees at sf, extracted), 6.5 um wide as the Metal5 frame allows} 840 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 -30 0 0 {name=l1003 lab=CT}
C {lab_pin.sym} 800 30 0 0 {name=l1004 lab=CN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MFB l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l69 lab=FGB}
C {lab_pin.sym} 1420 -430 0 0 {name=l70 lab=FSB}
C {lab_pin.sym} 1420 -370 0 0 {name=l71 lab=BLB}
C {lab_pin.sym} 1420 -400 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MMB l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -400 0 0 {name=l73 lab=FGB}
C {lab_pin.sym} 1620 -430 0 0 {name=l74 lab=FSB}
C {lab_pin.sym} 1620 -370 0 0 {name=l75 lab=MDB}
C {lab_pin.sym} 1620 -400 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MCB l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 0 {name=l77 lab=VBC}
C {lab_pin.sym} 1820 -430 0 0 {name=l78 lab=MDB}
C {lab_pin.sym} 1820 -370 0 0 {name=l79 lab=INB}
C {lab_pin.sym} 1820 -400 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=M3B l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -200 0 0 {name=l81 lab=XB}
C {lab_pin.sym} 1420 -230 0 0 {name=l82 lab=LS}
C {lab_pin.sym} 1420 -170 0 0 {name=l83 lab=XB}
C {lab_pin.sym} 1420 -200 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M4B l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -200 0 0 {name=l85 lab=XB}
C {lab_pin.sym} 1620 -230 0 0 {name=l86 lab=LS}
C {lab_pin.sym} 1620 -170 0 0 {name=l87 lab=FGB}
C {lab_pin.sym} 1620 -200 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M1B l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l89 lab=BLBS}
C {lab_pin.sym} 1420 -30 0 0 {name=l90 lab=XB}
C {lab_pin.sym} 1420 30 0 0 {name=l91 lab=TNB}
C {lab_pin.sym} 1420 0 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2B l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l93 lab=VCLAMP}
C {lab_pin.sym} 1620 -30 0 0 {name=l94 lab=FGB}
C {lab_pin.sym} 1620 30 0 0 {name=l95 lab=TNB}
C {lab_pin.sym} 1620 0 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MTSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l97 lab=START}
C {lab_pin.sym} 1420 170 0 0 {name=l98 lab=TNB}
C {lab_pin.sym} 1420 230 0 0 {name=l99 lab=TDB}
C {lab_pin.sym} 1420 200 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MTB l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 400 0 0 {name=l101 lab=VBN}
C {lab_pin.sym} 1420 370 0 0 {name=l102 lab=TDB}
C {lab_pin.sym} 1420 430 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MBSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l105 lab=START}
C {lab_pin.sym} 1620 170 0 0 {name=l106 lab=BLB}
C {lab_pin.sym} 1620 230 0 0 {name=l107 lab=BDB}
C {lab_pin.sym} 1620 200 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MBB l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l109 lab=VBN}
C {lab_pin.sym} 1620 370 0 0 {name=l110 lab=BDB}
C {lab_pin.sym} 1620 430 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MPNB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l113 lab=PARK}
C {lab_pin.sym} 1820 -30 0 0 {name=l114 lab=FGB}
C {lab_pin.sym} 1820 30 0 0 {name=l115 lab=VBP}
C {lab_pin.sym} 1820 0 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPPB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l117 lab=SE}
C {lab_pin.sym} 1820 170 0 0 {name=l118 lab=FGB}
C {lab_pin.sym} 1820 230 0 0 {name=l119 lab=VBP}
C {lab_pin.sym} 1820 200 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MXNB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l121 lab=PARK}
C {lab_pin.sym} 2020 -30 0 0 {name=l122 lab=XB}
C {lab_pin.sym} 2020 30 0 0 {name=l123 lab=VBP}
C {lab_pin.sym} 2020 0 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MXPB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l125 lab=SE}
C {lab_pin.sym} 2020 170 0 0 {name=l126 lab=XB}
C {lab_pin.sym} 2020 230 0 0 {name=l127 lab=VBP}
C {lab_pin.sym} 2020 200 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MCSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 200 0 0 {name=l129 lab=SE_N}
C {lab_pin.sym} 2220 170 0 0 {name=l130 lab=BLB}
C {lab_pin.sym} 2220 230 0 0 {name=l131 lab=CTB}
C {lab_pin.sym} 2220 200 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MCPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 200 0 0 {name=l133 lab=SE}
C {lab_pin.sym} 2420 170 0 0 {name=l134 lab=VCLAMP}
C {lab_pin.sym} 2420 230 0 0 {name=l135 lab=CTB}
C {lab_pin.sym} 2420 200 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/rppd.sym} 2200 -200 0 0 {name=RZB w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -230 0 0 {name=l1005 lab=FGB}
C {lab_pin.sym} 2200 -170 0 0 {name=l1006 lab=CNB}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CCB w=6.5u l=10u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l1007 lab=CTB}
C {lab_pin.sym} 2200 30 0 0 {name=l1008 lab=CNB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=MSW l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feed source switch: 16 um drops 41 to 52 mV at SAE at ss (6 um: 58 to 88 mV) and up to 91 mV at ff, one-column read; still above the 20 mV planned} 2840 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} 2780 -400 0 0 {name=l137 lab=SE_N}
C {lab_pin.sym} 2820 -430 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 2820 -370 0 0 {name=l139 lab=FS}
C {lab_pin.sym} 2820 -400 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=MSWB l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -200 0 0 {name=l141 lab=SE_N}
C {lab_pin.sym} 2820 -230 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 2820 -170 0 0 {name=l143 lab=FSB}
C {lab_pin.sym} 2820 -200 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MSL l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load source switch: starts the loads with the tails at START} 2840 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2780 0 0 0 {name=l145 lab=SEL_N}
C {lab_pin.sym} 2820 -30 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 2820 30 0 0 {name=l147 lab=LS}
C {lab_pin.sym} 2820 0 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MIP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load start inverter: 6 um, so the loads start with the tails; at 1.2 um the pair drew on the parks and the SE_N dip at ss grew from -35 to -116 mV} 2840 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2780 200 0 0 {name=l149 lab=START}
C {lab_pin.sym} 2820 170 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 2820 230 0 0 {name=l151 lab=SEL_N}
C {lab_pin.sym} 2820 200 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MIN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 400 0 0 {name=l153 lab=START}
C {lab_pin.sym} 2820 370 0 0 {name=l154 lab=SEL_N}
C {lab_pin.sym} 2820 430 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 2820 400 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=MSP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {start inverter: tails, bleeds and loads start from SE_N, so TN, TD and BD settle while FG and X are still parked} 3040 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2980 200 0 0 {name=l157 lab=SE_N}
C {lab_pin.sym} 3020 170 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 3020 230 0 0 {name=l159 lab=START}
C {lab_pin.sym} 3020 200 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=MSN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 400 0 0 {name=l161 lab=SE_N}
C {lab_pin.sym} 3020 370 0 0 {name=l162 lab=START}
C {lab_pin.sym} 3020 430 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 3020 400 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 0 {name=MKP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {park inverter: the NMOS halves of the parks hold until SE rather than SE_N, so FG and X stay parked while the feed sources rise} 3240 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 3180 200 0 0 {name=l165 lab=SE}
C {lab_pin.sym} 3220 170 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 3220 230 0 0 {name=l167 lab=PARK}
C {lab_pin.sym} 3220 200 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 400 0 0 {name=MKN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 400 0 0 {name=l169 lab=SE}
C {lab_pin.sym} 3220 370 0 0 {name=l170 lab=PARK}
C {lab_pin.sym} 3220 430 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 3220 400 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MBV l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bleed priming: 1.5 um from VDD while PRIME is high, so most of the charge that lifts BD does not come from BL} 40 560 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 600 0 0 {name=l173 lab=PRIME}
C {lab_pin.sym} 20 570 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l175 lab=BD}
C {lab_pin.sym} 20 600 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MTV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail priming: only 0.5 um, because a follower from VDD lifts TD above its running level; at 2 um the SE_N dip at ss went from -49 to -66 mV} 240 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 600 0 0 {name=l177 lab=PRIME}
C {lab_pin.sym} 220 570 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 220 630 0 0 {name=l179 lab=TD}
C {lab_pin.sym} 220 600 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MBVB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 600 0 0 {name=l181 lab=PRIME}
C {lab_pin.sym} 1420 570 0 0 {name=l182 lab=VDD}
C {lab_pin.sym} 1420 630 0 0 {name=l183 lab=BDB}
C {lab_pin.sym} 1420 600 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MTVB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l185 lab=PRIME}
C {lab_pin.sym} 1620 570 0 0 {name=l186 lab=VDD}
C {lab_pin.sym} 1620 630 0 0 {name=l187 lab=TDB}
C {lab_pin.sym} 1620 600 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 200 0 0 {name=MRPA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {priming pulse: high from SE_N falling until SE rises, so MBV and MTV conduct only between the two} 3840 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 3780 200 0 0 {name=l205 lab=SE_N}
C {lab_pin.sym} 3820 170 0 0 {name=l206 lab=VDD}
C {lab_pin.sym} 3820 230 0 0 {name=l207 lab=PRIME_S}
C {lab_pin.sym} 3820 200 0 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=MRPB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 0 0 0 {name=l209 lab=SE}
C {lab_pin.sym} 3820 -30 0 0 {name=l210 lab=PRIME_S}
C {lab_pin.sym} 3820 30 0 0 {name=l211 lab=PRIME}
C {lab_pin.sym} 3820 0 0 0 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 400 0 0 {name=MRNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3780 400 0 0 {name=l213 lab=SE_N}
C {lab_pin.sym} 3820 370 0 0 {name=l214 lab=PRIME}
C {lab_pin.sym} 3820 430 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 3820 400 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 400 0 0 {name=MRNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 400 0 0 {name=l217 lab=SE}
C {lab_pin.sym} 4020 370 0 0 {name=l218 lab=PRIME}
C {lab_pin.sym} 4020 430 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 4020 400 0 0 {name=l220 lab=VSS}
C {iopin.sym} 3200 -600 0 0 {name=p1 lab=BL}
C {iopin.sym} 3200 -580 0 0 {name=p2 lab=BLB}
C {iopin.sym} 3200 -560 0 0 {name=p3 lab=BLS}
C {iopin.sym} 3200 -540 0 0 {name=p4 lab=BLBS}
C {iopin.sym} 3200 -520 0 0 {name=p5 lab=IN}
C {iopin.sym} 3200 -500 0 0 {name=p6 lab=INB}
C {iopin.sym} 3200 -480 0 0 {name=p7 lab=SE}
C {iopin.sym} 3200 -460 0 0 {name=p8 lab=SE_N}
C {iopin.sym} 3200 -440 0 0 {name=p9 lab=VCLAMP}
C {iopin.sym} 3200 -420 0 0 {name=p10 lab=VBN}
C {iopin.sym} 3200 -400 0 0 {name=p11 lab=VBP}
C {iopin.sym} 3200 -380 0 0 {name=p12 lab=VBC}
C {iopin.sym} 3200 -360 0 0 {name=p13 lab=VDD}
C {iopin.sym} 3200 -340 0 0 {name=p14 lab=VSS}
