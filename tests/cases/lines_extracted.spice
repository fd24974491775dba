* The cells of a hand-written case for benches/lines_check.tcl
* gc_array, extracted by Magic
.subckt gc_array WWL0 WWL1 RWL_N0 RWL_N1 WBL0 WBL1 RBL0 RBL1 PRE VDD VSS
X0 WBL0 WWL0 xc0_0_sn VSS sg13_hv_nmos w=0.3u l=0.45u
Cw0 RBL0 VSS 4e-15
Cw1 RBL0 WBL0 1e-15
Cw2 RBL1 VSS 6e-15
Cw3 PRE RBL1 0.5f
Cw4 WBL0 VSS 3e-15
Cw5 WBL1 VSS 2.5e-15
Cw6 WWL0 VSS 7e-15
Cw7 WWL1 VSS 6e-15
Cw8 WWL1 xc1_0_sn 1.5e-15
Cw9 RWL_N0 VSS 9e-15
Cw10 RWL_N1 VSS 8e-15
Cw11 xc0_0_sn xc1_0_sn 20e-18
Cw12 xc0_0_sn xc0_1_sn 30e-18
Cw13 xc0_1_sn xc1_1_sn 18e-18
.ends
