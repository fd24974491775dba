v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {enable inverter} -60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=WDRV}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=WDRVB}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
T {enable inverter} 180 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -60 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -60 0 0 {name=l5 lab=WDRV}
C {lab_pin.sym} 260 -90 0 0 {name=l6 lab=WDRVB}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 260 -60 0 0 {name=l8 lab=VSS}
T {series pair puts WBL high 0.2 ns after WDRV} -60 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -320 0 0 {name=l9 lab=DL}
C {lab_pin.sym} 20 -350 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 20 -290 0 0 {name=l11 lab=MID}
C {lab_pin.sym} 20 -320 0 0 {name=l12 lab=VDD}
T {series pair puts WBL high 0.2 ns after WDRV} 180 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -320 0 0 {name=MPE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -320 0 0 {name=l13 lab=WDRVB}
C {lab_pin.sym} 260 -350 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 260 -290 0 0 {name=l15 lab=WBL}
C {lab_pin.sym} 260 -320 0 0 {name=l16 lab=VDD}
T {writes a low SN} -60 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -580 0 0 {name=MND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -580 0 0 {name=l17 lab=DL}
C {lab_pin.sym} 20 -610 0 0 {name=l18 lab=WBL}
C {lab_pin.sym} 20 -550 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -580 0 0 {name=l20 lab=VSS}
T {park gate to VSS} 180 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -580 0 0 {name=MNK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -580 0 0 {name=l21 lab=WDRVB}
C {lab_pin.sym} 260 -610 0 0 {name=l22 lab=WBL}
C {lab_pin.sym} 260 -550 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 260 -580 0 0 {name=l24 lab=VSS}
C {ipin.sym} -300 100 0 0 {name=p1 lab=DL}
C {ipin.sym} -300 120 0 0 {name=p2 lab=WDRV}
C {opin.sym} -300 140 0 0 {name=p3 lab=WBL}
C {iopin.sym} -300 160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 180 0 0 {name=p5 lab=VSS}
