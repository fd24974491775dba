whole_tt: checkerboard written and read at 200 MHz, fast mode, sequencer as transistors
.include build/spice/harness.spice

.include benches/macro.inc
* 800 MHz through a kit buffer on the testbench supply. The source is a triangle wave crossing
* VDD/2 where the pulse of the other benches does (rising at 25 ps, falling at 650 ps); the buffer
* squares it, about 0.1 ns later than a 50 ps edge. Its two breakpoints a tick, in place of a
* pulse's four, halve the analysis time (doc/notes.md, Vertex clock).
Vclk clk_s 0 pwl(0 {0.46*vdd} 0.3375n {vdd} 0.9625n 0 1.5875n {vdd} r=0.3375n)
Xbclk clk clk_s vio 0 sg13g2_buf_4

Xh clk e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 done vdd vpp vio 0 harness_whole_tt

.param tstop=173n
.tran 1n 175n uic
.save v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(e8) v(e9) v(e10) v(e11) v(e12) v(e13) v(e14) v(e15) v(done)
+ i(Vdd) i(Vpp)
.include benches/errors.inc

* POWER
* Both supplies over the 32 accesses of the checkerboard, 5 ns to 165 ns
.meas tran i_vdd avg i(Vdd) from=5n to=165n
.meas tran i_vpp avg i(Vpp) from=5n to=165n
.meas tran power_mw param='-(vdd*i_vdd + vpp*i_vpp) * 1e3'
.end
