access: far row read after a write and a read of the opposite word, fast mode
.include build/spice/harness.spice
.include benches/macro.inc
* 800 MHz as a triangle wave, whose peaks are the sequencer's rising edges and its troughs the
* falling ones (benches/vertex_clock.inc): a first rise at 94 ps, in reset, then every 1.25 ns.
.include benches/vertex_clock.inc
Vclk clk 0 pwl(0 0 0.094n {vdd} 0.719n 0 1.344n {vdd} 1.969n 0 r=0.719n)

Xh clk e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 done vdd vpp vio 0 harness_access

* PROBES
* Row 15 holds 5555 and row 0 AAAA, so at the last read Q0 rises and Q1 falls.
.param vhalf={vdd/2}
Ewl rwl_probe 0 xh.xcore.RWL_N15 0 1
Erise q_rise 0 xh.Q0 0 1
Efall q_fall 0 xh.Q1 0 1

.param tstop=33n
.tran 0.1n 35n uic
.save v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(e8) v(e9) v(e10) v(e11) v(e12) v(e13) v(e14) v(e15) v(done)
+ v(rwl_probe) v(q_rise) v(q_fall)
.include benches/errors.inc
.include benches/access.inc
.end
