Write level of a high storage node after the word-line fall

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
Vdl dl_src 0 pwl(0 0 5.0n 0 5.05n {vdd} 10.0n {vdd} 10.05n 0)
Xrdl dl_src dl_in 0 rppd w=0.5u l=1u
Xbufdl dl dl_in vdd 0 sg13g2_buf_1
Vpre pre_src 0 pwl(0 0 0.2n 0 0.25n {vdd})
Xrpre pre_src pre_in 0 rppd w=0.5u l=1u
Xbufpre pre pre_in vdd 0 sg13g2_buf_1
Vidle idle_src 0 pwl(0 0)
Xridle idle_src idle_in 0 rppd w=0.5u l=1u
Xbufidle idle idle_in vdd 0 sg13g2_buf_1

* WORD-LINE AND BIT-LINE DRIVERS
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
Xwbl dl wdrv wbl vdd 0 wbl_drv
Xwbl_side dl wdrv wbl_side vdd 0 wbl_drv

* COLUMN
Xc0 wwl0 wbl rwl_n0 rbl vdd 0 gc3t
Xc1 wwl1 wbl rwl_n1 rbl vdd 0 gc3t
Xc2 wwl2 wbl rwl_n2 rbl vdd 0 gc3t
Xc3 wwl3 wbl rwl_n3 rbl vdd 0 gc3t
Xc4 wwl4 wbl rwl_n4 rbl vdd 0 gc3t
Xc5 wwl5 wbl rwl_n5 rbl vdd 0 gc3t
Xc6 wwl6 wbl rwl_n6 rbl vdd 0 gc3t
Xc7 wwl7 wbl rwl_n7 rbl vdd 0 gc3t
Xc8 wwl8 wbl rwl_n8 rbl vdd 0 gc3t
Xc9 wwl9 wbl rwl_n9 rbl vdd 0 gc3t
Xc10 wwl10 wbl rwl_n10 rbl vdd 0 gc3t
Xc11 wwl11 wbl rwl_n11 rbl vdd 0 gc3t
Xc12 wwl12 wbl rwl_n12 rbl vdd 0 gc3t
Xc13 wwl13 wbl rwl_n13 rbl vdd 0 gc3t
Xc14 wwl14 wbl rwl_n14 rbl vdd 0 gc3t
Xc15 wwl15 wbl rwl_n15 rbl vdd 0 gc3t
Xpre pre rbl 0 rbl_pre

* REST OF ROW 0
* The other 15 cells of the written row load its word line. They share one bit line pair of their own.
Xside1 wwl0 wbl_side rwl_n0 rbl_side vdd 0 gc3t
Xside2 wwl0 wbl_side rwl_n0 rbl_side vdd 0 gc3t
Xside3 wwl0 wbl_side rwl_n0 rbl_side vdd 0 gc3t
Xside4 wwl0 wbl_side rwl_n0 rbl_side vdd 0 gc3t
Xside5 wwl0 wbl_side rwl_n0 rbl_side vdd 0 gc3t
Xside6 wwl0 wbl_side rwl_n0 rbl_side vdd 0 gc3t
Xside7 wwl0 wbl_side rwl_n0 rbl_side vdd 0 gc3t
Xside8 wwl0 wbl_side rwl_n0 rbl_side vdd 0 gc3t
Xside9 wwl0 wbl_side rwl_n0 rbl_side vdd 0 gc3t
Xside10 wwl0 wbl_side rwl_n0 rbl_side vdd 0 gc3t
Xside11 wwl0 wbl_side rwl_n0 rbl_side vdd 0 gc3t
Xside12 wwl0 wbl_side rwl_n0 rbl_side vdd 0 gc3t
Xside13 wwl0 wbl_side rwl_n0 rbl_side vdd 0 gc3t
Xside14 wwl0 wbl_side rwl_n0 rbl_side vdd 0 gc3t
Xside15 wwl0 wbl_side rwl_n0 rbl_side vdd 0 gc3t
Xpre_side pre rbl_side 0 rbl_pre

* WIRE LOADS
* Each line's wire capacitance in the drawn array's extraction, the worst column or row.
Xcwwl0 wwl0 0 cparasitic c=8.5f
Xcrwl0 rwl_n0 0 cparasitic c=10.1f
Xcwwl1 wwl1 0 cparasitic c=8.5f
Xcrwl1 rwl_n1 0 cparasitic c=10.1f
Xcwwl2 wwl2 0 cparasitic c=8.5f
Xcrwl2 rwl_n2 0 cparasitic c=10.1f
Xcwwl3 wwl3 0 cparasitic c=8.5f
Xcrwl3 rwl_n3 0 cparasitic c=10.1f
Xcwwl4 wwl4 0 cparasitic c=8.5f
Xcrwl4 rwl_n4 0 cparasitic c=10.1f
Xcwwl5 wwl5 0 cparasitic c=8.5f
Xcrwl5 rwl_n5 0 cparasitic c=10.1f
Xcwwl6 wwl6 0 cparasitic c=8.5f
Xcrwl6 rwl_n6 0 cparasitic c=10.1f
Xcwwl7 wwl7 0 cparasitic c=8.5f
Xcrwl7 rwl_n7 0 cparasitic c=10.1f
Xcwwl8 wwl8 0 cparasitic c=8.5f
Xcrwl8 rwl_n8 0 cparasitic c=10.1f
Xcwwl9 wwl9 0 cparasitic c=8.5f
Xcrwl9 rwl_n9 0 cparasitic c=10.1f
Xcwwl10 wwl10 0 cparasitic c=8.5f
Xcrwl10 rwl_n10 0 cparasitic c=10.1f
Xcwwl11 wwl11 0 cparasitic c=8.5f
Xcrwl11 rwl_n11 0 cparasitic c=10.1f
Xcwwl12 wwl12 0 cparasitic c=8.5f
Xcrwl12 rwl_n12 0 cparasitic c=10.1f
Xcwwl13 wwl13 0 cparasitic c=8.5f
Xcrwl13 rwl_n13 0 cparasitic c=10.1f
Xcwwl14 wwl14 0 cparasitic c=8.5f
Xcrwl14 rwl_n14 0 cparasitic c=10.1f
Xcwwl15 wwl15 0 cparasitic c=8.5f
Xcrwl15 rwl_n15 0 cparasitic c=10.1f
Xcwbl wbl 0 cparasitic c=9.8f
Xcrbl rbl 0 cparasitic c=10.5f
Xcwbl_side wbl_side 0 cparasitic c=9.8f
Xcrbl_side rbl_side 0 cparasitic c=10.5f

* MEASUREMENTS
.control
save v(wwl0) v(xc0.sn) v(vpp) v(wbl) v(vdd)
tran 10p 16n
.endc
.include benches/write_level_measure.inc

.end
