v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {park at VDD, the level of least SN leakage, whenever WDRV is low} -60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=WDRV}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=WBL}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
T {holds WBL high for a stored 0 while WDRV is high} 180 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -60 0 0 {name=l5 lab=DL}
C {lab_pin.sym} 260 -90 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=WBL}
C {lab_pin.sym} 260 -60 0 0 {name=l8 lab=VDD}
T {DL holds the last word through reads, so the pull-down is gated by WDRV too} -60 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=MND l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -320 0 0 {name=l9 lab=DL}
C {lab_pin.sym} 20 -350 0 0 {name=l10 lab=WBL}
C {lab_pin.sym} 20 -290 0 0 {name=l11 lab=MID}
C {lab_pin.sym} 20 -320 0 0 {name=l12 lab=VSS}
T {series pair: WBL low within t1 for a stored 1} 180 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -320 0 0 {name=MNE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -320 0 0 {name=l13 lab=WDRV}
C {lab_pin.sym} 260 -350 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 260 -290 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 260 -320 0 0 {name=l16 lab=VSS}
C {ipin.sym} -300 100 0 0 {name=p1 lab=DL}
C {ipin.sym} -300 120 0 0 {name=p2 lab=WDRV}
C {opin.sym} -300 140 0 0 {name=p3 lab=WBL}
C {iopin.sym} -300 160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 180 0 0 {name=p5 lab=VSS}
