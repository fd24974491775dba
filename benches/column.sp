* Column read: 16 read columns and latches on the shared reference, both modes, mismatch

.include build/spice/gc_array.spice
* KLU solves the operating point of the whole array about five times faster.
.option klu

* TIMING
* Access 0 runs in the starting mode (REFSEL = sel0). REFSEL changes at the start of access 1,
* and access kk runs in the other mode after kk - 1 idle accesses. Fast reads use row 0 and
* retention reads row 1.
.param tick=1.25n edge=70p rsrc=500
.param a0=5n n0=3 sel0=0 a1=10n n1=6 sel1=1
.param kk=1 s1={a0} sk={a0+(kk-1)*a1}

* STORED LEVELS
.param sx={vdd}
.param sa0=0 sa1=0 sa2=0 sa3=0 sa4=0 sa5=0 sa6=0 sa7=0 sa8=0 sa9=0 sa10=0 sa11=0 sa12=0 sa13=0 sa14=0 sa15=0
.param sb0=0 sb1=0 sb2=0 sb3=0 sb4=0 sb5=0 sb6=0 sb7=0 sb8=0 sb9=0 sb10=0 sb11=0 sb12=0 sb13=0 sb14=0 sb15=0
.param so0=0 so1=0 so2=0 so3=0 so4=0 so5=0 so6=0 so7=0 so8=0 so9=0 so10=0 so11=0 so12=0 so13=0 so14=0 so15=0

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0

* ARRAY
Xarr VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ RWL_N0 RWL_N1 RWL_N2 RWL_N3 RWL_N4 RWL_N5 RWL_N6 RWL_N7 RWL_N8 RWL_N9 RWL_N10 RWL_N11 RWL_N12 RWL_N13 RWL_N14 RWL_N15
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ PRE VDD VSS gc_array
Xrwl0 EN0 RWL_N0 VDD VSS rwl_drv
Xrwl1 EN1 RWL_N1 VDD VSS rwl_drv
Xrwl2 VSS RWL_N2 VDD VSS rwl_drv
Xrwl3 VSS RWL_N3 VDD VSS rwl_drv
Xrwl4 VSS RWL_N4 VDD VSS rwl_drv
Xrwl5 VSS RWL_N5 VDD VSS rwl_drv
Xrwl6 VSS RWL_N6 VDD VSS rwl_drv
Xrwl7 VSS RWL_N7 VDD VSS rwl_drv
Xrwl8 VSS RWL_N8 VDD VSS rwl_drv
Xrwl9 VSS RWL_N9 VDD VSS rwl_drv
Xrwl10 VSS RWL_N10 VDD VSS rwl_drv
Xrwl11 VSS RWL_N11 VDD VSS rwl_drv
Xrwl12 VSS RWL_N12 VDD VSS rwl_drv
Xrwl13 VSS RWL_N13 VDD VSS rwl_drv
Xrwl14 VSS RWL_N14 VDD VSS rwl_drv
Xrwl15 VSS RWL_N15 VDD VSS rwl_drv

* SENSE
Xref REFSEL REF_EN VREF VDD VSS ref_ladder
Xsa0 SAE RBL0 VREF Q0 VDD VSS sa_latch
Xsa1 SAE RBL1 VREF Q1 VDD VSS sa_latch
Xsa2 SAE RBL2 VREF Q2 VDD VSS sa_latch
Xsa3 SAE RBL3 VREF Q3 VDD VSS sa_latch
Xsa4 SAE RBL4 VREF Q4 VDD VSS sa_latch
Xsa5 SAE RBL5 VREF Q5 VDD VSS sa_latch
Xsa6 SAE RBL6 VREF Q6 VDD VSS sa_latch
Xsa7 SAE RBL7 VREF Q7 VDD VSS sa_latch
Xsa8 SAE RBL8 VREF Q8 VDD VSS sa_latch
Xsa9 SAE RBL9 VREF Q9 VDD VSS sa_latch
Xsa10 SAE RBL10 VREF Q10 VDD VSS sa_latch
Xsa11 SAE RBL11 VREF Q11 VDD VSS sa_latch
Xsa12 SAE RBL12 VREF Q12 VDD VSS sa_latch
Xsa13 SAE RBL13 VREF Q13 VDD VSS sa_latch
Xsa14 SAE RBL14 VREF Q14 VDD VSS sa_latch
Xsa15 SAE RBL15 VREF Q15 VDD VSS sa_latch
Xcq0 Q0 VSS cparasitic c=5f
Xcq1 Q1 VSS cparasitic c=5f
Xcq2 Q2 VSS cparasitic c=5f
Xcq3 Q3 VSS cparasitic c=5f
Xcq4 Q4 VSS cparasitic c=5f
Xcq5 Q5 VSS cparasitic c=5f
Xcq6 Q6 VSS cparasitic c=5f
Xcq7 Q7 VSS cparasitic c=5f
Xcq8 Q8 VSS cparasitic c=5f
Xcq9 Q9 VSS cparasitic c=5f
Xcq10 Q10 VSS cparasitic c=5f
Xcq11 Q11 VSS cparasitic c=5f
Xcq12 Q12 VSS cparasitic c=5f
Xcq13 Q13 VSS cparasitic c=5f
Xcq14 Q14 VSS cparasitic c=5f
Xcq15 Q15 VSS cparasitic c=5f
Xcsae SAE VSS cparasitic c=10f
Xcvref VREF VSS cparasitic c=10f

* SEQUENCER OUTPUTS
Vpre pre_s 0 PWL(0 {vdd} tick {vdd} {tick+edge} 0 {s1} 0 {s1+edge} {vdd} {sk+tick} {vdd} {sk+tick+edge} 0 {sk+a1} 0 {sk+a1+edge} {vdd})
Ven0 en0_s 0 PWL(0 0 tick 0 {tick+edge} {vdd*(1-sel0)} {(n0+1)*tick} {vdd*(1-sel0)} {(n0+1)*tick+edge} 0 {sk+tick} 0 {sk+tick+edge} {vdd*(1-sel1)} {sk+(n1+1)*tick} {vdd*(1-sel1)} {sk+(n1+1)*tick+edge} 0)
Ven1 en1_s 0 PWL(0 0 tick 0 {tick+edge} {vdd*sel0} {(n0+1)*tick} {vdd*sel0} {(n0+1)*tick+edge} 0 {sk+tick} 0 {sk+tick+edge} {vdd*sel1} {sk+(n1+1)*tick} {vdd*sel1} {sk+(n1+1)*tick+edge} 0)
Vsae sae_s 0 PWL(0 0 {n0*tick} 0 {n0*tick+edge} {vdd} {(n0+1)*tick} {vdd} {(n0+1)*tick+edge} 0 {sk+n1*tick} 0 {sk+n1*tick+edge} {vdd} {sk+(n1+1)*tick} {vdd} {sk+(n1+1)*tick+edge} 0)
Vrefsel refsel_s 0 PWL(0 {sel0*vdd} {s1} {sel0*vdd} {s1+edge} {sel1*vdd})
Vref_en ref_en_s 0 {vdd}
Rpre pre_s pre_i {rsrc}
Xbpre PRE pre_i VDD VSS sg13g2_buf_1
Ren0 en0_s en0_i {rsrc}
Xben0 EN0 en0_i VDD VSS sg13g2_buf_1
Ren1 en1_s en1_i {rsrc}
Xben1 EN1 en1_i VDD VSS sg13g2_buf_1
Rsae sae_s sae_i {rsrc}
Xbsae SAE sae_i VDD VSS sg13g2_buf_1
Rrefsel refsel_s refsel_i {rsrc}
Xbrefsel REFSEL refsel_i VDD VSS sg13g2_buf_1
Rref_en ref_en_s ref_en_i {rsrc}
Xbref_en REF_EN ref_en_i VDD VSS sg13g2_buf_1

* PRESET STORAGE NODES
* X of both read rows starts at VDD, as a cell that last held a low SN leaves it.
.ic v(xarr.xc0_0.sn)={sa0} v(xarr.xc1_0.sn)={sb0} v(xarr.xc0_0.x)={sx} v(xarr.xc1_0.x)={sx}
.ic v(xarr.xc0_1.sn)={sa1} v(xarr.xc1_1.sn)={sb1} v(xarr.xc0_1.x)={sx} v(xarr.xc1_1.x)={sx}
.ic v(xarr.xc0_2.sn)={sa2} v(xarr.xc1_2.sn)={sb2} v(xarr.xc0_2.x)={sx} v(xarr.xc1_2.x)={sx}
.ic v(xarr.xc0_3.sn)={sa3} v(xarr.xc1_3.sn)={sb3} v(xarr.xc0_3.x)={sx} v(xarr.xc1_3.x)={sx}
.ic v(xarr.xc0_4.sn)={sa4} v(xarr.xc1_4.sn)={sb4} v(xarr.xc0_4.x)={sx} v(xarr.xc1_4.x)={sx}
.ic v(xarr.xc0_5.sn)={sa5} v(xarr.xc1_5.sn)={sb5} v(xarr.xc0_5.x)={sx} v(xarr.xc1_5.x)={sx}
.ic v(xarr.xc0_6.sn)={sa6} v(xarr.xc1_6.sn)={sb6} v(xarr.xc0_6.x)={sx} v(xarr.xc1_6.x)={sx}
.ic v(xarr.xc0_7.sn)={sa7} v(xarr.xc1_7.sn)={sb7} v(xarr.xc0_7.x)={sx} v(xarr.xc1_7.x)={sx}
.ic v(xarr.xc0_8.sn)={sa8} v(xarr.xc1_8.sn)={sb8} v(xarr.xc0_8.x)={sx} v(xarr.xc1_8.x)={sx}
.ic v(xarr.xc0_9.sn)={sa9} v(xarr.xc1_9.sn)={sb9} v(xarr.xc0_9.x)={sx} v(xarr.xc1_9.x)={sx}
.ic v(xarr.xc0_10.sn)={sa10} v(xarr.xc1_10.sn)={sb10} v(xarr.xc0_10.x)={sx} v(xarr.xc1_10.x)={sx}
.ic v(xarr.xc0_11.sn)={sa11} v(xarr.xc1_11.sn)={sb11} v(xarr.xc0_11.x)={sx} v(xarr.xc1_11.x)={sx}
.ic v(xarr.xc0_12.sn)={sa12} v(xarr.xc1_12.sn)={sb12} v(xarr.xc0_12.x)={sx} v(xarr.xc1_12.x)={sx}
.ic v(xarr.xc0_13.sn)={sa13} v(xarr.xc1_13.sn)={sb13} v(xarr.xc0_13.x)={sx} v(xarr.xc1_13.x)={sx}
.ic v(xarr.xc0_14.sn)={sa14} v(xarr.xc1_14.sn)={sb14} v(xarr.xc0_14.x)={sx} v(xarr.xc1_14.x)={sx}
.ic v(xarr.xc0_15.sn)={sa15} v(xarr.xc1_15.sn)={sb15} v(xarr.xc0_15.x)={sx} v(xarr.xc1_15.x)={sx}
.ic v(xarr.xc2_0.sn)={so0} v(xarr.xc2_1.sn)={so1} v(xarr.xc2_2.sn)={so2} v(xarr.xc2_3.sn)={so3} v(xarr.xc2_4.sn)={so4} v(xarr.xc2_5.sn)={so5} v(xarr.xc2_6.sn)={so6} v(xarr.xc2_7.sn)={so7} v(xarr.xc2_8.sn)={so8} v(xarr.xc2_9.sn)={so9} v(xarr.xc2_10.sn)={so10} v(xarr.xc2_11.sn)={so11} v(xarr.xc2_12.sn)={so12} v(xarr.xc2_13.sn)={so13} v(xarr.xc2_14.sn)={so14} v(xarr.xc2_15.sn)={so15}
.ic v(xarr.xc3_0.sn)={so0} v(xarr.xc3_1.sn)={so1} v(xarr.xc3_2.sn)={so2} v(xarr.xc3_3.sn)={so3} v(xarr.xc3_4.sn)={so4} v(xarr.xc3_5.sn)={so5} v(xarr.xc3_6.sn)={so6} v(xarr.xc3_7.sn)={so7} v(xarr.xc3_8.sn)={so8} v(xarr.xc3_9.sn)={so9} v(xarr.xc3_10.sn)={so10} v(xarr.xc3_11.sn)={so11} v(xarr.xc3_12.sn)={so12} v(xarr.xc3_13.sn)={so13} v(xarr.xc3_14.sn)={so14} v(xarr.xc3_15.sn)={so15}
.ic v(xarr.xc4_0.sn)={so0} v(xarr.xc4_1.sn)={so1} v(xarr.xc4_2.sn)={so2} v(xarr.xc4_3.sn)={so3} v(xarr.xc4_4.sn)={so4} v(xarr.xc4_5.sn)={so5} v(xarr.xc4_6.sn)={so6} v(xarr.xc4_7.sn)={so7} v(xarr.xc4_8.sn)={so8} v(xarr.xc4_9.sn)={so9} v(xarr.xc4_10.sn)={so10} v(xarr.xc4_11.sn)={so11} v(xarr.xc4_12.sn)={so12} v(xarr.xc4_13.sn)={so13} v(xarr.xc4_14.sn)={so14} v(xarr.xc4_15.sn)={so15}
.ic v(xarr.xc5_0.sn)={so0} v(xarr.xc5_1.sn)={so1} v(xarr.xc5_2.sn)={so2} v(xarr.xc5_3.sn)={so3} v(xarr.xc5_4.sn)={so4} v(xarr.xc5_5.sn)={so5} v(xarr.xc5_6.sn)={so6} v(xarr.xc5_7.sn)={so7} v(xarr.xc5_8.sn)={so8} v(xarr.xc5_9.sn)={so9} v(xarr.xc5_10.sn)={so10} v(xarr.xc5_11.sn)={so11} v(xarr.xc5_12.sn)={so12} v(xarr.xc5_13.sn)={so13} v(xarr.xc5_14.sn)={so14} v(xarr.xc5_15.sn)={so15}
.ic v(xarr.xc6_0.sn)={so0} v(xarr.xc6_1.sn)={so1} v(xarr.xc6_2.sn)={so2} v(xarr.xc6_3.sn)={so3} v(xarr.xc6_4.sn)={so4} v(xarr.xc6_5.sn)={so5} v(xarr.xc6_6.sn)={so6} v(xarr.xc6_7.sn)={so7} v(xarr.xc6_8.sn)={so8} v(xarr.xc6_9.sn)={so9} v(xarr.xc6_10.sn)={so10} v(xarr.xc6_11.sn)={so11} v(xarr.xc6_12.sn)={so12} v(xarr.xc6_13.sn)={so13} v(xarr.xc6_14.sn)={so14} v(xarr.xc6_15.sn)={so15}
.ic v(xarr.xc7_0.sn)={so0} v(xarr.xc7_1.sn)={so1} v(xarr.xc7_2.sn)={so2} v(xarr.xc7_3.sn)={so3} v(xarr.xc7_4.sn)={so4} v(xarr.xc7_5.sn)={so5} v(xarr.xc7_6.sn)={so6} v(xarr.xc7_7.sn)={so7} v(xarr.xc7_8.sn)={so8} v(xarr.xc7_9.sn)={so9} v(xarr.xc7_10.sn)={so10} v(xarr.xc7_11.sn)={so11} v(xarr.xc7_12.sn)={so12} v(xarr.xc7_13.sn)={so13} v(xarr.xc7_14.sn)={so14} v(xarr.xc7_15.sn)={so15}
.ic v(xarr.xc8_0.sn)={so0} v(xarr.xc8_1.sn)={so1} v(xarr.xc8_2.sn)={so2} v(xarr.xc8_3.sn)={so3} v(xarr.xc8_4.sn)={so4} v(xarr.xc8_5.sn)={so5} v(xarr.xc8_6.sn)={so6} v(xarr.xc8_7.sn)={so7} v(xarr.xc8_8.sn)={so8} v(xarr.xc8_9.sn)={so9} v(xarr.xc8_10.sn)={so10} v(xarr.xc8_11.sn)={so11} v(xarr.xc8_12.sn)={so12} v(xarr.xc8_13.sn)={so13} v(xarr.xc8_14.sn)={so14} v(xarr.xc8_15.sn)={so15}
.ic v(xarr.xc9_0.sn)={so0} v(xarr.xc9_1.sn)={so1} v(xarr.xc9_2.sn)={so2} v(xarr.xc9_3.sn)={so3} v(xarr.xc9_4.sn)={so4} v(xarr.xc9_5.sn)={so5} v(xarr.xc9_6.sn)={so6} v(xarr.xc9_7.sn)={so7} v(xarr.xc9_8.sn)={so8} v(xarr.xc9_9.sn)={so9} v(xarr.xc9_10.sn)={so10} v(xarr.xc9_11.sn)={so11} v(xarr.xc9_12.sn)={so12} v(xarr.xc9_13.sn)={so13} v(xarr.xc9_14.sn)={so14} v(xarr.xc9_15.sn)={so15}
.ic v(xarr.xc10_0.sn)={so0} v(xarr.xc10_1.sn)={so1} v(xarr.xc10_2.sn)={so2} v(xarr.xc10_3.sn)={so3} v(xarr.xc10_4.sn)={so4} v(xarr.xc10_5.sn)={so5} v(xarr.xc10_6.sn)={so6} v(xarr.xc10_7.sn)={so7} v(xarr.xc10_8.sn)={so8} v(xarr.xc10_9.sn)={so9} v(xarr.xc10_10.sn)={so10} v(xarr.xc10_11.sn)={so11} v(xarr.xc10_12.sn)={so12} v(xarr.xc10_13.sn)={so13} v(xarr.xc10_14.sn)={so14} v(xarr.xc10_15.sn)={so15}
.ic v(xarr.xc11_0.sn)={so0} v(xarr.xc11_1.sn)={so1} v(xarr.xc11_2.sn)={so2} v(xarr.xc11_3.sn)={so3} v(xarr.xc11_4.sn)={so4} v(xarr.xc11_5.sn)={so5} v(xarr.xc11_6.sn)={so6} v(xarr.xc11_7.sn)={so7} v(xarr.xc11_8.sn)={so8} v(xarr.xc11_9.sn)={so9} v(xarr.xc11_10.sn)={so10} v(xarr.xc11_11.sn)={so11} v(xarr.xc11_12.sn)={so12} v(xarr.xc11_13.sn)={so13} v(xarr.xc11_14.sn)={so14} v(xarr.xc11_15.sn)={so15}
.ic v(xarr.xc12_0.sn)={so0} v(xarr.xc12_1.sn)={so1} v(xarr.xc12_2.sn)={so2} v(xarr.xc12_3.sn)={so3} v(xarr.xc12_4.sn)={so4} v(xarr.xc12_5.sn)={so5} v(xarr.xc12_6.sn)={so6} v(xarr.xc12_7.sn)={so7} v(xarr.xc12_8.sn)={so8} v(xarr.xc12_9.sn)={so9} v(xarr.xc12_10.sn)={so10} v(xarr.xc12_11.sn)={so11} v(xarr.xc12_12.sn)={so12} v(xarr.xc12_13.sn)={so13} v(xarr.xc12_14.sn)={so14} v(xarr.xc12_15.sn)={so15}
.ic v(xarr.xc13_0.sn)={so0} v(xarr.xc13_1.sn)={so1} v(xarr.xc13_2.sn)={so2} v(xarr.xc13_3.sn)={so3} v(xarr.xc13_4.sn)={so4} v(xarr.xc13_5.sn)={so5} v(xarr.xc13_6.sn)={so6} v(xarr.xc13_7.sn)={so7} v(xarr.xc13_8.sn)={so8} v(xarr.xc13_9.sn)={so9} v(xarr.xc13_10.sn)={so10} v(xarr.xc13_11.sn)={so11} v(xarr.xc13_12.sn)={so12} v(xarr.xc13_13.sn)={so13} v(xarr.xc13_14.sn)={so14} v(xarr.xc13_15.sn)={so15}
.ic v(xarr.xc14_0.sn)={so0} v(xarr.xc14_1.sn)={so1} v(xarr.xc14_2.sn)={so2} v(xarr.xc14_3.sn)={so3} v(xarr.xc14_4.sn)={so4} v(xarr.xc14_5.sn)={so5} v(xarr.xc14_6.sn)={so6} v(xarr.xc14_7.sn)={so7} v(xarr.xc14_8.sn)={so8} v(xarr.xc14_9.sn)={so9} v(xarr.xc14_10.sn)={so10} v(xarr.xc14_11.sn)={so11} v(xarr.xc14_12.sn)={so12} v(xarr.xc14_13.sn)={so13} v(xarr.xc14_14.sn)={so14} v(xarr.xc14_15.sn)={so15}
.ic v(xarr.xc15_0.sn)={so0} v(xarr.xc15_1.sn)={so1} v(xarr.xc15_2.sn)={so2} v(xarr.xc15_3.sn)={so3} v(xarr.xc15_4.sn)={so4} v(xarr.xc15_5.sn)={so5} v(xarr.xc15_6.sn)={so6} v(xarr.xc15_7.sn)={so7} v(xarr.xc15_8.sn)={so8} v(xarr.xc15_9.sn)={so9} v(xarr.xc15_10.sn)={so10} v(xarr.xc15_11.sn)={so11} v(xarr.xc15_12.sn)={so12} v(xarr.xc15_13.sn)={so13} v(xarr.xc15_14.sn)={so14} v(xarr.xc15_15.sn)={so15}

.save v(SAE) v(VREF) v(RBL0) v(Q0) v(RBL1) v(Q1) v(RBL2) v(Q2) v(RBL3) v(Q3) v(RBL4) v(Q4) v(RBL5) v(Q5) v(RBL6) v(Q6) v(RBL7) v(Q7) v(RBL8) v(Q8) v(RBL9) v(Q9) v(RBL10) v(Q10) v(RBL11) v(Q11) v(RBL12) v(Q12) v(RBL13) v(Q13) v(RBL14) v(Q14) v(RBL15) v(Q15)
+ v(xsa0.outa) v(xsa0.outb) v(xsa1.outa) v(xsa1.outb) v(xsa2.outa) v(xsa2.outb) v(xsa3.outa) v(xsa3.outb) v(xsa4.outa) v(xsa4.outb) v(xsa5.outa) v(xsa5.outb) v(xsa6.outa) v(xsa6.outb) v(xsa7.outa) v(xsa7.outb) v(xsa8.outa) v(xsa8.outb) v(xsa9.outa) v(xsa9.outb) v(xsa10.outa) v(xsa10.outb) v(xsa11.outa) v(xsa11.outb) v(xsa12.outa) v(xsa12.outb) v(xsa13.outa) v(xsa13.outb) v(xsa14.outa) v(xsa14.outb) v(xsa15.outa) v(xsa15.outb)

.control
setplot new
set keep = $curplot
let vd = @vdd[dc]
let vh = vd/2
set vhalf = "$&vh"
set vsupply = "$&vd"
let window = 0.03

* MODES
* Index 0 is fast mode (row 0 is read), 1 retention mode (row 1 is read).
let length_of = vector(2)
let length_of[0] = 5e-9
let length_of[1] = 10e-9
let sense_of = vector(2)
let sense_of[0] = 3
let sense_of[1] = 6
let kfirst = vector(2)
let kfirst[0] = 3
let kfirst[1] = 2
let guess = vector(2)
let guess[0] = vd - 0.64
let guess[1] = vd - 0.585
let gain_guess = -4

* RUNS
* 0, 1: find each read cell's failure levels from two reads, the second aimed at VREF
* 2, 3, 4: all-ones, all-zeros and checkerboard words, read settled in one mode and then
*          at the first access permitted after MODE changes
* 5, 6, 7: reads of each cell at the middle of its latch's offset bracket
let start_mode = vector(8)*0
let start_mode[2] = 1
let start_mode[4] = 1
let word = vector(8)*0 - 1
let word[2] = 1
let word[3] = 0
let word[4] = 2
let njob = 8

let res_rbl = vector(256)*0
let res_q = vector(256)*0
let res_kick = vector(256)*0
let res_vref = vector(16)*0
let res_mode = vector(16)*0
let res_bit = vector(256)*0
let res_sn = vector(256)*0
let lev1 = vector(32)*0
let lev0 = vector(32)*0
let slope = vector(32)*0
let sn_now = vector(32)*0
let so_now = vector(16)*0
let bit = vector(16)*0
let lo = vector(32)*0 - 0.08
let hi = vector(32)*0 + 0.08
let decide = 0
let last_sn = vector(32)*0
let last_diff = vector(32)*0

let job = 0
while job < njob
  let m0 = start_mode[job]
  let m1 = 1 - m0

  * storage levels of this run, in the order fast row, retention row
  let c = 0
  while c < 16
    let bit[c] = word[job]
    if word[job] = 2
      let bit[c] = 1 - (c - 2*floor(c/2))
    end
    let so_now[c] = 0
    if word[job] = 1
      let so_now[c] = vd - 0.2
    end
    if word[job] = 2
      let so_now[c] = bit[c]*(vd - 0.2)
    end
    let m = 0
    while m < 2
      let k = 16*m + c
      if job = 0
        let sn_now[k] = guess[m]
      end
      if job = 1
        let step = (res_vref[m] - res_rbl[k])/gain_guess
        if step > 0.15
          let step = 0.15
        end
        if step < -0.15
          let step = -0.15
        end
        let sn_now[k] = guess[m] + step
      end
      if word[job] >= 0
        let sn_now[k] = bit[c]*lev1[k] + (1 - bit[c])*lev0[k]
      end
      if job >= 5
        let want = (lo[k] + hi[k])/2
        let sn_now[k] = last_sn[k] + (want - last_diff[k])/slope[k]
      end
      let m = m + 1
    end
    let c = c + 1
  end

  let am = length_of[m0]
  let nm = sense_of[m0]
  alterparam a0 = $&am
  alterparam n0 = $&nm
  alterparam sel0 = $&m0
  let am = length_of[m1]
  let nm = sense_of[m1]
  alterparam a1 = $&am
  alterparam n1 = $&nm
  alterparam sel1 = $&m1
  let kk = kfirst[m1]
  alterparam kk = $&kk
  let stop = length_of[m0] + kk*length_of[m1]
  let c = 0
  while c < 16
    let xa = sn_now[c]
    let xb = sn_now[16 + c]
    let xo = so_now[c]
    alterparam sa{$&c} = $&xa
    alterparam sb{$&c} = $&xb
    alterparam so{$&c} = $&xo
    let c = c + 1
  end
  reset
  tran 0.5n $&stop
  set run = $curplot

  let rb = vector(32)*0
  let rq = vector(32)*0
  let rk = vector(32)*0
  let rv = vector(2)*0
  let tslow = 0
  let p = 0
  while p < 2
    let nrise = 1 + p
    meas tran ts when v(sae)=$vhalf rise=$&nrise
    let tb = ts - 0.25e-9
    let tq = ts + 1.0e-9
    meas tran vr find v(vref) at=$&ts
    let rv[p] = vr
    let c = 0
    while c < 16
      let i = 16*p + c
      meas tran rbc find v(rbl{$&c}) at=$&ts
      meas tran rbb find v(rbl{$&c}) at=$&tb
      meas tran qc find v(q{$&c}) at=$&tq
      let outsum = v(xsa{$&c}.outa) + v(xsa{$&c}.outb)
      meas tran tdec when outsum=$vhalf rise=1 from=$&ts
      meas tran rba find v(rbl{$&c}) at=$&tdec
      meas tran vra find v(vref) at=$&tdec
      let rb[i] = rbc
      let rq[i] = qc/$vsupply
      let rk[i] = (rba - rbc - (rbc - rbb)*(tdec - ts)/0.25e-9) - (vra - vr)
      if tdec - ts > tslow
        let tslow = tdec - ts
      end
      let c = c + 1
    end
    let p = p + 1
  end
  setplot $keep

  * file the two reads by mode
  let p = 0
  while p < 2
    let m = m0*(1 - p) + m1*p
    let res_vref[2*job + m] = {$run}.rv[p]
    let res_mode[2*job + m] = m
    let c = 0
    while c < 16
      let i = 32*job + 16*m + c
      let k = 16*p + c
      let res_rbl[i] = {$run}.rb[k]
      let res_q[i] = {$run}.rq[k]
      let res_kick[i] = {$run}.rk[k]
      let res_bit[i] = bit[c]
      let res_sn[i] = sn_now[16*m + c]
      let c = c + 1
    end
    let p = p + 1
  end
  if word[job] >= 0
    let slowest = {$run}.tslow
    if slowest > decide
      let decide = slowest
    end
  end
  destroy $run

  * failure levels of each read cell, on the line through its two calibration reads
  if job = 1
    let k = 0
    while k < 32
      let m = floor(k/16)
      let ds = res_sn[32 + k] - res_sn[k]
      let slope[k] = gain_guess
      if abs(ds) > 0.002
        let slope[k] = (res_rbl[32 + k] - res_rbl[k])/ds
      end
      if slope[k] > -0.5
        let slope[k] = gain_guess
      end
      let lev1[k] = res_sn[32 + k] + (res_vref[2 + m] + window - res_rbl[32 + k])/slope[k]
      let lev0[k] = res_sn[32 + k] + (res_vref[2 + m] - window - res_rbl[32 + k])/slope[k]
      let k = k + 1
    end
  end

  * offset brackets, in RBL - VREF at SAE, from every read so far
  let k = 0
  while k < 32
    let m = floor(k/16)
    let i = 32*job + k
    let dd = res_rbl[i] - res_vref[2*job + m]
    let last_sn[k] = res_sn[i]
    let last_diff[k] = dd
    if res_q[i] > 0.5
      if dd < hi[k]
        let hi[k] = dd
      end
    else
      if dd > lo[k]
        let lo[k] = dd
      end
    end
    let k = k + 1
  end
  let job = job + 1
end
let offset = (lo + hi)/2

* FIGURES
let worst = 1
let worst_at = 0
let errors = 0
let kmax = 0
let job = 2
while job < 5
  let k = 0
  while k < 32
    let m = floor(k/16)
    let i = 32*job + k
    let dd = res_rbl[i] - res_vref[2*job + m]
    let mg = (2*res_bit[i] - 1)*(dd - offset[k])
    if mg < worst
      let worst = mg
      let worst_at = i
    end
    if res_q[i] > 0.5
      if res_bit[i] < 0.5
        let errors = errors + 1
      end
    else
      if res_bit[i] > 0.5
        let errors = errors + 1
      end
    end
    if word[job] < 2
      if abs(res_kick[i]) > kmax
        let kmax = abs(res_kick[i])
      end
    end
    let k = k + 1
  end
  let job = job + 1
end
let wm = floor((worst_at - 32*floor(worst_at/32))/16)
let wj = floor(worst_at/32)
let rbl1 = 2
let rbl0 = -1
let job = 2
while job < 5
  let c = 0
  while c < 16
    let i = 32*job + 16*wm + c
    if res_bit[i] > 0.5
      if res_rbl[i] < rbl1
        let rbl1 = res_rbl[i]
      end
    else
      if res_rbl[i] > rbl0
        let rbl0 = res_rbl[i]
      end
    end
    let c = c + 1
  end
  let job = job + 1
end
let margin_mv = 1000*worst
let kick_diff_mv = 1000*kmax
let rbl1_mv = 1000*rbl1
let rbl0_mv = 1000*rbl0
let vref_mv = 1000*res_vref[2*wj + wm]
let worst_mode = wm
let decide_ns = 1e9*decide
let offset_fast = offset[0,15]
let offset_ret = offset[16,31]
let offset_fast_mv = 1000*mean(offset_fast)
let offset_ret_mv = 1000*mean(offset_ret)
let offset_rms_mv = 1000*sqrt((mean((offset_fast - mean(offset_fast))^2) + mean((offset_ret - mean(offset_ret))^2))/2)
let bracket_mv = 1000*vecmax(hi - lo)
let vref_fast_mv = 1000*res_vref[2]
let vref_ret_mv = 1000*res_vref[3]
let lev1_fast = lev1[0,15]
let lev0_fast = lev0[0,15]
let lev1_ret = lev1[16,31]
let lev0_ret = lev0[16,31]
let sn1_fast_mv = 1000*mean(lev1_fast)
let sn0_fast_mv = 1000*mean(lev0_fast)
let sn1_ret_mv = 1000*mean(lev1_ret)
let sn0_ret_mv = 1000*mean(lev0_ret)
let job = 2
while job < 5
  let m = 0
  while m < 2
    let j = 2*job + m
    let lo1 = 1
    let hi0 = -1
    let c = 0
    while c < 16
      let i = 32*job + 16*m + c
      let dd = res_rbl[i] - res_vref[j]
      if res_bit[i] > 0.5
        if dd < lo1
          let lo1 = dd
        end
      else
        if dd > hi0
          let hi0 = dd
        end
      end
      let c = c + 1
    end
    let vr = res_vref[j]
    echo run $&job mode $&m vref $&vr ones_lowest $&lo1 zeros_highest $&hi0
    let m = m + 1
  end
  let job = job + 1
end
echo offset fast $&offset_fast
echo offset retention $&offset_ret
print margin_mv errors kick_diff_mv rbl1_mv rbl0_mv vref_mv worst_mode
print offset_fast_mv offset_ret_mv offset_rms_mv bracket_mv decide_ns
print vref_fast_mv vref_ret_mv sn1_fast_mv sn0_fast_mv sn1_ret_mv sn0_ret_mv
.endc
.end

