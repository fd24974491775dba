v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {closes 16 MR in about 40 ps} -60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=RWL_N}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
T {RWL_N low in about 40 ps} 180 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -60 0 0 {name=MN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -60 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 260 -90 0 0 {name=l6 lab=RWL_N}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 260 -60 0 0 {name=l8 lab=VSS}
C {ipin.sym} -300 100 0 0 {name=p1 lab=EN}
C {opin.sym} -300 120 0 0 {name=p2 lab=RWL_N}
C {iopin.sym} -300 140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p4 lab=VSS}
