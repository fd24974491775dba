v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {write: hv so WWL can swing to VPP and SN sees no gate leakage} -260 -190 0 0 0.2 0.2 {}
T {MW at the hv minimum, 0.3/0.45u: the shortest length already holds SN for milliseconds at tt} -260 -170 0 0 0.2 0.2 {}
T {MS 3u adds SN capacitance so the word-line fall costs less, and its two fingers share one drain to keep X small} 60 -150 0 0 0.2 0.2 {}
T {MR small drains keep the X dump on RBL low} 260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -60 0 0 {name=MW l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -60 0 0 {name=l1 lab=WWL}
C {lab_pin.sym} -100 -90 0 0 {name=l2 lab=WBL}
C {lab_pin.sym} -100 -30 0 0 {name=l3 lab=SN}
C {lab_pin.sym} -100 -60 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -60 0 0 {name=MS l=0.5u w=3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -60 0 0 {name=l5 lab=SN}
C {lab_pin.sym} 120 -90 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 120 -30 0 0 {name=l7 lab=X}
C {lab_pin.sym} 120 -60 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -60 0 0 {name=l9 lab=RWL_N}
C {lab_pin.sym} 320 -90 0 0 {name=l10 lab=X}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=RBL}
C {lab_pin.sym} 320 -60 0 0 {name=l12 lab=VDD}
C {ipin.sym} -300 60 0 0 {name=p1 lab=WWL}
C {iopin.sym} -300 80 0 0 {name=p2 lab=WBL}
C {ipin.sym} -300 100 0 0 {name=p3 lab=RWL_N}
C {iopin.sym} -300 120 0 0 {name=p4 lab=RBL}
C {iopin.sym} -300 140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p6 lab=VSS}
