Write level of a high storage node after the word-line fall

* OPERATING POINT
* With the extracted array's 256 cells beside the drivers, the operating point failed gmin and
* source stepping at ff_hot. 1 TOhm from every node to ground lets it converge, and puts at most
* 1.3 pA on a node: 0.6 uV a ns on a storage node's 2 fF. rshunt 1e11 gave the same SN levels
* within 0.01 mV at ff_hot.
.option rshunt=1e12

* SUPPLIES
Vdd vdd 0 {vdd}
Vpp vpp 0 {vpp}

* SEQUENCER OUTPUTS
* Fast-mode ticks of 1.25 ns. Row 0 is written with data 1 in the access at 5 ns and with data 0 in the access at 10 ns.
Vwwl_en wwl_en_src 0 pwl(0 0 6.25n 0 6.30n {vdd} 7.5n {vdd} 7.55n 0 11.25n 0 11.30n {vdd} 12.5n {vdd} 12.55n 0)
Xrwwl_en wwl_en_src wwl_en_in 0 rppd w=0.5u l=1u
Xbufwwl_en wwl_en wwl_en_in vdd 0 sg13g2_buf_1
Vwdrv wdrv_src 0 pwl(0 0 6.25n 0 6.30n {vdd} 8.75n {vdd} 8.80n 0 11.25n 0 11.30n {vdd} 13.75n {vdd} 13.80n 0)
Xrwdrv wdrv_src wdrv_in 0 rppd w=0.5u l=1u
Xbufwdrv wdrv wdrv_in vdd 0 sg13g2_buf_1
Xbufwdrv_side wdrv_side wdrv_in vdd 0 sg13g2_buf_1
Vdl dl_src 0 pwl(0 0 5.0n 0 5.05n {vdd} 10.0n {vdd} 10.05n 0)
Xrdl dl_src dl_in 0 rppd w=0.5u l=1u
Xbufdl dl dl_in vdd 0 sg13g2_buf_1
Xbufdl_side dl_side dl_in vdd 0 sg13g2_buf_1
Vpre pre_src 0 pwl(0 0 0.2n 0 0.25n {vdd})
Xrpre pre_src pre_in 0 rppd w=0.5u l=1u
Xbufpre pre pre_in vdd 0 sg13g2_buf_1
Vidle idle_src 0 pwl(0 0)
Xridle idle_src idle_in 0 rppd w=0.5u l=1u
Xbufidle idle idle_in vdd 0 sg13g2_buf_1

* WORD-LINE AND BIT-LINE DRIVERS
* Column 0 has its own enable buffers, as before, and the other 15 columns share a pair.
Xwwl0 wwl_en wwl0 vdd vpp 0 wwl_drv
Xwwl1 idle wwl1 vdd vpp 0 wwl_drv
Xwwl2 idle wwl2 vdd vpp 0 wwl_drv
Xwwl3 idle wwl3 vdd vpp 0 wwl_drv
Xwwl4 idle wwl4 vdd vpp 0 wwl_drv
Xwwl5 idle wwl5 vdd vpp 0 wwl_drv
Xwwl6 idle wwl6 vdd vpp 0 wwl_drv
Xwwl7 idle wwl7 vdd vpp 0 wwl_drv
Xwwl8 idle wwl8 vdd vpp 0 wwl_drv
Xwwl9 idle wwl9 vdd vpp 0 wwl_drv
Xwwl10 idle wwl10 vdd vpp 0 wwl_drv
Xwwl11 idle wwl11 vdd vpp 0 wwl_drv
Xwwl12 idle wwl12 vdd vpp 0 wwl_drv
Xwwl13 idle wwl13 vdd vpp 0 wwl_drv
Xwwl14 idle wwl14 vdd vpp 0 wwl_drv
Xwwl15 idle wwl15 vdd vpp 0 wwl_drv
Xrwl0 idle rwl_n0 vdd 0 rwl_drv
Xrwl1 idle rwl_n1 vdd 0 rwl_drv
Xrwl2 idle rwl_n2 vdd 0 rwl_drv
Xrwl3 idle rwl_n3 vdd 0 rwl_drv
Xrwl4 idle rwl_n4 vdd 0 rwl_drv
Xrwl5 idle rwl_n5 vdd 0 rwl_drv
Xrwl6 idle rwl_n6 vdd 0 rwl_drv
Xrwl7 idle rwl_n7 vdd 0 rwl_drv
Xrwl8 idle rwl_n8 vdd 0 rwl_drv
Xrwl9 idle rwl_n9 vdd 0 rwl_drv
Xrwl10 idle rwl_n10 vdd 0 rwl_drv
Xrwl11 idle rwl_n11 vdd 0 rwl_drv
Xrwl12 idle rwl_n12 vdd 0 rwl_drv
Xrwl13 idle rwl_n13 vdd 0 rwl_drv
Xrwl14 idle rwl_n14 vdd 0 rwl_drv
Xrwl15 idle rwl_n15 vdd 0 rwl_drv
Xwbl0 dl wdrv wbl0 vdd 0 wbl_drv
Xwbl1 dl_side wdrv_side wbl1 vdd 0 wbl_drv
Xwbl2 dl_side wdrv_side wbl2 vdd 0 wbl_drv
Xwbl3 dl_side wdrv_side wbl3 vdd 0 wbl_drv
Xwbl4 dl_side wdrv_side wbl4 vdd 0 wbl_drv
Xwbl5 dl_side wdrv_side wbl5 vdd 0 wbl_drv
Xwbl6 dl_side wdrv_side wbl6 vdd 0 wbl_drv
Xwbl7 dl_side wdrv_side wbl7 vdd 0 wbl_drv
Xwbl8 dl_side wdrv_side wbl8 vdd 0 wbl_drv
Xwbl9 dl_side wdrv_side wbl9 vdd 0 wbl_drv
Xwbl10 dl_side wdrv_side wbl10 vdd 0 wbl_drv
Xwbl11 dl_side wdrv_side wbl11 vdd 0 wbl_drv
Xwbl12 dl_side wdrv_side wbl12 vdd 0 wbl_drv
Xwbl13 dl_side wdrv_side wbl13 vdd 0 wbl_drv
Xwbl14 dl_side wdrv_side wbl14 vdd 0 wbl_drv
Xwbl15 dl_side wdrv_side wbl15 vdd 0 wbl_drv

* ARRAY
* The drawn array, which signoff gives as its extraction. Every column is written with the same data.
* The schematic cell wrote 40 mV lower at ss_cold with 1.32 V and 2.25 V: its devices carry the kit's
* pre-layout overlap and fringe capacitance, which the extraction replaces with its own (doc/notes.md).
Xarr wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl_n0 rwl_n1 rwl_n2 rwl_n3 rwl_n4 rwl_n5 rwl_n6 rwl_n7 rwl_n8 rwl_n9 rwl_n10 rwl_n11 rwl_n12 rwl_n13 rwl_n14 rwl_n15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 pre vdd 0 gc_array

* MEASUREMENTS
* Cell 0 of column 0 is the written one.
.control
save v(wwl0) v(xarr.xc0_0_sn) v(vpp) v(wbl0) v(vdd)
tran 10p 16n
let sn = v(xarr.xc0_0_sn)
let wbl = v(wbl0)
.endc
.include benches/write_level_measure.inc

.end
