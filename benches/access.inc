* ACCESS TIME
* Word line (RWL_N falling) to Q crossing VDD/2, for a Q0 that rises and a Q1 that falls; the
* slower of the two is the figure.
.meas tran t_wordline when v(rwl_probe)=vhalf fall=last
.meas tran t_rise when v(q_rise)=vhalf rise=last
.meas tran t_fall when v(q_fall)=vhalf fall=last
.meas tran t_access_ns param='(max(t_rise, t_fall) - t_wordline) * 1e9'
