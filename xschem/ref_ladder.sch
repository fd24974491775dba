v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {enable inverter} -260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -60 0 0 {name=MEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -60 0 0 {name=l1 lab=REF_EN}
C {lab_pin.sym} -180 -60 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -180 -90 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -180 -30 0 0 {name=l4 lab=EN_N}
T {enable inverter} 0 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -60 0 0 {name=MEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -60 0 0 {name=l5 lab=REF_EN}
C {lab_pin.sym} 80 -60 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 80 -90 0 0 {name=l7 lab=EN_N}
C {lab_pin.sym} 80 -30 0 0 {name=l8 lab=VSS}
T {switch: off while REF_EN is low; 8u keeps its drop near 2% of the string} 260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -60 0 0 {name=MSW l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -60 0 0 {name=l9 lab=EN_N}
C {lab_pin.sym} 340 -60 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 340 -90 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 340 -30 0 0 {name=l12 lab=TOP}
T {string of 12.6 kOhm (96 uA at tt): VREF then settles within 2 mV by the first read that the mode rule allows} 520 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 -60 0 0 {name=RT w=1u l=9.7u model=rppd body=VSS spiceprefix=X b=2 m=1}
C {lab_pin.sym} 580 -90 0 0 {name=l13 lab=TOP}
C {lab_pin.sym} 580 -30 0 0 {name=l14 lab=TAPR}
T {retention tap near 0.32 VDD} -260 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -320 0 0 {name=RM w=1u l=3.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -350 0 0 {name=l15 lab=TAPR}
C {lab_pin.sym} -200 -290 0 0 {name=l16 lab=TAPF}
T {fast tap near 0.24 VDD} 0 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 -320 0 0 {name=RB w=1u l=11.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -350 0 0 {name=l17 lab=TAPF}
C {lab_pin.sym} 60 -290 0 0 {name=l18 lab=VSS}
T {0.1 pF: small, so VREF settles quickly after a MODE change} 260 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 -320 0 0 {name=CF model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -350 0 0 {name=l19 lab=TAPF}
C {lab_pin.sym} 320 -290 0 0 {name=l20 lab=VSS}
T {0.1 pF: as CF} 520 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 580 -320 0 0 {name=CR model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 580 -350 0 0 {name=l21 lab=TAPR}
C {lab_pin.sym} 580 -290 0 0 {name=l22 lab=VSS}
T {select inverter} -260 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -580 0 0 {name=MSP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -580 0 0 {name=l23 lab=REFSEL}
C {lab_pin.sym} -180 -580 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} -180 -610 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -180 -550 0 0 {name=l26 lab=SEL_N}
T {select inverter} 0 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -580 0 0 {name=MSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -580 0 0 {name=l27 lab=REFSEL}
C {lab_pin.sym} 80 -580 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 80 -610 0 0 {name=l29 lab=SEL_N}
C {lab_pin.sym} 80 -550 0 0 {name=l30 lab=VSS}
T {fast gate: nmos carries the low tap; wide against the short string} 260 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -580 0 0 {name=MFN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -580 0 0 {name=l31 lab=SEL_N}
C {lab_pin.sym} 340 -580 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 340 -610 0 0 {name=l33 lab=TAPF}
C {lab_pin.sym} 340 -550 0 0 {name=l34 lab=VREF}
T {fast gate, pmos half} 520 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -580 0 0 {name=MFP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -580 0 0 {name=l35 lab=REFSEL}
C {lab_pin.sym} 600 -580 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 600 -610 0 0 {name=l37 lab=VREF}
C {lab_pin.sym} 600 -550 0 0 {name=l38 lab=TAPF}
T {retention gate: nmos carries the low tap; as the fast gate} -260 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -840 0 0 {name=MRN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -840 0 0 {name=l39 lab=REFSEL}
C {lab_pin.sym} -180 -840 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} -180 -870 0 0 {name=l41 lab=TAPR}
C {lab_pin.sym} -180 -810 0 0 {name=l42 lab=VREF}
T {retention gate, pmos half} 0 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -840 0 0 {name=MRP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -840 0 0 {name=l43 lab=SEL_N}
C {lab_pin.sym} 80 -840 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 80 -870 0 0 {name=l45 lab=VREF}
C {lab_pin.sym} 80 -810 0 0 {name=l46 lab=TAPR}
T {0.09 pF: with the tap cap and 16 latch dummies VREF sees about 16 x C_RBL, so 16 kicks move it as far as one moves RBL} 260 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 -840 0 0 {name=CV model=cap_cmim w=7.7u l=7.7u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -870 0 0 {name=l47 lab=VREF}
C {lab_pin.sym} 320 -810 0 0 {name=l48 lab=VSS}
C {ipin.sym} -400 100 0 0 {name=p1 lab=REFSEL}
C {ipin.sym} -400 120 0 0 {name=p2 lab=REF_EN}
C {opin.sym} -400 140 0 0 {name=p3 lab=VREF}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 180 0 0 {name=p5 lab=VSS}
