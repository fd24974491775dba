pfail_write: storage-node levels after a write of each data, against MW and MS threshold shifts

* SUPPLIES
Vdd vdd 0 {vdd}
Vpp vpp 0 {vpp}

* SEQUENCER OUTPUTS
* Ticks of 1.25 ns. Row 0 is written with data 1 in the access at 5 ns and with data 0 in the access at 10 ns.
Vwwl_en wwl_en_src 0 pwl(0 0 6.25n 0 6.30n {vdd} 7.5n {vdd} 7.55n 0 11.25n 0 11.30n {vdd} 12.5n {vdd} 12.55n 0)
Xbufwwl_en wwl_en wwl_en_src vdd 0 sg13g2_buf_1
Vwdrv wdrv_src 0 pwl(0 0 6.25n 0 6.30n {vdd} 8.75n {vdd} 8.80n 0 11.25n 0 11.30n {vdd} 13.75n {vdd} 13.80n 0)
Xbufwdrv wdrv wdrv_src vdd 0 sg13g2_buf_1
Vdl dl_src 0 pwl(0 0 5.0n 0 5.05n {vdd} 10.0n {vdd} 10.05n 0)
Xbufdl dl dl_src vdd 0 sg13g2_buf_1
Vpre pre_src 0 {vdd}
Xbufpre pre pre_src vdd 0 sg13g2_buf_1
Vidle idle_src 0 0
Xbufidle idle idle_src vdd 0 sg13g2_buf_1

* DRIVERS
Xwwl0 wwl_en wwl0 vdd vpp 0 wwl_drv
Xwwl_rest idle wwl_rest vdd vpp 0 wwl_drv
Xrwl_rest idle rwl_n vdd 0 rwl_drv
Xwbl dl wdrv wbl vdd 0 wbl_drv
Xwbl_side dl wdrv wbl_side vdd 0 wbl_drv

* COLUMN AND ROW
* One instance of m=15 stands for the rest of the column, another for the rest of row 0.
Xvictim wwl0 wbl rwl_n rbl vdd 0 gc3t
Xcol_rest wwl_rest wbl rwl_n rbl vdd 0 gc3t m=15
Xrow_rest wwl0 wbl_side rwl_n rbl_side vdd 0 gc3t m=15
Xpre pre rbl 0 rbl_pre
Xpre_side pre rbl_side 0 rbl_pre

* LINE LOADS
.include benches/lines.inc
Xcwwl0 wwl0 0 cparasitic c={c_wwl}
Xcwbl wbl 0 cparasitic c={c_wbl}
Xcwbl_side wbl_side 0 cparasitic c={c_wbl}
Xcrbl rbl 0 cparasitic c={c_rbl}
Xcrbl_side rbl_side 0 cparasitic c={c_rbl}

* PRESET
* The storage nodes float with WWL low, and at 1.08 V the operating point fails without them.
.ic v(xvictim.sn)=0 v(xcol_rest.sn)=0 v(xrow_rest.sn)=0

.control
* Each case sets the victim's MW and MS shifts, then writes a 1 and a 0. The low SN is taken 1 ns
* after WBL is back at half VDD, the high SN 1 ns after WWL has fallen through 10% of VPP.
* The lists are filled in by pfail.tcl, and list variables count from 1.
set mw_list = ( @MW_LIST@ )
set ms_list = ( @MS_LIST@ )
save v(wwl0) v(xvictim.sn) v(vpp) v(wbl) v(vdd)
set case = 1
repeat @CASES@
  alter @n.xvictim.xmw.nsg13_hv_nmos[delvto] = $mw_list[$case]
  alter @n.xvictim.xms.nsg13_hv_pmos[delvto] = $ms_list[$case]
  tran 10p 16n
  meas tran vpp_level find v(vpp) at=1n
  meas tran vdd_level find v(vdd) at=1n
  let level10 = 0.1 * vpp_level
  let half = vdd_level / 2
  meas tran t_fall when v(wwl0)=$&level10 fall=1 td=12n
  meas tran t_back when v(wbl)=$&half rise=1 td=8.7n
  let t_high = t_fall + 1n
  let t_low = t_back + 1n
  meas tran sn_high find v(xvictim.sn) at=$&t_high
  meas tran sn_low find v(xvictim.sn) at=$&t_low
  echo start $case $&sn_high $&sn_low
  destroy all
  let next = $case + 1
  set case = "$&next"
end
echo pfail done
.endc

.end
