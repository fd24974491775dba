model_read: RBL and VREF at SAE against the storage node, one read path a column, both modes

* MODE
.param tick=1.25n sense_tick=6 refsel_level={vdd}
.param sn_try={vdd}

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
Vrefsel refsel_src 0 {refsel_level}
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
* Both victims hold the same SN. Column 0 is the worst case for a stored 0: X starts at VDD, as
* after a stored 1, and the rest of the column holds a low SN, which leaks most onto RBL. Column 1
* is the worst case for a stored 1, with the rest of its column high.
.ic v(xc0.sn)={sn_try} v(xc0.x)={vdd} v(xc1.sn)={sn_try}
.ic v(xcol0_rest.sn)=0 v(xcol1_rest.sn)={vdd}

.control
* The lists are filled in by model.tcl, and list variables count from 1.
set sn_list = ( @SN_LIST@ )
save v(rbl0) v(rbl1) v(sae) v(vdd) v(vref_sampled)
foreach sense 3 6
  alterparam sense_tick = $sense
  if $sense = 3
    set mode = fast
    alterparam refsel_level = 0
  else
    set mode = retention
    alterparam refsel_level = @VDD@
  end
  set case = 1
  repeat @SN_COUNT@
    alterparam sn_try = $sn_list[$case]
    reset
    tran 10p 9n
    meas tran vdd_level find v(vdd) at=1n
    let half = vdd_level / 2
    meas tran t_sense when v(sae)=$&half rise=1
    meas tran vref_level find v(vref_sampled) at=$&t_sense
    meas tran rbl_worst0 find v(rbl0) at=$&t_sense
    meas tran rbl_worst1 find v(rbl1) at=$&t_sense
    echo read $mode $sn_list[$case] $&rbl_worst0 $&rbl_worst1 $&vref_level
    destroy all
    let next = $case + 1
    set case = "$&next"
  end
end
echo model done
.endc

.end
