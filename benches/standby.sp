standby: leakage with the clock stopped and RST_N low
.include build/spice/harness.spice
.include benches/macro.inc

* The clock runs for a write and the closing access, then stops low.
Vclk clk_s 0 pulse(0 {vdd} 0 50p 50p 575p 1250p 14)
* 800 MHz through a kit buffer on the testbench supply
Xbclk clk clk_s vio 0 sg13g2_buf_4

Xh clk e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 done vdd vpp vio 0 harness_standby

.param tstop=15n
.tran 1n 400n uic
.save v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(e8) v(e9) v(e10) v(e11) v(e12) v(e13) v(e14) v(e15) v(done)
+ i(Vdd) i(Vpp) i(v.xh.xcore.vmarray) i(v.xh.xcore.vmwwl) i(v.xh.xcore.vmrwl) i(v.xh.xcore.vmwbl)
+ i(v.xh.xcore.vmsense) i(v.xh.xcore.vmref) i(v.xh.vmseq)
.include benches/errors.inc

* LEAKAGE
* The ladder's decoupling has discharged by 300 ns; both supplies, over 256 bits
.meas tran i_vdd avg i(Vdd) from=300n to=400n
.meas tran i_vpp avg i(Vpp) from=300n to=400n
.meas tran leak_pa_per_bit param='-(i_vdd + i_vpp) / 256 * 1e12'

* BREAKDOWN
* Each block's share, a bit; the rest of VDD is the kit buffers between sequencer and core. The
* sequencer is the transistor copy of its gate netlist that the harness puts beside the
* co-simulated one (gen/harness.tcl).
.meas tran i_seq avg i(v.xh.vmseq) from=300n to=400n
.meas tran leak_seq_pa param='i_seq / 256 * 1e12'
.meas tran i_array avg i(v.xh.xcore.vmarray) from=300n to=400n
.meas tran i_wwl avg i(v.xh.xcore.vmwwl) from=300n to=400n
.meas tran i_rwl avg i(v.xh.xcore.vmrwl) from=300n to=400n
.meas tran i_wbl avg i(v.xh.xcore.vmwbl) from=300n to=400n
.meas tran i_sense avg i(v.xh.xcore.vmsense) from=300n to=400n
.meas tran i_ref avg i(v.xh.xcore.vmref) from=300n to=400n
.meas tran leak_array_pa param='i_array / 256 * 1e12'
.meas tran leak_wwl_pa param='(i_wwl - i_vpp) / 256 * 1e12'
.meas tran leak_rwl_pa param='i_rwl / 256 * 1e12'
.meas tran leak_wbl_pa param='i_wbl / 256 * 1e12'
.meas tran leak_sense_pa param='i_sense / 256 * 1e12'
.meas tran leak_ref_pa param='i_ref / 256 * 1e12'
.meas tran leak_rest_pa param='leak_pa_per_bit - leak_array_pa - leak_wwl_pa - leak_rwl_pa - leak_wbl_pa - leak_sense_pa - leak_ref_pa - leak_seq_pa'
.end
