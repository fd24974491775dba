* CO-SIMULATION
* The driver and the sequencer's gate netlist run in Icarus on an 800 MHz clock, a triangle wave
* whose peaks are its rising edges and its troughs the falling ones (benches/vertex_clock.inc),
* at 25 ps and then every 1.25 ns; Q reaches them through bridges at VDD/2. A digital clock
* source here made ngspice step back past clock edges that Icarus had already taken. The gate
* netlist has no delays of its own, so its outputs leave with a 150 ps edge, and unknown outputs
* before the first clock edge are held low.
.include benches/vertex_clock.inc
Vclock clock 0 pwl(0 0 0.025n {vdd} 0.65n 0 1.275n {vdd} r=0.025n)
Aclock_top [clock] [clock_top_d] vertex_top
Aclock_bottom [clock] [clock_bottom_d] vertex_bottom
Aclock_reset clock_bottom_d clock_reset_d vertex_not
Aclock_enable clock_enable_d vertex_one
Aclock clock_top_d clock_reset_d clock_enable_d NULL NULL clock_d clock_n_d vertex_latch
Aq [Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0]
+ [q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] sense_in
Abench [clock_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [rwl1_d rwl0_d pre_d sae_d smp_d refsel_d ref_en_d
+ e15_d e14_d e13_d e12_d e11_d e10_d e9_d e8_d e7_d e6_d e5_d e4_d e3_d e2_d e1_d e0_d done_d] sense_program
Aenables [rwl1_d rwl0_d pre_d sae_d smp_d refsel_d ref_en_d]
+ [rwlb_s rwla_s pre_s sae_s smp_s refsel_s ref_en_s] sense_out
Aflags [e15_d e14_d e13_d e12_d e11_d e10_d e9_d e8_d e7_d e6_d e5_d e4_d e3_d e2_d e1_d e0_d done_d]
+ [e15 e14 e13 e12 e11 e10 e9 e8 e7 e6 e5 e4 e3 e2 e1 e0 done] sense_flag
.model sense_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model sense_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=150p t_fall=150p
.model sense_flag dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=10p t_fall=10p
