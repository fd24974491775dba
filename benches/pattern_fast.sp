pattern_fast: checkerboard and inverse written and read at 200 MHz, fast mode
.include build/spice/harness.spice
.include benches/macro.inc
* 800 MHz as a triangle wave, whose peaks are the sequencer's rising edges and its troughs the
* falling ones (benches/vertex_clock.inc): a first rise at 94 ps, in reset, then every 1.25 ns.
.include benches/vertex_clock.inc
Vclk clk 0 pwl(0 0 0.094n {vdd} 0.719n 0 1.344n {vdd} 1.969n 0 r=0.719n)
.include benches/macro_words.inc

Xh clk e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 done vdd vpp vio 0 harness_pattern_fast

.param tstop=333n
.tran 1n 335n uic
.save v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(e8) v(e9) v(e10) v(e11) v(e12) v(e13) v(e14) v(e15) v(done)
.include benches/errors.inc
.end
