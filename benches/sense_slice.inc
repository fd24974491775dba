* READ COLUMN
* Two read rows (A and B) over fourteen cells that hold the background, the pre-discharge device and
* the wire of the drawn array. The fourteen share one instance, and so one mismatch draw. The cell
* of row A has its write word line and bit line out, so that a bench can write it.
.subckt read_column RWL_NA RWL_NB RBL PRE WWLA WBLA VDD VSS
Xa WWLA WBLA RWL_NA RBL VDD VSS gc3t
Xb VSS VDD RWL_NB RBL VDD VSS gc3t
Xrest VSS VDD VDD RBL VDD VSS gc3t m=14
Xpre PRE RBL VSS rbl_pre
Xwire RBL VSS cparasitic c={c_rbl}
.ends read_column

* SEQUENCER OUTPUTS
* Each enters through the kit buffer that drives it in the macro, from the node NAME_s that the
* bench drives. A resistor in front of a buffer leaves a node so small that the time step
* collapses on it.
Xbrwla RWL_ENA rwla_s VDD VSS sg13g2_buf_1
Xrwla RWL_ENA RWL_NA VDD VSS rwl_drv
Xcrwla RWL_NA VSS cparasitic c={c_rwl}
Xbrwlb RWL_ENB rwlb_s VDD VSS sg13g2_buf_1
Xrwlb RWL_ENB RWL_NB VDD VSS rwl_drv
Xcrwlb RWL_NB VSS cparasitic c={c_rwl}
Xbpre PRE pre_s VDD VSS sg13g2_buf_4
Xcpre PRE VSS cparasitic c={c_global}
Xbsae SAE sae_s VDD VSS sg13g2_buf_8
Xcsae SAE VSS cparasitic c={c_global}
Xbsmp SMP smp_s VDD VSS sg13g2_buf_2
Xcsmp SMP VSS cparasitic c={c_global}
Xbrefsel REFSEL refsel_s VDD VSS sg13g2_buf_1
Xbref_en REF_EN ref_en_s VDD VSS sg13g2_buf_1

* COLUMNS
Xcol0 RWL_NA RWL_NB RBL0 PRE WWLA WBLA0 VDD VSS read_column
Xcol1 RWL_NA RWL_NB RBL1 PRE WWLA WBLA1 VDD VSS read_column
Xcol2 RWL_NA RWL_NB RBL2 PRE WWLA WBLA2 VDD VSS read_column
Xcol3 RWL_NA RWL_NB RBL3 PRE WWLA WBLA3 VDD VSS read_column
Xcol4 RWL_NA RWL_NB RBL4 PRE WWLA WBLA4 VDD VSS read_column
Xcol5 RWL_NA RWL_NB RBL5 PRE WWLA WBLA5 VDD VSS read_column
Xcol6 RWL_NA RWL_NB RBL6 PRE WWLA WBLA6 VDD VSS read_column
Xcol7 RWL_NA RWL_NB RBL7 PRE WWLA WBLA7 VDD VSS read_column
Xcol8 RWL_NA RWL_NB RBL8 PRE WWLA WBLA8 VDD VSS read_column
Xcol9 RWL_NA RWL_NB RBL9 PRE WWLA WBLA9 VDD VSS read_column
Xcol10 RWL_NA RWL_NB RBL10 PRE WWLA WBLA10 VDD VSS read_column
Xcol11 RWL_NA RWL_NB RBL11 PRE WWLA WBLA11 VDD VSS read_column
Xcol12 RWL_NA RWL_NB RBL12 PRE WWLA WBLA12 VDD VSS read_column
Xcol13 RWL_NA RWL_NB RBL13 PRE WWLA WBLA13 VDD VSS read_column
Xcol14 RWL_NA RWL_NB RBL14 PRE WWLA WBLA14 VDD VSS read_column
Xcol15 RWL_NA RWL_NB RBL15 PRE WWLA WBLA15 VDD VSS read_column

* SENSE
Xref REFSEL REF_EN VREF VDD VSS ref_ladder
Xcvref VREF VSS cparasitic c={c_global}
Xsense SAE SMP VREF RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS sa_latch_array
Xq0 q0_load Q0 VDD VSS sg13g2_buf_1
Xq1 q1_load Q1 VDD VSS sg13g2_buf_1
Xq2 q2_load Q2 VDD VSS sg13g2_buf_1
Xq3 q3_load Q3 VDD VSS sg13g2_buf_1
Xq4 q4_load Q4 VDD VSS sg13g2_buf_1
Xq5 q5_load Q5 VDD VSS sg13g2_buf_1
Xq6 q6_load Q6 VDD VSS sg13g2_buf_1
Xq7 q7_load Q7 VDD VSS sg13g2_buf_1
Xq8 q8_load Q8 VDD VSS sg13g2_buf_1
Xq9 q9_load Q9 VDD VSS sg13g2_buf_1
Xq10 q10_load Q10 VDD VSS sg13g2_buf_1
Xq11 q11_load Q11 VDD VSS sg13g2_buf_1
Xq12 q12_load Q12 VDD VSS sg13g2_buf_1
Xq13 q13_load Q13 VDD VSS sg13g2_buf_1
Xq14 q14_load Q14 VDD VSS sg13g2_buf_1
Xq15 q15_load Q15 VDD VSS sg13g2_buf_1
