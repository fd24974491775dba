pfail_read: failure levels of both storage-node levels, one read path a column, retention timing

* MODE
.param tick=1.25n sense_tick=6
.param sn_high_try={vdd} sn_low_try=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vpp vpp 0 {vpp}

* SEQUENCER OUTPUTS
Vpre pre_src 0 pwl(0 {vdd} {tick} {vdd} {tick+50p} 0 {sense_tick*tick+tick} 0 {sense_tick*tick+tick+50p} {vdd})
Xbufpre pre pre_src vdd 0 sg13g2_buf_1
Vrwl_en rwl_en_src 0 pwl(0 0 {tick} 0 {tick+50p} {vdd} {sense_tick*tick+tick} {vdd} {sense_tick*tick+tick+50p} 0)
Xbufrwl_en rwl_en rwl_en_src vdd 0 sg13g2_buf_1
Vsae sae_src 0 pwl(0 0 {sense_tick*tick} 0 {sense_tick*tick+50p} {vdd} {sense_tick*tick+tick} {vdd} {sense_tick*tick+tick+50p} 0)
Xbufsae sae sae_src vdd 0 sg13g2_buf_1
Xcsae sae 0 cparasitic c=4f
* SMP falls with the word line and rises half a tick after SAE.
Vsmp smp 0 pwl(0 {vdd} {tick} {vdd} {tick+50p} 0 {sense_tick*tick+1.5*tick} 0 {sense_tick*tick+1.5*tick+50p} {vdd})
Vrefsel refsel_src 0 {vdd}
Xbufrefsel refsel refsel_src vdd 0 sg13g2_buf_1
Vref_en ref_en_src 0 {vdd}
Xbufref_en ref_en ref_en_src vdd 0 sg13g2_buf_1
Vidle idle_src 0 0
Xbufidle idle idle_src vdd 0 sg13g2_buf_1

* DRIVERS
Xwwl0 idle wwl0 vdd vpp 0 wwl_drv
Xwwl_rest idle wwl_rest vdd vpp 0 wwl_drv
Xrwl0 rwl_en rwl_n0 vdd 0 rwl_drv
Xrwl_rest idle rwl_n_rest vdd 0 rwl_drv
Xwbl0 idle idle wbl0 vdd 0 wbl_drv
Xwbl1 idle idle wbl1 vdd 0 wbl_drv
Xwbl_side idle idle wbl_side vdd 0 wbl_drv

* REFERENCE
Xref refsel ref_en vref vdd 0 ref_ladder

* READ PATHS
* Column 0 holds the high-SN victim (data 0), column 1 the low-SN victim (data 1).
Xc0 wwl0 wbl0 rwl_n0 rbl0 vdd 0 gc3t
Xc1 wwl0 wbl1 rwl_n0 rbl1 vdd 0 gc3t
Xpre0 pre rbl0 0 rbl_pre
Xpre1 pre rbl1 0 rbl_pre

* REST OF ARRAY
* One instance of m=15 stands for the other cells of each column, m=14 for the rest of row 0.
Xcol0_rest wwl_rest wbl0 rwl_n_rest rbl0 vdd 0 gc3t m=15
Xcol1_rest wwl_rest wbl1 rwl_n_rest rbl1 vdd 0 gc3t m=15
Xrow0_rest wwl0 wbl_side rwl_n0 rbl_side vdd 0 gc3t m=14
Xpre_side pre rbl_side 0 rbl_pre

* LATCH INPUTS
* What sa_latch puts on RBL with SAE low. VREF carries the 16 sampling references while SMP is high
* and only their switches while it is low, and RBL is compared with the level sampled at the word
* line. The sampling switch is about 3.2 kOhm in each latch at tt.
.include benches/lines.inc
Xclatch0 rbl0 0 cparasitic c={c_latch_rbl}
Xclatch1 rbl1 0 cparasitic c={c_latch_rbl}
Xclatch_ref vref 0 cparasitic c={16*c_latch_vref_held}
Ssample vref vref_sampled smp 0 sampling
Xclatch_sampled vref_sampled 0 cparasitic c={16*(c_latch_vref_sampling-c_latch_vref_held)}
.model sampling sw vt={vdd/2} ron=200 roff=1e12

* LINE LOADS
Xcrbl0 rbl0 0 cparasitic c={c_rbl}
Xcrbl1 rbl1 0 cparasitic c={c_rbl}
Xcwbl0 wbl0 0 cparasitic c={c_wbl}
Xcwbl1 wbl1 0 cparasitic c={c_wbl}
Xcrwl0 rwl_n0 0 cparasitic c={c_rwl}

* PRESET
* X of the high-SN victim starts at VDD, as after a stored 1, so its charge is dumped on RBL.
* The rest of column 0 holds a low SN, which leaks most onto RBL; the rest of column 1 a high one.
.ic v(xc0.sn)={sn_high_try} v(xc0.x)={vdd} v(xc1.sn)={sn_low_try}
.ic v(xcol0_rest.sn)=0 v(xcol1_rest.sn)={vdd}

.csparam offset={offset}

.control
* Both victims are bisected at once, from the good ends of the SN range, in 10 halvings.
* SN and X of the high victim are kept at SAE of the last good read: the failure charge is taken there.
save v(rbl0) v(rbl1) v(sae) v(vdd) v(vref_sampled) v(xc0.sn) v(xc0.x) v(xc1.sn) v(xc1.x)
set step = 0
set ends_ok = 1
repeat 11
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
  meas tran vref_level find v(vref_sampled) at=$&t_sense
  meas tran rbl_high find v(rbl0) at=$&t_sense
  meas tran rbl_low find v(rbl1) at=$&t_sense
  meas tran sn_high_sense find v(xc0.sn) at=$&t_sense
  meas tran x_high_sense find v(xc0.x) at=$&t_sense
  let high_ok = rbl_high le (vref_level - const.offset)
  let low_ok = rbl_low ge (vref_level + const.offset)
  if $step = 0
    set vdd_level = "$&vdd_level"
    set high_good = $vdd_level
    set high_bad = 0
    set low_good = 0
    set low_bad = $vdd_level
    set vref_good = "$&vref_level"
    set sn_sense_good = "$&sn_high_sense"
    set x_sense_good = "$&x_high_sense"
    if (high_ok = 0) | (low_ok = 0)
      set ends_ok = 0
    end
  end
  if $step > 0
    if high_ok
      set high_good = $high_try
      set vref_good = "$&vref_level"
      set sn_sense_good = "$&sn_high_sense"
      set x_sense_good = "$&x_high_sense"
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
  echo "pfail_read: a victim read wrong from a full SN level, so no failure level was found"
  quit 1
end
echo level vref $vref_good
echo level fail_high $high_good
echo level fail_low $low_good
echo level sense_high $sn_sense_good
echo level x_sense $x_sense_good
echo pfail done
.endc

.end
