v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clock inverter} -260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -60 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -60 0 0 {name=l1 lab=SAE}
C {lab_pin.sym} -180 -60 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -180 -90 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -180 -30 0 0 {name=l4 lab=SAE_N}
T {clock inverter: 2u, because its threshold mismatch sets when each latch kicks its inputs} 0 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -60 0 0 {name=MCN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -60 0 0 {name=l5 lab=SAE}
C {lab_pin.sym} 80 -60 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 80 -90 0 0 {name=l7 lab=SAE_N}
C {lab_pin.sym} 80 -30 0 0 {name=l8 lab=VSS}
T {tail: kept at 4u so the wide pair runs at low overdrive} 260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -60 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -60 0 0 {name=l9 lab=SAE_N}
C {lab_pin.sym} 340 -60 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 340 -90 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 340 -30 0 0 {name=l12 lab=TAIL}
T {input pair: 2.4 um2 and W/L 60, so its gain divides the offset of the latch devices} 520 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -60 0 0 {name=MIR l=0.2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -60 0 0 {name=l13 lab=RBL}
C {lab_pin.sym} 600 -60 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 600 -90 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 600 -30 0 0 {name=l16 lab=P1}
T {input pair: matches MIR} -260 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -320 0 0 {name=MIV l=0.2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -320 0 0 {name=l17 lab=VREFC}
C {lab_pin.sym} -180 -320 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} -180 -350 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} -180 -290 0 0 {name=l20 lab=P2}
T {dummy: its channel collapses as SAE_DN falls, cancelling most of the pair's kick on RBL; the trip point moves about 29 mV per um, and 9.25u centres the trip points over the corners' trip points, which the RBL slope at SAE sets about 8 mV apart} 0 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -320 0 0 {name=MDR l=0.2u w=9.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -320 0 0 {name=l21 lab=RBL}
C {lab_pin.sym} 80 -320 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 80 -350 0 0 {name=l23 lab=SAE_DN}
C {lab_pin.sym} 80 -290 0 0 {name=l24 lab=SAE_DN}
T {dummy: the same on VREFC, 0.7 of the pair's width} 260 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -320 0 0 {name=MDV l=0.2u w=8.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -320 0 0 {name=l25 lab=VREFC}
C {lab_pin.sym} 340 -320 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 340 -350 0 0 {name=l27 lab=SAE_DN}
C {lab_pin.sym} 340 -290 0 0 {name=l28 lab=SAE_DN}
T {cross-coupled pmos: 0.8 um2, the largest share of the offset after the pair's gain} 520 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -320 0 0 {name=MLA l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -320 0 0 {name=l29 lab=OUTB}
C {lab_pin.sym} 600 -320 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 600 -350 0 0 {name=l31 lab=P1}
C {lab_pin.sym} 600 -290 0 0 {name=l32 lab=OUTA}
T {cross-coupled pmos: matches MLA} -260 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -580 0 0 {name=MLB l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -580 0 0 {name=l33 lab=OUTA}
C {lab_pin.sym} -180 -580 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} -180 -610 0 0 {name=l35 lab=P2}
C {lab_pin.sym} -180 -550 0 0 {name=l36 lab=OUTB}
T {cross-coupled nmos: short, since its capacitance on OUT sets the regeneration time} 0 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -580 0 0 {name=MNA l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -580 0 0 {name=l37 lab=OUTB}
C {lab_pin.sym} 80 -580 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 80 -610 0 0 {name=l39 lab=OUTA}
C {lab_pin.sym} 80 -550 0 0 {name=l40 lab=VSS}
T {cross-coupled nmos: matches MNA} 260 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -580 0 0 {name=MNB l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -580 0 0 {name=l41 lab=OUTA}
C {lab_pin.sym} 340 -580 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 340 -610 0 0 {name=l43 lab=OUTB}
C {lab_pin.sym} 340 -550 0 0 {name=l44 lab=VSS}
T {reset: clears P1 within the low half of SAE; 0.4 um long, since a minimum device's mismatch moves its release} 520 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -580 0 0 {name=MRP1 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -580 0 0 {name=l45 lab=SAE_N}
C {lab_pin.sym} 600 -580 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 600 -610 0 0 {name=l47 lab=P1}
C {lab_pin.sym} 600 -550 0 0 {name=l48 lab=VSS}
T {reset: clears P2} -260 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -840 0 0 {name=MRP2 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -840 0 0 {name=l49 lab=SAE_N}
C {lab_pin.sym} -180 -840 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} -180 -870 0 0 {name=l51 lab=P2}
C {lab_pin.sym} -180 -810 0 0 {name=l52 lab=VSS}
T {reset: OUTA low so the SR latch holds} 0 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -840 0 0 {name=MRA l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -840 0 0 {name=l53 lab=SAE_N}
C {lab_pin.sym} 80 -840 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 80 -870 0 0 {name=l55 lab=OUTA}
C {lab_pin.sym} 80 -810 0 0 {name=l56 lab=VSS}
T {reset: OUTB low so the SR latch holds} 260 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -840 0 0 {name=MRB l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -840 0 0 {name=l57 lab=SAE_N}
C {lab_pin.sym} 340 -840 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 340 -870 0 0 {name=l59 lab=OUTB}
C {lab_pin.sym} 340 -810 0 0 {name=l60 lab=VSS}
T {NOR pull-up, series pair, 2u so Q settles within the tick} 520 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -840 0 0 {name=MQP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -840 0 0 {name=l61 lab=OUTA}
C {lab_pin.sym} 600 -840 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 600 -870 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 600 -810 0 0 {name=l64 lab=QS}
T {NOR pull-up, series pair} -260 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -1100 0 0 {name=MQP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -1100 0 0 {name=l65 lab=QB}
C {lab_pin.sym} -180 -1100 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} -180 -1130 0 0 {name=l67 lab=QS}
C {lab_pin.sym} -180 -1070 0 0 {name=l68 lab=Q}
T {set-reset input: 1u flips the latch early in the rise of OUTA} 0 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -1100 0 0 {name=MQN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -1100 0 0 {name=l69 lab=OUTA}
C {lab_pin.sym} 80 -1100 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 80 -1130 0 0 {name=l71 lab=Q}
C {lab_pin.sym} 80 -1070 0 0 {name=l72 lab=VSS}
T {holds Q low} 260 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -1100 0 0 {name=MQN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -1100 0 0 {name=l73 lab=QB}
C {lab_pin.sym} 340 -1100 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 340 -1130 0 0 {name=l75 lab=Q}
C {lab_pin.sym} 340 -1070 0 0 {name=l76 lab=VSS}
T {NOR pull-up, series pair} 520 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -1100 0 0 {name=MBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -1100 0 0 {name=l77 lab=OUTB}
C {lab_pin.sym} 600 -1100 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 600 -1130 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 600 -1070 0 0 {name=l80 lab=BS}
T {NOR pull-up, series pair} -260 -1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -1360 0 0 {name=MBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -1360 0 0 {name=l81 lab=Q}
C {lab_pin.sym} -180 -1360 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} -180 -1390 0 0 {name=l83 lab=BS}
C {lab_pin.sym} -180 -1330 0 0 {name=l84 lab=QB}
T {set-reset input, matches MQN1} 0 -1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -1360 0 0 {name=MBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -1360 0 0 {name=l85 lab=OUTB}
C {lab_pin.sym} 80 -1360 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 80 -1390 0 0 {name=l87 lab=QB}
C {lab_pin.sym} 80 -1330 0 0 {name=l88 lab=VSS}
T {holds QB low} 260 -1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -1360 0 0 {name=MBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -1360 0 0 {name=l89 lab=Q}
C {lab_pin.sym} 340 -1360 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 340 -1390 0 0 {name=l91 lab=QB}
C {lab_pin.sym} 340 -1330 0 0 {name=l92 lab=VSS}
T {sampling switch: VREF is at most 0.42 V, so an nmos alone passes it at 1.08 V and 0 C} 0 -1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -1620 0 0 {name=MSMP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -1620 0 0 {name=l93 lab=SMP}
C {lab_pin.sym} 80 -1650 0 0 {name=l94 lab=VREF}
C {lab_pin.sym} 80 -1590 0 0 {name=l95 lab=VREFC}
C {lab_pin.sym} 80 -1620 0 0 {name=l96 lab=VSS}
T {held reference: with the pair's VREFC side it matches the load on RBL, so the kick lands on both inputs alike} 260 -1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 -1620 0 0 {name=CREF model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -1650 0 0 {name=l97 lab=VREFC}
C {lab_pin.sym} 320 -1590 0 0 {name=l98 lab=VSS}
T {tail reset: TAIL floating between senses would couple RBL into VREFC} 520 -1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -1620 0 0 {name=MTR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -1620 0 0 {name=l99 lab=SAE_N}
C {lab_pin.sym} 600 -1650 0 0 {name=l100 lab=TAIL}
C {lab_pin.sym} 600 -1590 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 600 -1620 0 0 {name=l102 lab=VSS}
T {dummy drive: two inverters hold the dummies' edge back until the pair's channels form, so RBL is not pulled below VSS while the tail is still off} -260 -1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -1880 0 0 {name=MDP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -1880 0 0 {name=l103 lab=SAE_N}
C {lab_pin.sym} -180 -1880 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} -180 -1910 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} -180 -1850 0 0 {name=l106 lab=SAE_D}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -1880 0 0 {name=MDN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -1880 0 0 {name=l107 lab=SAE_N}
C {lab_pin.sym} 80 -1880 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 80 -1910 0 0 {name=l109 lab=SAE_D}
C {lab_pin.sym} 80 -1850 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -1880 0 0 {name=MDP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -1880 0 0 {name=l111 lab=SAE_D}
C {lab_pin.sym} 340 -1880 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 340 -1910 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 340 -1850 0 0 {name=l114 lab=SAE_DN}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -1880 0 0 {name=MDN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -1880 0 0 {name=l115 lab=SAE_D}
C {lab_pin.sym} 600 -1880 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 600 -1910 0 0 {name=l117 lab=SAE_DN}
C {lab_pin.sym} 600 -1850 0 0 {name=l118 lab=VSS}
T {switch dummy: half the switch, on SMP_N, takes back the channel charge that the switch leaves on VREFC as it opens} -260 -2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -2140 0 0 {name=MSIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -2140 0 0 {name=l119 lab=SMP}
C {lab_pin.sym} -180 -2140 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} -180 -2170 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} -180 -2110 0 0 {name=l122 lab=SMP_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -2140 0 0 {name=MSIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -2140 0 0 {name=l123 lab=SMP}
C {lab_pin.sym} 80 -2140 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 80 -2170 0 0 {name=l125 lab=SMP_N}
C {lab_pin.sym} 80 -2110 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -2140 0 0 {name=MSMD l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -2140 0 0 {name=l127 lab=SMP_N}
C {lab_pin.sym} 340 -2140 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 340 -2170 0 0 {name=l129 lab=VREFC}
C {lab_pin.sym} 340 -2110 0 0 {name=l130 lab=VREFC}
C {ipin.sym} -400 100 0 0 {name=p1 lab=SAE}
C {ipin.sym} -400 120 0 0 {name=p2 lab=RBL}
C {ipin.sym} -400 140 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 220 0 0 {name=p7 lab=SMP}
C {opin.sym} -400 160 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
