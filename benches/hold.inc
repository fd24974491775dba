* SHARED HOLD SLICE
* The deck sets tick, ticks, sense_tick, hold_limit and refsel_level before including this file.
.param access={ticks*tick}
.param window={1.25*hold_limit}
.param read_stop={(sense_tick+0.5)*tick}
.param offset=30m
.param sn_high_try={vdd} sn_low_try=0

.include benches/lines.inc

* SUPPLIES
Vdd vdd 0 {vdd}
Vpp vpp 0 {vpp}

* SEQUENCER OUTPUTS
* Each enable enters through an sg13g2_buf_1, which sets its edge and source impedance.
* Access 0 reads row 0, accesses 1 and 2 write row 0 with the opposite and then the final data,
* and every later access writes row 1 with data 1 on column 0 (WBL0 low for two ticks) and
* data 0 on column 1.
Vpre pre_src 0 pwl(0 {vdd} {tick} {vdd} {tick+50p} 0 {sense_tick*tick+tick} 0 {sense_tick*tick+tick+50p} {vdd})
Xbufpre pre pre_src vdd 0 sg13g2_buf_1
Vrwl_en rwl_en_src 0 pwl(0 0 {tick} 0 {tick+50p} {vdd} {sense_tick*tick+tick} {vdd} {sense_tick*tick+tick+50p} 0)
Xbufrwl_en rwl_en rwl_en_src vdd 0 sg13g2_buf_1
Vsae sae_src 0 pwl(0 0 {sense_tick*tick} 0 {sense_tick*tick+50p} {vdd} {sense_tick*tick+tick} {vdd} {sense_tick*tick+tick+50p} 0)
* SMP falls with the read's word line and rises half a tick after SAE, and is high through writes.
Vsmp smp 0 pwl(0 {vdd} {tick} {vdd} {tick+50p} 0 {sense_tick*tick+1.5*tick} 0 {sense_tick*tick+1.5*tick+50p} {vdd})
Xbufsae sae sae_src vdd 0 sg13g2_buf_1
Xcsae sae 0 cparasitic c=4f
Vwwl_en0 wwl_en0_src 0 pwl(0 0 {access+tick} 0 {access+tick+50p} {vdd} {access+2*tick} {vdd} {access+2*tick+50p} 0
+ {2*access+tick} 0 {2*access+tick+50p} {vdd} {2*access+2*tick} {vdd} {2*access+2*tick+50p} 0)
Xbufwwl_en0 wwl_en0 wwl_en0_src vdd 0 sg13g2_buf_1
Vwwl_en1 wwl_en1_src 0 pulse(0 {vdd} {3*access+tick} 50p 50p {tick-50p} {access})
Xbufwwl_en1 wwl_en1 wwl_en1_src vdd 0 sg13g2_buf_1
Vwdrv wdrv_src 0 pulse(0 {vdd} {access+tick} 50p 50p {2*tick-50p} {access})
Xbufwdrv wdrv wdrv_src vdd 0 sg13g2_buf_1
Vdl0 dl0_src 0 pwl(0 0 {access} 0 {access+50p} {vdd} {2*access} {vdd} {2*access+50p} 0 {3*access} 0 {3*access+50p} {vdd})
Xbufdl0 dl0 dl0_src vdd 0 sg13g2_buf_1
Vdl1 dl1_src 0 pwl(0 {vdd} {access} {vdd} {access+50p} 0 {2*access} 0 {2*access+50p} {vdd} {3*access} {vdd} {3*access+50p} 0)
Xbufdl1 dl1 dl1_src vdd 0 sg13g2_buf_1
Vrefsel refsel_src 0 {refsel_level}
Xbufrefsel refsel refsel_src vdd 0 sg13g2_buf_1
Vref_en ref_en_src 0 {vdd}
Xbufref_en ref_en ref_en_src vdd 0 sg13g2_buf_1
Vidle idle_src 0 0
Xbufidle idle idle_src vdd 0 sg13g2_buf_1

* DRIVERS
* WBL parks at VDD whenever WDRV is low.
Xwwl0 wwl_en0 wwl0 vdd vpp 0 wwl_drv
Xwwl1 wwl_en1 wwl1 vdd vpp 0 wwl_drv
Xwwl_rest idle wwl_rest vdd vpp 0 wwl_drv
Xrwl0 rwl_en rwl_n0 vdd 0 rwl_drv
Xrwl1 idle rwl_n1 vdd 0 rwl_drv
Xrwl_rest idle rwl_n_rest vdd 0 rwl_drv
Xwbl0 dl0 wdrv wbl0 vdd 0 wbl_drv
Xwbl1 dl1 wdrv wbl1 vdd 0 wbl_drv
Xwbl_side dl0 wdrv wbl_side vdd 0 wbl_drv

* REFERENCE
Xref refsel ref_en vref vdd 0 ref_ladder

* SLICE
* Column 0 holds the high-SN victim (data 0), column 1 the low-SN victim (data 1).
Xc0_0 wwl0 wbl0 rwl_n0 rbl0 vdd 0 gc3t
Xc0_1 wwl0 wbl1 rwl_n0 rbl1 vdd 0 gc3t
Xc1_0 wwl1 wbl0 rwl_n1 rbl0 vdd 0 gc3t
Xc1_1 wwl1 wbl1 rwl_n1 rbl1 vdd 0 gc3t
Xpre0 pre rbl0 0 rbl_pre
Xpre1 pre rbl1 0 rbl_pre

* REST OF ARRAY
* One instance of m=14 stands for the other 14 cells of each column and of each row.
Xcol0_rest wwl_rest wbl0 rwl_n_rest rbl0 vdd 0 gc3t m=14
Xcol1_rest wwl_rest wbl1 rwl_n_rest rbl1 vdd 0 gc3t m=14
Xrow0_rest wwl0 wbl_side rwl_n0 rbl_side vdd 0 gc3t m=14
Xrow1_rest wwl1 wbl_side rwl_n1 rbl_side vdd 0 gc3t m=14
Xpre_side pre rbl_side 0 rbl_pre

* LATCH STAND-INS
* The slice carries no latch, so the failure search sees no kick. Each RBL gets what one sa_latch
* puts on it with SAE low. VREF carries the 16 sampling references while SMP is high and only their
* switches while it is low, and the latches compare RBL with the level sampled at the word line.
* The sampling switch is about 3.2 kOhm in each latch at tt.
Xclatch0 rbl0 0 cparasitic c={c_latch_rbl}
Xclatch1 rbl1 0 cparasitic c={c_latch_rbl}
Xclatch_ref vref 0 cparasitic c={16*c_latch_vref_held}
Ssample vref vref_sampled smp 0 sampling
Xclatch_sampled vref_sampled 0 cparasitic c={16*(c_latch_vref_sampling-c_latch_vref_held)}
.model sampling sw vt={vdd/2} ron=200 roff=1e12

* LINE LOADS
Xcwbl0 wbl0 0 cparasitic c={c_wbl}
Xcwbl1 wbl1 0 cparasitic c={c_wbl}
Xcrbl0 rbl0 0 cparasitic c={c_rbl}
Xcrbl1 rbl1 0 cparasitic c={c_rbl}
Xcwwl0 wwl0 0 cparasitic c={c_wwl}
Xcwwl1 wwl1 0 cparasitic c={c_wwl}
Xcrwl0 rwl_n0 0 cparasitic c={c_rwl}
Xcrwl1 rwl_n1 0 cparasitic c={c_rwl}

* STORAGE-NODE COUPLING
* Rows 0 and 1 share a column pair, so each victim couples to the aggressor below it.
Xcpair0 xc0_0.sn xc1_0.sn cparasitic c={c_sn_pair}
Xcpair1 xc0_1.sn xc1_1.sn cparasitic c={c_sn_pair}

* PRESET FOR THE FAILURE-LEVEL SEARCH
* X of the high-SN victim starts at VDD, as after a stored 1, so its charge is dumped on RBL.
* The aggressors and the rest of column 0 hold a low SN, which leaks most onto RBL.
.ic v(xc0_0.sn)={sn_high_try} v(xc0_0.x)={vdd} v(xc0_1.sn)={sn_low_try} v(xc0_1.x)={vdd}
.ic v(xcol0_rest.sn)=0 v(xcol1_rest.sn)={vdd}

* In the window the aggressors start with their victims' data, so the first write of the traffic
* steps each victim toward its failure level through c_sn_pair. The search sets them to the
* opposite data.
.param aggressor0_sn={vdd} aggressor1_sn=0
.ic v(xc1_0.sn)={aggressor0_sn} v(xc1_0.x)={vdd-aggressor0_sn}
.ic v(xc1_1.sn)={aggressor1_sn} v(xc1_1.x)={vdd-aggressor1_sn}

* Every other storage node is preset too: the rest of rows 0 and 1 hold a low SN, and X of the
* high-SN cells starts discharged, as after a read. A node left to its leakage balance made the
* operating point fail at about one preset in four, and ngspice then dropped every preset.
.ic v(xrow0_rest.sn)=0 v(xrow1_rest.sn)=0 v(xcol1_rest.x)=0

.csparam access={access}
.csparam window={window}
.csparam offset={offset}
.csparam read_stop={read_stop}

.control
* Control vectors live in the plot of the last analysis, so the search state is kept in variables.

* WINDOW
* A looser reltol runs the window 2.4 times faster. Against reltol 1e-4 it makes the late SN slope about 13%
* steeper, so the extrapolated hold reads short.
* The step is capped at 1 ns. Uncapped, the step grew to several ns across the idle ticks, and after one
* such step the next WDRV edge failed to converge at any step size (sf_cold with the park at VSS).
option reltol=1e-3 trtol=20
save v(xc0_0.sn) v(xc0_1.sn) v(wwl0) v(vpp) v(vdd)
let t_stop = 3 * const.access + const.window
tran 10n $&t_stop 0 1n
let t_reached = time[length(time) - 1]
if t_reached < t_stop * (1 - 1e-6)
  echo "error: the window transient ended early, so no hold is printed"
  quit 1
end
set window_plot = $curplot
let sn_high = v(xc0_0.sn)
let sn_low = v(xc0_1.sn)
meas tran vdd_level find v(vdd) at=1n
meas tran vpp_level find v(vpp) at=1n
let level = 0.1 * vpp_level
meas tran t_fall when v(wwl0)=$&level fall=2
let t_start = t_fall + 1e-9
meas tran sn_high_written find v(xc0_0.sn) at=$&t_start
meas tran sn_low_written find v(xc0_1.sn) at=$&t_start
set vdd_level = "$&vdd_level"
set sn_high_written = "$&sn_high_written"
set sn_low_written = "$&sn_low_written"
set t_asked = "$&t_stop"
set t_start = "$&t_start"
set access = "$&const.access"
set window = "$&const.window"

* FAILURE LEVELS
* Both victims are searched at once: the good ends of the SN range first, then 8 halvings. The tenth
* read starts from the levels that the writes left, for the reference taps.
* A high SN fails when RBL0 is not below the sampled VREF by the offset at SAE, a low SN when RBL1 is
* not above it.
* A read that did not start from its presets had a failed operating point, and stops the bench.
option reltol=1e-4 trtol=7
delete all
alterparam aggressor0_sn = 0
alterparam aggressor1_sn = $vdd_level
save v(rbl0) v(rbl1) v(sae) v(vref_sampled) v(xc0_0.sn) v(xc0_1.sn)
set high_good = $vdd_level
set high_bad = 0
set low_good = 0
set low_bad = $vdd_level
set step = 0
repeat 10
  set high_try = $vdd_level
  set low_try = 0
  if $step > 0
    let high_try = ($high_good + $high_bad) / 2
    let low_try = ($low_good + $low_bad) / 2
    set high_try = "$&high_try"
    set low_try = "$&low_try"
  end
  if $step = 9
    set high_try = $sn_high_written
    set low_try = $sn_low_written
  end
  alterparam sn_high_try = $high_try
  alterparam sn_low_try = $low_try
  reset
  tran 20p $&const.read_stop
  let preset_error = max(abs(v(xc0_0.sn)[0] - $high_try), abs(v(xc0_1.sn)[0] - $low_try))
  if preset_error > 1e-3
    echo "error: a read did not start from its preset SN, so its operating point failed"
    quit 1
  end
  let half = $vdd_level / 2
  meas tran t_sense when v(sae)=$&half rise=1
  meas tran vref_level find v(vref_sampled) at=$&t_sense
  meas tran rbl_high find v(rbl0) at=$&t_sense
  meas tran rbl_low find v(rbl1) at=$&t_sense
  let high_ok = rbl_high le (vref_level - const.offset)
  let low_ok = rbl_low ge (vref_level + const.offset)
  if $step = 0
    set vref_level = "$&vref_level"
    if (high_ok = 0) | (low_ok = 0)
      echo "error: a victim read wrong from a full SN level, so no failure level was found"
      quit 1
    end
  end
  if ($step > 0) & ($step < 9)
    if high_ok
      set high_good = $high_try
    else
      set high_bad = $high_try
    end
    if low_ok
      set low_good = $low_try
    else
      set low_bad = $low_try
    end
  end
  if $step = 9
    let rbl_fresh0_mv = 1000 * rbl_high
    let rbl_fresh1_mv = 1000 * rbl_low
  end
  let next = $step + 1
  set step = "$&next"
end
let vref_mv = 1000 * $vref_level
let sn_fail_high_mv = 1000 * $high_good
let sn_fail_low_mv = 1000 * $low_good
echo "vref_mv = $&vref_mv"
echo "sn_fail_high_mv = $&sn_fail_high_mv"
echo "sn_fail_low_mv = $&sn_fail_low_mv"
echo "rbl_fresh0_mv = $&rbl_fresh0_mv"
echo "rbl_fresh1_mv = $&rbl_fresh1_mv"

* HOLD
setplot $window_plot
set high_fail = $high_good
set low_fail = $low_good
.endc
.include benches/hold_measure.inc
