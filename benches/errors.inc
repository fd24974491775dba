* ERROR COUNT
* The checker's count (wrong bits plus bits never checked) arrives as 16 flags of 0 or 1 V.
.meas tran done_v find v(done) at={tstop}
.meas tran e0 find v(e0) at={tstop}
.meas tran e1 find v(e1) at={tstop}
.meas tran e2 find v(e2) at={tstop}
.meas tran e3 find v(e3) at={tstop}
.meas tran e4 find v(e4) at={tstop}
.meas tran e5 find v(e5) at={tstop}
.meas tran e6 find v(e6) at={tstop}
.meas tran e7 find v(e7) at={tstop}
.meas tran e8 find v(e8) at={tstop}
.meas tran e9 find v(e9) at={tstop}
.meas tran e10 find v(e10) at={tstop}
.meas tran e11 find v(e11) at={tstop}
.meas tran e12 find v(e12) at={tstop}
.meas tran e13 find v(e13) at={tstop}
.meas tran e14 find v(e14) at={tstop}
.meas tran e15 find v(e15) at={tstop}
.meas tran errors param='e0+2*e1+4*e2+8*e3+16*e4+32*e5+64*e6+128*e7+256*e8+512*e9+1024*e10+2048*e11+4096*e12+8192*e13+16384*e14+32768*e15+65536*(1-done_v)'
