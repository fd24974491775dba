errors_meas: known answers for the error-count measure
* Flags 0, 2 and 4 set: 21 wrong bits, with DONE as the DONE parameter gives.
.param tstop=9n
V0 e0 0 pwl(0 0 1n 0 1.01n 1)
V1 e1 0 0
V2 e2 0 pwl(0 0 2n 0 2.01n 1)
V3 e3 0 0
V4 e4 0 pwl(0 0 3n 0 3.01n 1)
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
Vdone done 0 pwl(0 0 5n 0 5.01n {donelevel})
R0 e0 0 1k
.tran 0.1n 10n
.include ../../benches/errors.inc
.end
