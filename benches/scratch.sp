order
.model idm d_cosim simulation="ivlng" sim_args=["$ROOT/build/tmp/id.vvp"]
.model toD adc_bridge in_low=0.6 in_high=0.6
.model toA dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p
Vhi hi 0 pwl 0 0 0.2n 0 0.25n 1.2
Vlo lo 0 0
abr [hi lo lo lo] [a0 a1 a2 a3] toD
aid [a0 a1 a2 a3] [o0 o1 o2 o3 p0 p1] idm
adac [o0 o1 o2 o3 p0 p1] [w0 w1 w2 w3 q0 q1] toA
.tran 10p 1n

.meas tran w0 find v(w0) at=0.9n
.meas tran w3 find v(w3) at=0.9n
.meas tran q1 find v(q1) at=0.9n
.end
