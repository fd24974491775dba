hold_ret: two-by-two slice, victims at both SN levels, aggressor row written with opposite data at 100 MHz

* MODE
* Retention mode: 8 ticks an access, sense at the start of t6, hold limit 8 us.
.param tick=1.25n ticks=8 sense_tick=6
.param access={ticks*tick}
.param hold_limit=8u
.param window={1.25*hold_limit}
.param offset=30m
.param sn_high_try={vdd} sn_low_try=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vpp vpp 0 {vpp}

* SEQUENCER OUTPUTS
* Each enable enters through an sg13g2_buf_1, which sets its edge and source impedance.
* Access 0 reads row 0, accesses 1 and 2 write row 0 with the opposite and then the final data,
* and every later access writes row 1 with the data opposite to the victims.
Vpre pre_src 0 pwl(0 {vdd} {tick} {vdd} {tick+50p} 0 {sense_tick*tick+tick} 0 {sense_tick*tick+tick+50p} {vdd})
Xbufpre pre pre_src vdd 0 sg13g2_buf_1
Vrwl_en rwl_en_src 0 pwl(0 0 {tick} 0 {tick+50p} {vdd} {sense_tick*tick+tick} {vdd} {sense_tick*tick+tick+50p} 0)
Xbufrwl_en rwl_en rwl_en_src vdd 0 sg13g2_buf_1
Vsae sae_src 0 pwl(0 0 {sense_tick*tick} 0 {sense_tick*tick+50p} {vdd} {sense_tick*tick+tick} {vdd} {sense_tick*tick+tick+50p} 0)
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
Vrefsel refsel_src 0 {vdd}
Xbufrefsel refsel refsel_src vdd 0 sg13g2_buf_1
Vref_en ref_en_src 0 {vdd}
Xbufref_en ref_en ref_en_src vdd 0 sg13g2_buf_1
Vidle idle_src 0 0
Xbufidle idle idle_src vdd 0 sg13g2_buf_1

* DRIVERS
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

* LATCH INPUTS
* The latches are left out to keep the hold run short. Each input is taken as the gate area of sa_latch
* on RBL (1u x 0.4u and 0.7u x 0.4u), 5 fF, and VREF carries 16 of them.
Xclatch0 rbl0 0 cparasitic c=5f
Xclatch1 rbl1 0 cparasitic c=5f
Xclatch_ref vref 0 cparasitic c=80f

* WIRE LOADS
* Share of gc_array wires for each cell: 0.52 fF of bit line, 0.4 fF of word line.
Xcwbl0 wbl0 0 cparasitic c=1.04f
Xcwbl1 wbl1 0 cparasitic c=1.04f
Xcrbl0 rbl0 0 cparasitic c=1.04f
Xcrbl1 rbl1 0 cparasitic c=1.04f
Xcwwl0 wwl0 0 cparasitic c=0.8f
Xcwwl1 wwl1 0 cparasitic c=0.8f
Xcrwl0 rwl_n0 0 cparasitic c=0.8f
Xcrwl1 rwl_n1 0 cparasitic c=0.8f
Xcwbl0_rest wbl0 0 cparasitic c=7.28f
Xcwbl1_rest wbl1 0 cparasitic c=7.28f
Xcrbl0_rest rbl0 0 cparasitic c=7.28f
Xcrbl1_rest rbl1 0 cparasitic c=7.28f
Xcwwl0_rest wwl0 0 cparasitic c=5.6f
Xcwwl1_rest wwl1 0 cparasitic c=5.6f
Xcrwl0_rest rwl_n0 0 cparasitic c=5.6f
Xcrwl1_rest rwl_n1 0 cparasitic c=5.6f

* PRESET FOR THE FAILURE-LEVEL SEARCH
* X of the high-SN victim starts at VDD, as after a stored 1, so its charge is dumped on RBL.
* The aggressors and the rest of column 0 hold a low SN, which leaks most onto RBL.
.ic v(xc0_0.sn)={sn_high_try} v(xc0_0.x)={vdd} v(xc0_1.sn)={sn_low_try}
.ic v(xc1_0.sn)=0 v(xc1_1.sn)={vdd} v(xcol0_rest.sn)=0 v(xcol1_rest.sn)={vdd}

.csparam access={access}
.csparam window={window}
.csparam offset={offset}

.control
* Control vectors live in the plot of the last analysis, so the search state is kept in variables.

* FAILURE LEVELS
* Both victims are searched at once: the good ends of the SN range first, then 8 halvings.
* A high SN fails when RBL0 is not below VREF by the offset at SAE, a low SN when RBL1 is not above it.
* VREF is the retention tap of ref_ladder.
save v(rbl0) v(rbl1) v(sae) v(vdd) v(vref)
set step = 0
set ends_ok = 1
repeat 9
  if $step > 0
    let high_try = ($high_good + $high_bad) / 2
    let low_try = ($low_good + $low_bad) / 2
    set high_try = "$&high_try"
    set low_try = "$&low_try"
    alterparam sn_high_try = $high_try
    alterparam sn_low_try = $low_try
    reset
  end
  tran 10p 9n
  meas tran vdd_level find v(vdd) at=1n
  let half = vdd_level / 2
  meas tran t_sense when v(sae)=$&half rise=1
  meas tran vref_level find v(vref) at=$&t_sense
  meas tran rbl_high find v(rbl0) at=$&t_sense
  meas tran rbl_low find v(rbl1) at=$&t_sense
  let high_ok = rbl_high le (vref_level - const.offset)
  let low_ok = rbl_low ge (vref_level + const.offset)
  if $step = 0
    set vdd_level = "$&vdd_level"
    set vref_level = "$&vref_level"
    set high_good = $vdd_level
    set high_bad = 0
    set low_good = 0
    set low_bad = $vdd_level
    if (high_ok = 0) | (low_ok = 0)
      set ends_ok = 0
    end
  end
  if $step > 0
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
  let next = $step + 1
  set step = "$&next"
end
if $ends_ok = 0
  echo "hold_ret: a victim read wrong from a full SN level, so no failure level was found"
  quit 1
end
let vref_mv = 1000 * $vref_level
let sn_fail_high_mv = 1000 * $high_good
let sn_fail_low_mv = 1000 * $low_good
echo "vref_mv = $&vref_mv"
echo "sn_fail_high_mv = $&sn_fail_high_mv"
echo "sn_fail_low_mv = $&sn_fail_low_mv"

* HOLD RUN
* A looser reltol runs the window 2.4 times faster. Against reltol 1e-4 it makes the late SN slope about 13%
* steeper, so the extrapolated hold reads short.
option reltol=1e-3 trtol=20
save v(xc0_0.sn) v(xc0_1.sn) v(wwl0) v(vpp)
let t_stop = 3 * const.access + const.window
tran 10n $&t_stop
let access = const.access
let window = const.window
let high_fail = $high_good
let low_fail = $low_good
meas tran vpp_level find v(vpp) at=1n
let level = 0.1 * vpp_level
meas tran t_fall when v(wwl0)=$&level fall=2
let t_start = t_fall + 1e-9
meas tran sn_high_start find v(xc0_0.sn) at=$&t_start
meas tran sn_low_start find v(xc0_1.sn) at=$&t_start
let sn_high_start_mv = 1000 * sn_high_start
let sn_low_start_mv = 1000 * sn_low_start
echo "sn_high_start_mv = $&sn_high_start_mv"
echo "sn_low_start_mv = $&sn_low_start_mv"

* Samples for the extrapolation fall at the start of an access, with both bit lines parked.
let t_end = access * floor((t_start + window) / access)
let t_fifth = access * floor((t_start + 0.8 * window) / access)
meas tran sn_high_end find v(xc0_0.sn) at=$&t_end
meas tran sn_high_fifth find v(xc0_0.sn) at=$&t_fifth
meas tran sn_low_end find v(xc0_1.sn) at=$&t_end
meas tran sn_low_fifth find v(xc0_1.sn) at=$&t_fifth

* A crossing is searched only where the last sample shows one, so no measure fails.
let hold_high = 0
if sn_high_start > high_fail
  if sn_high_end le high_fail
    meas tran t_cross_high when v(xc0_0.sn)=$&high_fail fall=1 td=$&t_start
    let hold_high = t_cross_high - t_start
  else
    let slope = (sn_high_fifth - sn_high_end) / (t_end - t_fifth)
* SN moving away from its failure level says only that the hold outlasts the window, and
* is printed as 1000 us.
    let hold_high = 1e-3
    if slope > 0
      let hold_high = t_end - t_start + (sn_high_end - high_fail) / slope
      echo "note: hold_high_us is extrapolated from the last fifth of the window"
    else
      echo "note: hold_high_us: SN did not fall in the last fifth of the window; 1000 us stands for a hold past the window"
    end
  end
end
let hold_low = 0
if sn_low_start < low_fail
  if sn_low_end ge low_fail
    meas tran t_cross_low when v(xc0_1.sn)=$&low_fail rise=1 td=$&t_start
    let hold_low = t_cross_low - t_start
  else
    let slope = (sn_low_end - sn_low_fifth) / (t_end - t_fifth)
    let hold_low = 1e-3
    if slope > 0
      let hold_low = t_end - t_start + (low_fail - sn_low_end) / slope
      echo "note: hold_low_us is extrapolated from the last fifth of the window"
    else
      echo "note: hold_low_us: SN did not rise in the last fifth of the window; 1000 us stands for a hold past the window"
    end
  end
end
let hold_high_us = 1e6 * hold_high
let hold_low_us = 1e6 * hold_low
let hold_us = hold_high_us
if hold_low_us < hold_high_us
  let hold_us = hold_low_us
end
echo "hold_high_us = $&hold_high_us"
echo "hold_low_us = $&hold_low_us"
echo "hold_us = $&hold_us"

* FRESH READ
* Both victims read again from the levels that the writes left, for the reference taps.
set sn_high_start = "$&sn_high_start"
set sn_low_start = "$&sn_low_start"
option reltol=1e-4
alterparam sn_high_try = $sn_high_start
alterparam sn_low_try = $sn_low_start
reset
save v(rbl0) v(rbl1) v(sae) v(vdd) v(vref)
tran 10p 9n
meas tran vdd_now find v(vdd) at=1n
let half = vdd_now / 2
meas tran t_sense when v(sae)=$&half rise=1
meas tran rbl_fresh0 find v(rbl0) at=$&t_sense
meas tran rbl_fresh1 find v(rbl1) at=$&t_sense
let rbl_fresh0_mv = 1000 * rbl_fresh0
let rbl_fresh1_mv = 1000 * rbl_fresh1
echo "rbl_fresh0_mv = $&rbl_fresh0_mv"
echo "rbl_fresh1_mv = $&rbl_fresh1_mv"
.endc

.end
