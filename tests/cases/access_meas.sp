access_meas: known answers for the access-time measure
* The word line falls at 10 ns. Each Q also crosses earlier, so only the last crossing may count,
* and one after the word line's. The checker's flags are read at tstop: DONE at {done_level}, the
* flag of bit 3 at {flag_level}.
.param vhalf=0.6
.param tstop=18n
Vwl rwl_probe 0 pwl(0 1.2 2n 1.2 2.1n 0 4n 0 4.1n 1.2 10n 1.2 10.1n 0)
Vrise q_rise 0 pwl(0 0 3n 0 3.1n 1.2 5n 1.2 5.1n 0 {rise_at} 0 {rise_at_end} 1.2)
Vfall q_fall 0 pwl(0 1.2 3n 1.2 3.1n 0 5n 0 5.1n 1.2 {fall_at} 1.2 {fall_at_end} 0)
R1 rwl_probe 0 1k
Vdone done 0 pwl(0 0 15n 0 15.01n {done_level})
V0 e0 0 0
V1 e1 0 0
V2 e2 0 0
V3 e3 0 pwl(0 0 15n 0 15.01n {flag_level})
V4 e4 0 0
V5 e5 0 0
V6 e6 0 0
V7 e7 0 0
V8 e8 0 0
V9 e9 0 0
V10 e10 0 0
V11 e11 0 0
V12 e12 0 0
V13 e13 0 0
V14 e14 0 0
V15 e15 0 0
.tran 0.05n 20n
.include ../../benches/errors.inc
.include ../../benches/access.inc
.end
