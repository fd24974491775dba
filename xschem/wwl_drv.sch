v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {drives the wide MN2 gate} -60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
T {drives the wide MN2 gate} 180 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -60 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -60 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 260 -90 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 260 -60 0 0 {name=l8 lab=VSS}
T {drives the wide MN1 gate} 420 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -60 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -60 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} 500 -90 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=END}
C {lab_pin.sym} 500 -60 0 0 {name=l12 lab=VDD}
T {drives the wide MN1 gate} 660 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -60 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -60 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} 740 -90 0 0 {name=l14 lab=END}
C {lab_pin.sym} 740 -30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 740 -60 0 0 {name=l16 lab=VSS}
T {pulls the M3P gate down from a 1.08 V gate} -60 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -320 0 0 {name=MN1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -320 0 0 {name=l17 lab=END}
C {lab_pin.sym} 20 -350 0 0 {name=l18 lab=A}
C {lab_pin.sym} 20 -290 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -320 0 0 {name=l20 lab=VSS}
T {B falls fast to start the WWL fall} 180 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -320 0 0 {name=MN2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -320 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 260 -350 0 0 {name=l22 lab=B}
C {lab_pin.sym} 260 -290 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 260 -320 0 0 {name=l24 lab=VSS}
T {keeper, weak against MN1 at sf_cold} 420 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -320 0 0 {name=MP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -320 0 0 {name=l25 lab=B}
C {lab_pin.sym} 500 -350 0 0 {name=l26 lab=VPP}
C {lab_pin.sym} 500 -290 0 0 {name=l27 lab=A}
C {lab_pin.sym} 500 -320 0 0 {name=l28 lab=VPP}
T {keeper, weak against MN2 at sf_cold} 660 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -320 0 0 {name=MP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -320 0 0 {name=l29 lab=A}
C {lab_pin.sym} 740 -350 0 0 {name=l30 lab=VPP}
C {lab_pin.sym} 740 -290 0 0 {name=l31 lab=B}
C {lab_pin.sym} 740 -320 0 0 {name=l32 lab=VPP}
T {lifts A fast once B falls} -60 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -580 0 0 {name=MA1 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -580 0 0 {name=l33 lab=B}
C {lab_pin.sym} 20 -610 0 0 {name=l34 lab=VPP}
C {lab_pin.sym} 20 -550 0 0 {name=l35 lab=AS}
C {lab_pin.sym} 20 -580 0 0 {name=l36 lab=VPP}
T {open until WWL is high, so MN1 never fights it} 180 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -580 0 0 {name=MA2 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -580 0 0 {name=l37 lab=WB}
C {lab_pin.sym} 260 -610 0 0 {name=l38 lab=AS}
C {lab_pin.sym} 260 -550 0 0 {name=l39 lab=A}
C {lab_pin.sym} 260 -580 0 0 {name=l40 lab=VPP}
T {lifts B fast once A falls} 420 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -580 0 0 {name=MB1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -580 0 0 {name=l41 lab=A}
C {lab_pin.sym} 500 -610 0 0 {name=l42 lab=VPP}
C {lab_pin.sym} 500 -550 0 0 {name=l43 lab=BS}
C {lab_pin.sym} 500 -580 0 0 {name=l44 lab=VPP}
T {open while WD is high, so MN2 never fights it} 660 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -580 0 0 {name=MB2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -580 0 0 {name=l45 lab=WD}
C {lab_pin.sym} 740 -610 0 0 {name=l46 lab=BS}
C {lab_pin.sym} 740 -550 0 0 {name=l47 lab=B}
C {lab_pin.sym} 740 -580 0 0 {name=l48 lab=VPP}
T {senses WWL for the assists} -60 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -840 0 0 {name=MFP l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -840 0 0 {name=l49 lab=WWL}
C {lab_pin.sym} 20 -870 0 0 {name=l50 lab=VPP}
C {lab_pin.sym} 20 -810 0 0 {name=l51 lab=WB}
C {lab_pin.sym} 20 -840 0 0 {name=l52 lab=VPP}
T {long, so WB falls after B is fully high} 180 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -840 0 0 {name=MFN l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -840 0 0 {name=l53 lab=WWL}
C {lab_pin.sym} 260 -870 0 0 {name=l54 lab=WB}
C {lab_pin.sym} 260 -810 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 260 -840 0 0 {name=l56 lab=VSS}
T {delayed copy of WWL} 420 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -840 0 0 {name=MGP l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -840 0 0 {name=l57 lab=WB}
C {lab_pin.sym} 500 -870 0 0 {name=l58 lab=VPP}
C {lab_pin.sym} 500 -810 0 0 {name=l59 lab=WD}
C {lab_pin.sym} 500 -840 0 0 {name=l60 lab=VPP}
T {delayed copy of WWL} 660 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -840 0 0 {name=MGN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -840 0 0 {name=l61 lab=WB}
C {lab_pin.sym} 740 -870 0 0 {name=l62 lab=WD}
C {lab_pin.sym} 740 -810 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 740 -840 0 0 {name=l64 lab=VSS}
T {WWL at VPP 0.65 ns after EN at ss_cold} -60 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1100 0 0 {name=M3P l=0.4u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -1100 0 0 {name=l65 lab=A}
C {lab_pin.sym} 20 -1130 0 0 {name=l66 lab=VPP}
C {lab_pin.sym} 20 -1070 0 0 {name=l67 lab=WWL}
C {lab_pin.sym} 20 -1100 0 0 {name=l68 lab=VPP}
T {narrow to set the 0.4 to 0.5 ns fall} 180 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -1100 0 0 {name=M3N l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1100 0 0 {name=l69 lab=A}
C {lab_pin.sym} 260 -1130 0 0 {name=l70 lab=WWL}
C {lab_pin.sym} 260 -1070 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 260 -1100 0 0 {name=l72 lab=VSS}
C {ipin.sym} -300 100 0 0 {name=p1 lab=EN}
C {opin.sym} -300 120 0 0 {name=p2 lab=WWL}
C {iopin.sym} -300 140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p4 lab=VPP}
C {iopin.sym} -300 180 0 0 {name=p5 lab=VSS}
