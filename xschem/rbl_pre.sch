v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {discharges 16 drains and the wire in one tick with margin} -200 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=PRE}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=RBL}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VSS}
C {ipin.sym} -200 60 0 0 {name=p1 lab=PRE}
C {iopin.sym} -200 80 0 0 {name=p2 lab=RBL}
C {iopin.sym} -200 100 0 0 {name=p3 lab=VSS}
