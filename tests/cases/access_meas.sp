access_meas: known answers for the access-time measure
* The word line falls at 10 ns. Each Q also crosses earlier, so only the last crossing may count.
.param vhalf=0.6
Vwl rwl_probe 0 pwl(0 1.2 2n 1.2 2.1n 0 4n 0 4.1n 1.2 10n 1.2 10.1n 0)
Vrise q_rise 0 pwl(0 0 3n 0 3.1n 1.2 5n 1.2 5.1n 0 {rise_at} 0 {rise_at_end} 1.2)
Vfall q_fall 0 pwl(0 1.2 3n 1.2 3.1n 0 5n 0 5.1n 1.2 {fall_at} 1.2 {fall_at_end} 0)
R1 rwl_probe 0 1k
.tran 0.05n 20n
.include ../../benches/access.inc
.end
