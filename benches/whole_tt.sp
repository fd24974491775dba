whole_tt: checkerboard written and read at 200 MHz, fast mode, sequencer as transistors
.include build/spice/harness.spice

.include benches/macro.inc
Vclk clk_s 0 pulse(0 {vdd} 0 50p 50p 575p 1250p)
* 800 MHz through a kit buffer on the testbench supply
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
