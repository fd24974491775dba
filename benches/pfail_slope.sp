pfail_slope: decay of a high storage node under the retention-mode write duty, zero shift

* TIMING
* An aggressor row writes a 1 in every access: WBL low for 2 ticks of 8, parked at VDD otherwise.
.param tick=1.25n access={8*tick}

* SUPPLIES
Vdd vdd 0 {vdd}
Vpp vpp 0 {vpp}

* SEQUENCER OUTPUTS
Vdl dl_src 0 {vdd}
Xbufdl dl dl_src vdd 0 sg13g2_buf_1
Vwdrv wdrv_src 0 pulse(0 {vdd} {tick} 50p 50p {2*tick-50p} {access})
Xbufwdrv wdrv wdrv_src vdd 0 sg13g2_buf_1
Vpre pre_src 0 {vdd}
Xbufpre pre pre_src vdd 0 sg13g2_buf_1
Vidle idle_src 0 0
Xbufidle idle idle_src vdd 0 sg13g2_buf_1

* DRIVERS
Xwwl idle wwl vdd vpp 0 wwl_drv
Xrwl idle rwl_n vdd 0 rwl_drv
Xwbl dl wdrv wbl vdd 0 wbl_drv

* COLUMN
Xvictim wwl wbl rwl_n rbl vdd 0 gc3t
Xcol_rest wwl wbl rwl_n rbl vdd 0 gc3t m=15
Xpre pre rbl 0 rbl_pre
.include benches/lines.inc
Xcwbl wbl 0 cparasitic c={c_wbl}
Xcrbl rbl 0 cparasitic c={c_rbl}

* PRESET
* Only SN is preset, so the operating point puts X at its own level for that SN.
.ic v(xvictim.sn)={sn_start} v(xcol_rest.sn)=0

.control
* SN is read at the start of an access, with WBL parked, at both ends of the window.
save v(xvictim.sn) v(xvictim.x)
tran 10n @STOP@
meas tran sn_begin find v(xvictim.sn) at=@BEGIN@
meas tran sn_end find v(xvictim.sn) at=@END@
meas tran x_begin find v(xvictim.x) at=@BEGIN@
meas tran x_end find v(xvictim.x) at=@END@
* The drops are printed in uV, since echo gives six digits.
let sn_drop_uv = 1e6 * (sn_begin - sn_end)
let x_rise_uv = 1e6 * (x_end - x_begin)
echo level sn_begin $&sn_begin
echo level sn_drop_uv $&sn_drop_uv
echo level x_begin $&x_begin
echo level x_rise_uv $&x_rise_uv
echo pfail done
.endc

.end
