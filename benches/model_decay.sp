model_decay: decay of a high storage node under the write duty of each mode, from preset levels

* TIMING
* An aggressor row writes a 1 in every access: WBL low for 2 ticks of the access, parked at VDD otherwise.
.param tick=1.25n access_ticks=8 access={access_ticks*tick}
.param sn_start={vdd}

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

* The slope in a window is a few uV at ss_cold, and at the default tolerance neighbouring segments
* scattered by a factor of two; at 1e-6 they fall in order.
.option reltol=1e-6

* PRESET
* Only SN is preset, so the operating point puts X at its own level for that SN.
.ic v(xvictim.sn)={sn_start} v(xcol_rest.sn)=0

.control
* Each segment starts from its preset level and runs whole accesses. SN is read at the start of
* an access, with WBL parked, at both ends of the window, from the waveform on a 10 ns grid: a
* measure keeps only 7 digits, 0.1 uV of a 1 V level, and the drops at ss_cold are a few uV.
set level_list = ( @LEVEL_LIST@ )
save v(xvictim.sn)
foreach ticks @TICKS@
  alterparam access_ticks = $ticks
  set case = 1
  repeat @LEVEL_COUNT@
    alterparam sn_start = $level_list[$case]
    reset
    let access = $ticks * 1.25e-9
    let t_end = (@SETTLE@ + @WINDOW@) * access
    tran 10n $&t_end
    linearize v(xvictim.sn)
    let n_begin = floor(@SETTLE@ * access / 10e-9 + 0.5)
    let n_end = floor(t_end / 10e-9 + 0.5)
    let sn = v(xvictim.sn)
    let sn_begin = sn[n_begin]
    let sn_drop_uv = 1e6 * (sn[n_begin] - sn[n_end])
    let window = (n_end - n_begin) * 10e-9
    echo decay $ticks $level_list[$case] $&sn_begin $&sn_drop_uv $&window
    destroy all
    let next = $case + 1
    set case = "$&next"
  end
end
echo model done
.endc

.end
