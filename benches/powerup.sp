powerup: VDD then VPP ramped with RST_N low, then the ladder started
.include build/spice/harness.spice

* SUPPLIES
* VDD first, then VPP, so no sg13_lv device ever sees VPP. The testbench supply ramps with VDD, as
* the logic that drives the pins would.
Vdd vdd 0 pwl(0 0 1n 0 21n {vdd})
Vpp vpp 0 pwl(0 0 24n 0 44n {vpp})
Vio vio 0 pwl(0 0 1n 0 21n {vdd})

* CLOCK
* RST_N is synchronous, so the sequencer takes its reset state only on clock edges, and the clock
* runs from the start. Its edges reach the sequencer once the buffer's output passes VDD/2. The
* source is the triangle wave of whole_tt, which the buffer squares (doc/notes.md, Vertex clock).
Vclk clk_s 0 pwl(0 {0.46*vdd} 0.3375n {vdd} 0.9625n 0 1.5875n {vdd} r=0.3375n)
Xbclk clk clk_s vio 0 sg13g2_buf_4

* MACRO
* The co-simulated sequencer has no supply. Its bridges switch at half the corner's VDD and drive
* 0 V or that VDD from the start, with unknown outputs held low. Every enable enters the core
* through a kit buffer on the macro's VDD, so the core sees the logic follow the VDD ramp. Real
* flops power up at random, which the co-simulation cannot show, so the datasheet must ask for
* clock edges with RST_N low before VPP ramps.
Xh clk e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 done vdd vpp vio 0 harness_powerup
.option reltol=1e-3

* THRESHOLD OF MW
* A copy of MW outside the macro, drain at VDD, source and body at VSS, its gate swept slowly. The
* threshold is the gate voltage at which it carries 100 nA x W/L.
Vmw_d mw_d 0 {vdd}
Vmw_g mw_g 0 pwl(0 0 75n 1.5)
Xmw mw_d mw_g 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

* STORED WORDS
* Row 5 holds high storage nodes and row 10 low ones.
.ic v(xh.xcore.xarr.xc5_0_sn)={vdd} v(xh.xcore.xarr.xc5_1_sn)={vdd} v(xh.xcore.xarr.xc5_2_sn)={vdd} v(xh.xcore.xarr.xc5_3_sn)={vdd}
.ic v(xh.xcore.xarr.xc5_4_sn)={vdd} v(xh.xcore.xarr.xc5_5_sn)={vdd} v(xh.xcore.xarr.xc5_6_sn)={vdd} v(xh.xcore.xarr.xc5_7_sn)={vdd}
.ic v(xh.xcore.xarr.xc5_8_sn)={vdd} v(xh.xcore.xarr.xc5_9_sn)={vdd} v(xh.xcore.xarr.xc5_10_sn)={vdd} v(xh.xcore.xarr.xc5_11_sn)={vdd}
.ic v(xh.xcore.xarr.xc5_12_sn)={vdd} v(xh.xcore.xarr.xc5_13_sn)={vdd} v(xh.xcore.xarr.xc5_14_sn)={vdd} v(xh.xcore.xarr.xc5_15_sn)={vdd}
.ic v(xh.xcore.xarr.xc10_0_sn)=0 v(xh.xcore.xarr.xc10_1_sn)=0 v(xh.xcore.xarr.xc10_2_sn)=0 v(xh.xcore.xarr.xc10_3_sn)=0
.ic v(xh.xcore.xarr.xc10_4_sn)=0 v(xh.xcore.xarr.xc10_5_sn)=0 v(xh.xcore.xarr.xc10_6_sn)=0 v(xh.xcore.xarr.xc10_7_sn)=0
.ic v(xh.xcore.xarr.xc10_8_sn)=0 v(xh.xcore.xarr.xc10_9_sn)=0 v(xh.xcore.xarr.xc10_10_sn)=0 v(xh.xcore.xarr.xc10_11_sn)=0
.ic v(xh.xcore.xarr.xc10_12_sn)=0 v(xh.xcore.xarr.xc10_13_sn)=0 v(xh.xcore.xarr.xc10_14_sn)=0 v(xh.xcore.xarr.xc10_15_sn)=0

.control
let stop = 75e-9
let mw_width = 0.3e-6
let mw_length = 0.45e-6
save v(xh.xcore.wwl0) v(xh.xcore.wwl1) v(xh.xcore.wwl2) v(xh.xcore.wwl3)
save v(xh.xcore.wwl4) v(xh.xcore.wwl5) v(xh.xcore.wwl6) v(xh.xcore.wwl7)
save v(xh.xcore.wwl8) v(xh.xcore.wwl9) v(xh.xcore.wwl10) v(xh.xcore.wwl11)
save v(xh.xcore.wwl12) v(xh.xcore.wwl13) v(xh.xcore.wwl14) v(xh.xcore.wwl15)
save v(xh.xcore.xarr.xc5_0_sn) v(xh.xcore.xarr.xc5_1_sn) v(xh.xcore.xarr.xc5_2_sn) v(xh.xcore.xarr.xc5_3_sn)
save v(xh.xcore.xarr.xc5_4_sn) v(xh.xcore.xarr.xc5_5_sn) v(xh.xcore.xarr.xc5_6_sn) v(xh.xcore.xarr.xc5_7_sn)
save v(xh.xcore.xarr.xc5_8_sn) v(xh.xcore.xarr.xc5_9_sn) v(xh.xcore.xarr.xc5_10_sn) v(xh.xcore.xarr.xc5_11_sn)
save v(xh.xcore.xarr.xc5_12_sn) v(xh.xcore.xarr.xc5_13_sn) v(xh.xcore.xarr.xc5_14_sn) v(xh.xcore.xarr.xc5_15_sn)
save v(xh.xcore.xarr.xc10_0_sn) v(xh.xcore.xarr.xc10_1_sn) v(xh.xcore.xarr.xc10_2_sn) v(xh.xcore.xarr.xc10_3_sn)
save v(xh.xcore.xarr.xc10_4_sn) v(xh.xcore.xarr.xc10_5_sn) v(xh.xcore.xarr.xc10_6_sn) v(xh.xcore.xarr.xc10_7_sn)
save v(xh.xcore.xarr.xc10_8_sn) v(xh.xcore.xarr.xc10_9_sn) v(xh.xcore.xarr.xc10_10_sn) v(xh.xcore.xarr.xc10_11_sn)
save v(xh.xcore.xarr.xc10_12_sn) v(xh.xcore.xarr.xc10_13_sn) v(xh.xcore.xarr.xc10_14_sn) v(xh.xcore.xarr.xc10_15_sn)
save v(vdd) v(vpp) v(xh.rst_n) v(xh.xcore.vref) v(done) i(vmw_d) v(mw_g)
set stop_at = "$&stop"
tran 0.1n $stop_at

* PROBES
let vdd_level = v(vdd)
let vpp_level = v(vpp)
let rst = v(xh.rst_n)
let vref = v(xh.xcore.vref)
let done_flag = v(done)
let mw_current = -i(vmw_d)
let mw_gate = v(mw_g)
let c = 0
while c < 16
  let wwl{$&c} = v(xh.xcore.wwl{$&c})
  let sn_high{$&c} = v(xh.xcore.xarr.xc5_{$&c}_sn)
  let sn_low{$&c} = v(xh.xcore.xarr.xc10_{$&c}_sn)
  let c = c + 1
end

* FIGURES
* A run that ended early, a missing waveform or a supply order other than the datasheet's stops
* the deck with no figure.
let n = length(time)
let index = vector(n)
let reached = time[n - 1]
if reached < stop - 1e-12
  echo Error: the analysis ended early at $&reached
  quit 1
end
foreach name vdd_level vpp_level rst vref done_flag mw_current mw_gate
  let probe = 0
  let probe = $name
  if length(probe) < n
    echo Error: no waveform $name
    quit 1
  end
end
let c = 0
while c < 16
  foreach name wwl sn_high sn_low
    let probe = 0
    let probe = $name{$&c}
    if length(probe) < n
      echo Error: no waveform $name{$&c}
      quit 1
    end
  end
  let c = c + 1
end
if done_flag[n - 1] < 0.5
  echo Error: the testbench driver did not finish its program
  quit 1
end

* RAMPS AND RESET
* The VPP ramp runs from 1% to 99% of its final level.
let vdd_end = vdd_level[n - 1]
let vpp_end = vpp_level[n - 1]
if vpp_end < vdd_end
  echo Error: VPP never rose above VDD
  quit 1
end
let k_vpp_start = vecmin(index + n*(1 - (vpp_level gt 0.01*vpp_end)))
let k_vpp_end = vecmin(index + n*(1 - (vpp_level ge 0.99*vpp_end)))
if vdd_level[k_vpp_start] < 0.99*vdd_end
  echo Error: VPP began to rise before VDD had settled
  quit 1
end
let k_rst = vecmin(index + n*(1 - (rst gt 0.5*vdd_end)))
if k_rst > n - 1
  echo Error: RST_N never rose
  quit 1
end
if k_rst < k_vpp_end + 1
  echo Error: RST_N rose before VPP had settled
  quit 1
end
let t_vpp_start = time[k_vpp_start]
let k_low = k_rst - 1
let t_rst = time[k_low] + (0.5*vdd_end - rst[k_low])/(rst[k_rst] - rst[k_low])*(time[k_rst] - time[k_low])

* WORD LINES
let before = time lt t_rst
let wwl_peak = 0
let wwl_row = -1
let c = 0
while c < 16
  let peak = vecmax(wwl{$&c}*before)
  if peak > wwl_peak
    let wwl_peak = peak
    let wwl_row = c
  end
  let c = c + 1
end

* THRESHOLD
* Linear between the two samples either side of the reference current
let reference = 100e-9*mw_width/mw_length
let k_on = vecmin(index + n*(1 - (mw_current ge reference)))
if k_on > n - 1
  echo Error: the copy of MW never reached the reference current
  quit 1
end
if k_on < 1
  echo Error: the copy of MW carried the reference current from the start
  quit 1
end
let k_off = k_on - 1
let vth_mw = mw_gate[k_off] + (reference - mw_current[k_off])*(mw_gate[k_on] - mw_gate[k_off])/(mw_current[k_on] - mw_current[k_off])

* STORAGE NODES
* The VDD ramp lifts every storage node through MS's gate capacitance, so only its size is
* printed. The change that is judged runs from the start of the VPP ramp to RST_N rising.
let window = (time ge t_vpp_start)*(time le t_rst)
let sn_change = 0
let sn_vdd_ramp = 0
let c = 0
while c < 16
  foreach name sn_high sn_low
    let node = $name{$&c}
    let start = node[k_vpp_start]
    let change = vecmax(abs(node - start)*window)
    if change > sn_change
      let sn_change = change
    end
    let lift = abs(start - node[0])
    if lift > sn_vdd_ramp
      let sn_vdd_ramp = lift
    end
  end
  let c = c + 1
end

* REFERENCE
* VREF is settled from its last sample more than 2 mV off its level at the end of the run, which
* must lie 5 ns or more before that end.
let vref_end = vref[n - 1]
if vref_end < 0.15*vdd_end
  echo Error: VREF never reached a tap
  quit 1
end
if vref_end > 0.45*vdd_end
  echo Error: VREF never reached a tap
  quit 1
end
let error = abs(vref - vref_end)
let k_out = vecmax(index*(error gt 0.002))
if time[k_out] > stop - 5e-9
  echo Error: VREF had not settled 5 ns before the end of the run
  quit 1
end
let vref_settle = 0
if k_out > k_rst - 1
  let k_in = k_out + 1
  let vref_settle = time[k_out] + (error[k_out] - 0.002)/(error[k_out] - error[k_in])*(time[k_in] - time[k_out]) - t_rst
end

let t_rst_ns = 1e9*t_rst
let wwl_peak_mv = 1000*wwl_peak
let vth_mw_mv = 1000*vth_mw
let wwl_margin_mv = 1000*(vth_mw - wwl_peak)
let sn_vdd_ramp_mv = 1000*sn_vdd_ramp
let sn_change_mv = 1000*sn_change
let vref_end_mv = 1000*vref_end
let vref_settle_ns = 1e9*vref_settle
print t_rst_ns wwl_row wwl_peak_mv vth_mw_mv wwl_margin_mv
print sn_vdd_ramp_mv sn_change_mv
print vref_end_mv vref_settle_ns
.endc
.end
