* Column read: 16 read columns and latches on the shared reference, both modes, mismatch

.include build/spice/gc_array.spice
* The operating point with preset storage nodes always fails its direct Newton attempt, so
* go straight to gmin stepping. reltol 1e-3 halves the time points and moves margin_mv by
* under 1 mV at tt.
.option klu noopiter noinit reltol=1e-3

* TIMING
* Four reads, row k in access start sk, sensed at tick nk (3 fast, 6 retention) and ending
* after lk ticks. SAE fires in read k when fk is 1. REFSEL is ref0 until c1, ref1 until c2,
* then ref2.
.param tick=1.25n edge=70p rsrc=500
.param s0=0 n0=6 l0=7 f0=0 s1=8.75n n1=3 l1=4 f1=0 s2=13.75n n2=3 l2=4 f2=0 s3=18.75n n3=6 l3=7 f3=1
.param ref0=1 ref1=1 ref2=1 c1=10n c2=30n

* STORED LEVELS
.param sx={vdd}
.param r0_0=0 r0_1=0 r0_2=0 r0_3=0 r0_4=0 r0_5=0 r0_6=0 r0_7=0 r0_8=0 r0_9=0 r0_10=0 r0_11=0 r0_12=0 r0_13=0 r0_14=0 r0_15=0
.param r1_0=0 r1_1=0 r1_2=0 r1_3=0 r1_4=0 r1_5=0 r1_6=0 r1_7=0 r1_8=0 r1_9=0 r1_10=0 r1_11=0 r1_12=0 r1_13=0 r1_14=0 r1_15=0
.param r2_0=0 r2_1=0 r2_2=0 r2_3=0 r2_4=0 r2_5=0 r2_6=0 r2_7=0 r2_8=0 r2_9=0 r2_10=0 r2_11=0 r2_12=0 r2_13=0 r2_14=0 r2_15=0
.param r3_0=0 r3_1=0 r3_2=0 r3_3=0 r3_4=0 r3_5=0 r3_6=0 r3_7=0 r3_8=0 r3_9=0 r3_10=0 r3_11=0 r3_12=0 r3_13=0 r3_14=0 r3_15=0
.param bg0=0 bg1=0 bg2=0 bg3=0 bg4=0 bg5=0 bg6=0 bg7=0 bg8=0 bg9=0 bg10=0 bg11=0 bg12=0 bg13=0 bg14=0 bg15=0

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
Xrwl2 EN2 RWL_N2 VDD VSS rwl_drv
Xrwl3 EN3 RWL_N3 VDD VSS rwl_drv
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
Vpre pre_s 0 PWL(0 {vdd} {s0+tick} {vdd} {s0+tick+edge} 0 {s0+l0*tick} 0 {s0+l0*tick+edge} {vdd} {s1+tick} {vdd} {s1+tick+edge} 0 {s1+l1*tick} 0 {s1+l1*tick+edge} {vdd} {s2+tick} {vdd} {s2+tick+edge} 0 {s2+l2*tick} 0 {s2+l2*tick+edge} {vdd} {s3+tick} {vdd} {s3+tick+edge} 0 {s3+l3*tick} 0 {s3+l3*tick+edge} {vdd})
Ven0 en0_s 0 PWL(0 0 {s0+tick} 0 {s0+tick+edge} {vdd} {s0+(n0+1)*tick} {vdd} {s0+(n0+1)*tick+edge} 0)
Ven1 en1_s 0 PWL(0 0 {s1+tick} 0 {s1+tick+edge} {vdd} {s1+(n1+1)*tick} {vdd} {s1+(n1+1)*tick+edge} 0)
Ven2 en2_s 0 PWL(0 0 {s2+tick} 0 {s2+tick+edge} {vdd} {s2+(n2+1)*tick} {vdd} {s2+(n2+1)*tick+edge} 0)
Ven3 en3_s 0 PWL(0 0 {s3+tick} 0 {s3+tick+edge} {vdd} {s3+(n3+1)*tick} {vdd} {s3+(n3+1)*tick+edge} 0)
Vsae sae_s 0 PWL(0 0 {s0+n0*tick} 0 {s0+n0*tick+edge} {f0*vdd} {s0+(n0+1)*tick} {f0*vdd} {s0+(n0+1)*tick+edge} 0 {s1+n1*tick} 0 {s1+n1*tick+edge} {f1*vdd} {s1+(n1+1)*tick} {f1*vdd} {s1+(n1+1)*tick+edge} 0 {s2+n2*tick} 0 {s2+n2*tick+edge} {f2*vdd} {s2+(n2+1)*tick} {f2*vdd} {s2+(n2+1)*tick+edge} 0 {s3+n3*tick} 0 {s3+n3*tick+edge} {f3*vdd} {s3+(n3+1)*tick} {f3*vdd} {s3+(n3+1)*tick+edge} 0)
Vrefsel refsel_s 0 PWL(0 {ref0*vdd} {c1} {ref0*vdd} {c1+edge} {ref1*vdd} {c2} {ref1*vdd} {c2+edge} {ref2*vdd})
Vref_en ref_en_s 0 {vdd}
Rpre pre_s pre_i {rsrc}
Xbpre PRE pre_i VDD VSS sg13g2_buf_1
Ren0 en0_s en0_i {rsrc}
Xben0 EN0 en0_i VDD VSS sg13g2_buf_1
Ren1 en1_s en1_i {rsrc}
Xben1 EN1 en1_i VDD VSS sg13g2_buf_1
Ren2 en2_s en2_i {rsrc}
Xben2 EN2 en2_i VDD VSS sg13g2_buf_1
Ren3 en3_s en3_i {rsrc}
Xben3 EN3 en3_i VDD VSS sg13g2_buf_1
Rsae sae_s sae_i {rsrc}
Xbsae SAE sae_i VDD VSS sg13g2_buf_1
Rrefsel refsel_s refsel_i {rsrc}
Xbrefsel REFSEL refsel_i VDD VSS sg13g2_buf_1
Rref_en ref_en_s ref_en_i {rsrc}
Xbref_en REF_EN ref_en_i VDD VSS sg13g2_buf_1

* PRESET STORAGE NODES
* X of the four read rows starts at VDD, as a cell that last held a low SN leaves it.
.ic v(xarr.xc0_0.sn)={r0_0} v(xarr.xc0_0.x)={sx} v(xarr.xc1_0.sn)={r1_0} v(xarr.xc1_0.x)={sx} v(xarr.xc2_0.sn)={r2_0} v(xarr.xc2_0.x)={sx} v(xarr.xc3_0.sn)={r3_0} v(xarr.xc3_0.x)={sx}
.ic v(xarr.xc0_1.sn)={r0_1} v(xarr.xc0_1.x)={sx} v(xarr.xc1_1.sn)={r1_1} v(xarr.xc1_1.x)={sx} v(xarr.xc2_1.sn)={r2_1} v(xarr.xc2_1.x)={sx} v(xarr.xc3_1.sn)={r3_1} v(xarr.xc3_1.x)={sx}
.ic v(xarr.xc0_2.sn)={r0_2} v(xarr.xc0_2.x)={sx} v(xarr.xc1_2.sn)={r1_2} v(xarr.xc1_2.x)={sx} v(xarr.xc2_2.sn)={r2_2} v(xarr.xc2_2.x)={sx} v(xarr.xc3_2.sn)={r3_2} v(xarr.xc3_2.x)={sx}
.ic v(xarr.xc0_3.sn)={r0_3} v(xarr.xc0_3.x)={sx} v(xarr.xc1_3.sn)={r1_3} v(xarr.xc1_3.x)={sx} v(xarr.xc2_3.sn)={r2_3} v(xarr.xc2_3.x)={sx} v(xarr.xc3_3.sn)={r3_3} v(xarr.xc3_3.x)={sx}
.ic v(xarr.xc0_4.sn)={r0_4} v(xarr.xc0_4.x)={sx} v(xarr.xc1_4.sn)={r1_4} v(xarr.xc1_4.x)={sx} v(xarr.xc2_4.sn)={r2_4} v(xarr.xc2_4.x)={sx} v(xarr.xc3_4.sn)={r3_4} v(xarr.xc3_4.x)={sx}
.ic v(xarr.xc0_5.sn)={r0_5} v(xarr.xc0_5.x)={sx} v(xarr.xc1_5.sn)={r1_5} v(xarr.xc1_5.x)={sx} v(xarr.xc2_5.sn)={r2_5} v(xarr.xc2_5.x)={sx} v(xarr.xc3_5.sn)={r3_5} v(xarr.xc3_5.x)={sx}
.ic v(xarr.xc0_6.sn)={r0_6} v(xarr.xc0_6.x)={sx} v(xarr.xc1_6.sn)={r1_6} v(xarr.xc1_6.x)={sx} v(xarr.xc2_6.sn)={r2_6} v(xarr.xc2_6.x)={sx} v(xarr.xc3_6.sn)={r3_6} v(xarr.xc3_6.x)={sx}
.ic v(xarr.xc0_7.sn)={r0_7} v(xarr.xc0_7.x)={sx} v(xarr.xc1_7.sn)={r1_7} v(xarr.xc1_7.x)={sx} v(xarr.xc2_7.sn)={r2_7} v(xarr.xc2_7.x)={sx} v(xarr.xc3_7.sn)={r3_7} v(xarr.xc3_7.x)={sx}
.ic v(xarr.xc0_8.sn)={r0_8} v(xarr.xc0_8.x)={sx} v(xarr.xc1_8.sn)={r1_8} v(xarr.xc1_8.x)={sx} v(xarr.xc2_8.sn)={r2_8} v(xarr.xc2_8.x)={sx} v(xarr.xc3_8.sn)={r3_8} v(xarr.xc3_8.x)={sx}
.ic v(xarr.xc0_9.sn)={r0_9} v(xarr.xc0_9.x)={sx} v(xarr.xc1_9.sn)={r1_9} v(xarr.xc1_9.x)={sx} v(xarr.xc2_9.sn)={r2_9} v(xarr.xc2_9.x)={sx} v(xarr.xc3_9.sn)={r3_9} v(xarr.xc3_9.x)={sx}
.ic v(xarr.xc0_10.sn)={r0_10} v(xarr.xc0_10.x)={sx} v(xarr.xc1_10.sn)={r1_10} v(xarr.xc1_10.x)={sx} v(xarr.xc2_10.sn)={r2_10} v(xarr.xc2_10.x)={sx} v(xarr.xc3_10.sn)={r3_10} v(xarr.xc3_10.x)={sx}
.ic v(xarr.xc0_11.sn)={r0_11} v(xarr.xc0_11.x)={sx} v(xarr.xc1_11.sn)={r1_11} v(xarr.xc1_11.x)={sx} v(xarr.xc2_11.sn)={r2_11} v(xarr.xc2_11.x)={sx} v(xarr.xc3_11.sn)={r3_11} v(xarr.xc3_11.x)={sx}
.ic v(xarr.xc0_12.sn)={r0_12} v(xarr.xc0_12.x)={sx} v(xarr.xc1_12.sn)={r1_12} v(xarr.xc1_12.x)={sx} v(xarr.xc2_12.sn)={r2_12} v(xarr.xc2_12.x)={sx} v(xarr.xc3_12.sn)={r3_12} v(xarr.xc3_12.x)={sx}
.ic v(xarr.xc0_13.sn)={r0_13} v(xarr.xc0_13.x)={sx} v(xarr.xc1_13.sn)={r1_13} v(xarr.xc1_13.x)={sx} v(xarr.xc2_13.sn)={r2_13} v(xarr.xc2_13.x)={sx} v(xarr.xc3_13.sn)={r3_13} v(xarr.xc3_13.x)={sx}
.ic v(xarr.xc0_14.sn)={r0_14} v(xarr.xc0_14.x)={sx} v(xarr.xc1_14.sn)={r1_14} v(xarr.xc1_14.x)={sx} v(xarr.xc2_14.sn)={r2_14} v(xarr.xc2_14.x)={sx} v(xarr.xc3_14.sn)={r3_14} v(xarr.xc3_14.x)={sx}
.ic v(xarr.xc0_15.sn)={r0_15} v(xarr.xc0_15.x)={sx} v(xarr.xc1_15.sn)={r1_15} v(xarr.xc1_15.x)={sx} v(xarr.xc2_15.sn)={r2_15} v(xarr.xc2_15.x)={sx} v(xarr.xc3_15.sn)={r3_15} v(xarr.xc3_15.x)={sx}
.ic v(xarr.xc4_0.sn)={bg0} v(xarr.xc4_1.sn)={bg1} v(xarr.xc4_2.sn)={bg2} v(xarr.xc4_3.sn)={bg3} v(xarr.xc4_4.sn)={bg4} v(xarr.xc4_5.sn)={bg5} v(xarr.xc4_6.sn)={bg6} v(xarr.xc4_7.sn)={bg7} v(xarr.xc4_8.sn)={bg8} v(xarr.xc4_9.sn)={bg9} v(xarr.xc4_10.sn)={bg10} v(xarr.xc4_11.sn)={bg11} v(xarr.xc4_12.sn)={bg12} v(xarr.xc4_13.sn)={bg13} v(xarr.xc4_14.sn)={bg14} v(xarr.xc4_15.sn)={bg15}
.ic v(xarr.xc5_0.sn)={bg0} v(xarr.xc5_1.sn)={bg1} v(xarr.xc5_2.sn)={bg2} v(xarr.xc5_3.sn)={bg3} v(xarr.xc5_4.sn)={bg4} v(xarr.xc5_5.sn)={bg5} v(xarr.xc5_6.sn)={bg6} v(xarr.xc5_7.sn)={bg7} v(xarr.xc5_8.sn)={bg8} v(xarr.xc5_9.sn)={bg9} v(xarr.xc5_10.sn)={bg10} v(xarr.xc5_11.sn)={bg11} v(xarr.xc5_12.sn)={bg12} v(xarr.xc5_13.sn)={bg13} v(xarr.xc5_14.sn)={bg14} v(xarr.xc5_15.sn)={bg15}
.ic v(xarr.xc6_0.sn)={bg0} v(xarr.xc6_1.sn)={bg1} v(xarr.xc6_2.sn)={bg2} v(xarr.xc6_3.sn)={bg3} v(xarr.xc6_4.sn)={bg4} v(xarr.xc6_5.sn)={bg5} v(xarr.xc6_6.sn)={bg6} v(xarr.xc6_7.sn)={bg7} v(xarr.xc6_8.sn)={bg8} v(xarr.xc6_9.sn)={bg9} v(xarr.xc6_10.sn)={bg10} v(xarr.xc6_11.sn)={bg11} v(xarr.xc6_12.sn)={bg12} v(xarr.xc6_13.sn)={bg13} v(xarr.xc6_14.sn)={bg14} v(xarr.xc6_15.sn)={bg15}
.ic v(xarr.xc7_0.sn)={bg0} v(xarr.xc7_1.sn)={bg1} v(xarr.xc7_2.sn)={bg2} v(xarr.xc7_3.sn)={bg3} v(xarr.xc7_4.sn)={bg4} v(xarr.xc7_5.sn)={bg5} v(xarr.xc7_6.sn)={bg6} v(xarr.xc7_7.sn)={bg7} v(xarr.xc7_8.sn)={bg8} v(xarr.xc7_9.sn)={bg9} v(xarr.xc7_10.sn)={bg10} v(xarr.xc7_11.sn)={bg11} v(xarr.xc7_12.sn)={bg12} v(xarr.xc7_13.sn)={bg13} v(xarr.xc7_14.sn)={bg14} v(xarr.xc7_15.sn)={bg15}
.ic v(xarr.xc8_0.sn)={bg0} v(xarr.xc8_1.sn)={bg1} v(xarr.xc8_2.sn)={bg2} v(xarr.xc8_3.sn)={bg3} v(xarr.xc8_4.sn)={bg4} v(xarr.xc8_5.sn)={bg5} v(xarr.xc8_6.sn)={bg6} v(xarr.xc8_7.sn)={bg7} v(xarr.xc8_8.sn)={bg8} v(xarr.xc8_9.sn)={bg9} v(xarr.xc8_10.sn)={bg10} v(xarr.xc8_11.sn)={bg11} v(xarr.xc8_12.sn)={bg12} v(xarr.xc8_13.sn)={bg13} v(xarr.xc8_14.sn)={bg14} v(xarr.xc8_15.sn)={bg15}
.ic v(xarr.xc9_0.sn)={bg0} v(xarr.xc9_1.sn)={bg1} v(xarr.xc9_2.sn)={bg2} v(xarr.xc9_3.sn)={bg3} v(xarr.xc9_4.sn)={bg4} v(xarr.xc9_5.sn)={bg5} v(xarr.xc9_6.sn)={bg6} v(xarr.xc9_7.sn)={bg7} v(xarr.xc9_8.sn)={bg8} v(xarr.xc9_9.sn)={bg9} v(xarr.xc9_10.sn)={bg10} v(xarr.xc9_11.sn)={bg11} v(xarr.xc9_12.sn)={bg12} v(xarr.xc9_13.sn)={bg13} v(xarr.xc9_14.sn)={bg14} v(xarr.xc9_15.sn)={bg15}
.ic v(xarr.xc10_0.sn)={bg0} v(xarr.xc10_1.sn)={bg1} v(xarr.xc10_2.sn)={bg2} v(xarr.xc10_3.sn)={bg3} v(xarr.xc10_4.sn)={bg4} v(xarr.xc10_5.sn)={bg5} v(xarr.xc10_6.sn)={bg6} v(xarr.xc10_7.sn)={bg7} v(xarr.xc10_8.sn)={bg8} v(xarr.xc10_9.sn)={bg9} v(xarr.xc10_10.sn)={bg10} v(xarr.xc10_11.sn)={bg11} v(xarr.xc10_12.sn)={bg12} v(xarr.xc10_13.sn)={bg13} v(xarr.xc10_14.sn)={bg14} v(xarr.xc10_15.sn)={bg15}
.ic v(xarr.xc11_0.sn)={bg0} v(xarr.xc11_1.sn)={bg1} v(xarr.xc11_2.sn)={bg2} v(xarr.xc11_3.sn)={bg3} v(xarr.xc11_4.sn)={bg4} v(xarr.xc11_5.sn)={bg5} v(xarr.xc11_6.sn)={bg6} v(xarr.xc11_7.sn)={bg7} v(xarr.xc11_8.sn)={bg8} v(xarr.xc11_9.sn)={bg9} v(xarr.xc11_10.sn)={bg10} v(xarr.xc11_11.sn)={bg11} v(xarr.xc11_12.sn)={bg12} v(xarr.xc11_13.sn)={bg13} v(xarr.xc11_14.sn)={bg14} v(xarr.xc11_15.sn)={bg15}
.ic v(xarr.xc12_0.sn)={bg0} v(xarr.xc12_1.sn)={bg1} v(xarr.xc12_2.sn)={bg2} v(xarr.xc12_3.sn)={bg3} v(xarr.xc12_4.sn)={bg4} v(xarr.xc12_5.sn)={bg5} v(xarr.xc12_6.sn)={bg6} v(xarr.xc12_7.sn)={bg7} v(xarr.xc12_8.sn)={bg8} v(xarr.xc12_9.sn)={bg9} v(xarr.xc12_10.sn)={bg10} v(xarr.xc12_11.sn)={bg11} v(xarr.xc12_12.sn)={bg12} v(xarr.xc12_13.sn)={bg13} v(xarr.xc12_14.sn)={bg14} v(xarr.xc12_15.sn)={bg15}
.ic v(xarr.xc13_0.sn)={bg0} v(xarr.xc13_1.sn)={bg1} v(xarr.xc13_2.sn)={bg2} v(xarr.xc13_3.sn)={bg3} v(xarr.xc13_4.sn)={bg4} v(xarr.xc13_5.sn)={bg5} v(xarr.xc13_6.sn)={bg6} v(xarr.xc13_7.sn)={bg7} v(xarr.xc13_8.sn)={bg8} v(xarr.xc13_9.sn)={bg9} v(xarr.xc13_10.sn)={bg10} v(xarr.xc13_11.sn)={bg11} v(xarr.xc13_12.sn)={bg12} v(xarr.xc13_13.sn)={bg13} v(xarr.xc13_14.sn)={bg14} v(xarr.xc13_15.sn)={bg15}
.ic v(xarr.xc14_0.sn)={bg0} v(xarr.xc14_1.sn)={bg1} v(xarr.xc14_2.sn)={bg2} v(xarr.xc14_3.sn)={bg3} v(xarr.xc14_4.sn)={bg4} v(xarr.xc14_5.sn)={bg5} v(xarr.xc14_6.sn)={bg6} v(xarr.xc14_7.sn)={bg7} v(xarr.xc14_8.sn)={bg8} v(xarr.xc14_9.sn)={bg9} v(xarr.xc14_10.sn)={bg10} v(xarr.xc14_11.sn)={bg11} v(xarr.xc14_12.sn)={bg12} v(xarr.xc14_13.sn)={bg13} v(xarr.xc14_14.sn)={bg14} v(xarr.xc14_15.sn)={bg15}
.ic v(xarr.xc15_0.sn)={bg0} v(xarr.xc15_1.sn)={bg1} v(xarr.xc15_2.sn)={bg2} v(xarr.xc15_3.sn)={bg3} v(xarr.xc15_4.sn)={bg4} v(xarr.xc15_5.sn)={bg5} v(xarr.xc15_6.sn)={bg6} v(xarr.xc15_7.sn)={bg7} v(xarr.xc15_8.sn)={bg8} v(xarr.xc15_9.sn)={bg9} v(xarr.xc15_10.sn)={bg10} v(xarr.xc15_11.sn)={bg11} v(xarr.xc15_12.sn)={bg12} v(xarr.xc15_13.sn)={bg13} v(xarr.xc15_14.sn)={bg14} v(xarr.xc15_15.sn)={bg15}

.save v(SAE) v(VREF) v(xref.tapf) v(RBL0) v(Q0) v(RBL1) v(Q1) v(RBL2) v(Q2) v(RBL3) v(Q3) v(RBL4) v(Q4) v(RBL5) v(Q5) v(RBL6) v(Q6) v(RBL7) v(Q7) v(RBL8) v(Q8) v(RBL9) v(Q9) v(RBL10) v(Q10) v(RBL11) v(Q11) v(RBL12) v(Q12) v(RBL13) v(Q13) v(RBL14) v(Q14) v(RBL15) v(Q15)
+ v(xsa0.outa) v(xsa0.outb) v(xsa1.outa) v(xsa1.outb) v(xsa2.outa) v(xsa2.outb) v(xsa3.outa) v(xsa3.outb) v(xsa4.outa) v(xsa4.outb) v(xsa5.outa) v(xsa5.outb) v(xsa6.outa) v(xsa6.outb) v(xsa7.outa) v(xsa7.outb) v(xsa8.outa) v(xsa8.outb) v(xsa9.outa) v(xsa9.outb) v(xsa10.outa) v(xsa10.outb) v(xsa11.outa) v(xsa11.outb) v(xsa12.outa) v(xsa12.outb) v(xsa13.outa) v(xsa13.outb) v(xsa14.outa) v(xsa14.outb) v(xsa15.outa) v(xsa15.outb)

.control
setplot new
set keep = $curplot
let vd = @vdd[dc]
let vh = vd/2
set vsupply = "$&vd"
set vhalf = "$&vh"
let window = 0.03
let tick = 1.25e-9

* MODE RULE
* Idle accesses between a MODE change and the first read in the new mode.
let idle_ret = 1
let idle_fast = 2

* READS
* Row k holds the cells of read k for both passes. Pass 1 starts settled in retention mode,
* reads retention ones, changes to fast mode, reads fast ones at the first permitted access
* and fast zeros at the next, changes back and reads retention zeros at the first permitted
* access. Pass 0 reads every cell once at a guessed level in its own mode's timing, with
* ones stored elsewhere, and only its last read fires the latches, to time SAE.
let read_mode = vector(4)*0
let read_mode[0] = 1
let read_mode[3] = 1
let read_bit = vector(4)*0
let read_bit[0] = 1
let read_bit[1] = 1
let guess = vector(4)*0
let guess[0] = vd - 0.631
let guess[1] = vd - 0.691
let guess[2] = vd - 0.671
let guess[3] = vd - 0.616
let sense = 3 + 3*read_mode
let start = vector(4)*0
let start[1] = 8.75e-9
let start[2] = 13.75e-9
let start[3] = 18.75e-9
let data_start = vector(4)*0
let data_start[1] = 10e-9 + idle_fast*5e-9
let data_start[2] = data_start[1] + 5e-9
let data_start[3] = data_start[2] + 5e-9 + idle_ret*10e-9

let cal = vector(64)*0
let cal_level = vector(64)*0
let i = 0
while i < 64
  let cal_level[i] = guess[floor(i/16)]
  let i = i + 1
end
let rounds = 0
let far = 0
let cal_vref = vector(4)*0
let tapf = 0
let lev = vector(64)*0
let res_rbl = vector(64)*0
let res_vref = vector(4)*0
let res_q = vector(64)*0
let res_kick = vector(64)*0
let res_diff = vector(64)*0
let decide = 0

let pass = 0
while pass < 2

  * schedule and stored levels
  if pass = 1
    let start = data_start
    let t1 = start[1]
    let t2 = start[2]
    let t3 = start[3]
    let c2 = start[3] - idle_ret*10e-9
    alterparam s1 = $&t1
    alterparam s2 = $&t2
    alterparam s3 = $&t3
    alterparam l0 = 8
    alterparam l3 = 8
    alterparam f0 = 1
    alterparam f1 = 1
    alterparam f2 = 1
    alterparam ref1 = 0
    alterparam c2 = $&c2
  end
  let stop = start[3] + (sense[3] + 1)*tick + 0.3e-9
  let c = 0
  while c < 16
    let k = 0
    while k < 4
      let x = cal_level[16*k + c]
      if pass = 1
        let x = lev[16*k + c]
      end
      alterparam r{$&k}_{$&c} = $&x
      let k = k + 1
    end
    let xg = 0
    if pass = 1
      * even columns hold zeros elsewhere, the least leakage and hardest for a one
      let xg = (vd - 0.2)*(1 - (c - 2*floor(c/2)))
    end
    alterparam bg{$&c} = $&xg
    let c = c + 1
  end
  set cpass = "$&pass"
  reset
  tran 0.5n $&stop
  set run = $curplot

  let start = {$keep}.start
  let sense = {$keep}.sense
  let rb = vector(64)*0
  let rq = vector(64)*0
  let rk = vector(64)*0
  let rd = vector(64)*0
  let rv = vector(4)*0
  let tslow = 0
  let vtap = 0
  if $cpass = 0
    let from = start[3]
    meas tran ts when v(sae)=$vhalf rise=1 from=$&from
    let lag = ts - start[3] - sense[3]*1.25e-9
  end
  let k = 0
  while k < 4
    let from = start[k]
    if $cpass = 0
      let ts = start[k] + sense[k]*1.25e-9 + lag
    else
      meas tran ts when v(sae)=$vhalf rise=1 from=$&from
    end
    let tb = ts - 0.25e-9
    let tq = ts + 1.0e-9
    meas tran vr find v(vref) at=$&ts
    meas tran vt find v(xref.tapf) at=$&ts
    let rv[k] = vr
    let vtap = vtap + vt/4
    let c = 0
    while c < 16
      let i = 16*k + c
      meas tran rbc find v(rbl{$&c}) at=$&ts
      let rb[i] = rbc
      if $cpass = 1
        meas tran qc find v(q{$&c}) at=$&tq
        let rq[i] = qc/$vsupply
        let outsum = v(xsa{$&c}.outa) + v(xsa{$&c}.outb)
        let outdiff = v(xsa{$&c}.outb) - v(xsa{$&c}.outa)
        let tdec = ts + 1e-9
        let rba = 0
        let vra = vr
        let ode = 0
        meas tran tdec when outsum=$vhalf rise=1 from=$&ts
        meas tran rbb find v(rbl{$&c}) at=$&tb
        meas tran rba find v(rbl{$&c}) at=$&tdec
        meas tran vra find v(vref) at=$&tdec
        meas tran ode find outdiff at=$&tdec
        let rd[i] = ode
        let rk[i] = (rba - rbc - (rbc - rbb)*(tdec - ts)/0.25e-9) - (vra - vr)
        if tdec - ts > tslow
          let tslow = tdec - ts
        end
      end
      let c = c + 1
    end
    let k = k + 1
  end
  setplot $keep

  if pass = 0
    let cal = {$run}.rb
    let cal_vref = {$run}.rv
    let tapf = {$run}.vtap
  else
    let res_rbl = {$run}.rb
    let res_q = {$run}.rq
    let res_kick = {$run}.rk
    let res_diff = {$run}.rd
    let res_vref = {$run}.rv
    let decide = {$run}.tslow
  end
  destroy $run

  * failure levels
  * ln RBL is close to linear in SN near the target and mismatch mostly shifts it, so one
  * read per cell and a slope common to its mode, fitted over the 32 cells, place each cell.
  if pass = 0
    let slope = vector(2)*0
    let m = 0
    while m < 2
      let sx = vector(32)*0
      let sy = vector(32)*0
      let n = 0
      let k = 0
      while k < 4
        if read_mode[k] = m
          let c = 0
          while c < 16
            let sx[n] = cal_level[16*k + c]
            let sy[n] = ln(cal[16*k + c])
            let n = n + 1
            let c = c + 1
          end
        end
        let k = k + 1
      end
      let slope[m] = mean((sx - mean(sx))*(sy - mean(sy)))/mean((sx - mean(sx))^2)
      if slope[m] > -3
        let slope[m] = -10
      end
      let m = m + 1
    end
    let far = 0
    let k = 0
    while k < 4
      let m = read_mode[k]
      let goal = tapf + (2*read_bit[k] - 1)*window
      if m = 1
        let goal = cal_vref[0] + (2*read_bit[k] - 1)*window
      end
      let c = 0
      while c < 16
        let lev[16*k + c] = cal_level[16*k + c] + ln(goal/cal[16*k + c])/slope[m]
        if abs(ln(goal/cal[16*k + c])) > 0.5
          let far = far + 1
        end
        let c = c + 1
      end
      let k = k + 1
    end
  end
  let pass = pass + 1
  * calibrate again from the new levels while cells land far from their targets
  if pass = 1
    let rounds = rounds + 1
    if far > 0
      if rounds < 3
        let cal_level = lev
        let pass = 0
      end
    end
  end
end

* OFFSETS
* The latch differential when the outputs reach half VDD together is taken as linear in
* RBL - VREF between the two reads of each latch, and its zero is the offset.
let offset = vector(32)*0
let k = 0
while k < 32
  let m = floor(k/16)
  let c = k - 16*m
  let i0 = 32 + c
  let i1 = 16 + c
  if m = 1
    let i0 = 48 + c
    let i1 = c
  end
  let d0 = res_rbl[i0] - res_vref[floor(i0/16)]
  let d1 = res_rbl[i1] - res_vref[floor(i1/16)]
  let v0 = res_diff[i0]
  let v1 = res_diff[i1]
  if abs(v1 - v0) > 1e-6
    let offset[k] = (v1*d0 - v0*d1)/(v1 - v0)
  end
  let k = k + 1
end

* FIGURES
let worst = 1
let worst_at = 0
let errors = 0
let kmax = 0
let i = 0
while i < 64
  let k = floor(i/16)
  let c = i - 16*k
  let m = read_mode[k]
  let bit = read_bit[k]
  let dd = res_rbl[i] - res_vref[k]
  let mg = (2*bit - 1)*(dd - offset[16*m + c])
  if mg < worst
    let worst = mg
    let worst_at = i
  end
  if res_q[i] > 0.5
    if bit < 0.5
      let errors = errors + 1
    end
  else
    if bit > 0.5
      let errors = errors + 1
    end
  end
  if abs(res_kick[i]) > kmax
    let kmax = abs(res_kick[i])
  end
  let i = i + 1
end
let wk = floor(worst_at/16)
let wm = read_mode[wk]
let rbl1 = 2
let rbl0 = -1
let i = 0
while i < 64
  let k = floor(i/16)
  if read_mode[k] = wm
    if read_bit[k] > 0.5
      if res_rbl[i] < rbl1
        let rbl1 = res_rbl[i]
      end
    else
      if res_rbl[i] > rbl0
        let rbl0 = res_rbl[i]
      end
    end
  end
  let i = i + 1
end
let k = 0
while k < 4
  let lo1 = 1
  let hi0 = -1
  let c = 0
  while c < 16
    let dd = res_rbl[16*k + c] - res_vref[k]
    if read_bit[k] > 0.5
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
  let m = read_mode[k]
  let vr = res_vref[k]
  echo read $&k mode $&m vref $&vr ones_lowest $&lo1 zeros_highest $&hi0
  let k = k + 1
end
let offset_fast = offset[0,15]
let offset_ret = offset[16,31]
echo offset fast $&offset_fast
echo offset retention $&offset_ret
let margin_mv = 1000*worst
let kick_diff_mv = 1000*kmax
let rbl1_mv = 1000*rbl1
let rbl0_mv = 1000*rbl0
let vref_mv = 1000*res_vref[wk]
let worst_mode = wm
let decide_ns = 1e9*decide
let offset_fast_mv = 1000*mean(offset_fast)
let offset_ret_mv = 1000*mean(offset_ret)
let offset_rms_mv = 1000*sqrt((mean((offset_fast - mean(offset_fast))^2) + mean((offset_ret - mean(offset_ret))^2))/2)
let vref_fast_mv = 1000*res_vref[2]
let vref_ret_mv = 1000*res_vref[3]
let sn1_fast = lev[16,31]
let sn0_fast = lev[32,47]
let sn1_ret = lev[0,15]
let sn0_ret = lev[48,63]
let sn1_fast_mv = 1000*mean(sn1_fast)
let sn0_fast_mv = 1000*mean(sn0_fast)
let sn1_ret_mv = 1000*mean(sn1_ret)
let sn0_ret_mv = 1000*mean(sn0_ret)
print margin_mv errors kick_diff_mv rbl1_mv rbl0_mv vref_mv worst_mode
print offset_fast_mv offset_ret_mv offset_rms_mv decide_ns
print vref_fast_mv vref_ret_mv sn1_fast_mv sn0_fast_mv sn1_ret_mv sn0_ret_mv
.endc
.end
