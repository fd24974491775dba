park_sweep: duty-weighted SN leakage and hold against the idle write bit-line level

* LEVELS
* Start and failure levels of SN as shares of VDD, from hold_fast and hold_ret at ff_hot and 70 C.
.param start_high=0.887 start_low=-0.068
.param fail_high_fast=0.609 fail_low_fast=0.594
.param fail_high_ret=0.652 fail_low_ret=0.641
.param duty_fast=0.5 duty_ret=0.25
.csparam start_high={start_high}
.csparam start_low={start_low}
.csparam fail_high_fast={fail_high_fast}
.csparam fail_low_fast={fail_low_fast}
.csparam fail_high_ret={fail_high_ret}
.csparam fail_low_ret={fail_low_ret}
.csparam duty_fast={duty_fast}
.csparam duty_ret={duty_ret}
.csparam vdd_level={vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vpp vpp 0 {vpp}

* SEQUENCER OUTPUTS
* The cells sit idle (word lines off, PRE on) with the write driver enabled on the data cells.
Vidle idle_src 0 0
Xbufidle idle idle_src vdd 0 sg13g2_buf_1
Vbusy busy_src 0 {vdd}
Xbufbusy busy busy_src vdd 0 sg13g2_buf_1

* DRIVERS
Xwwl idle wwl vdd vpp 0 wwl_drv
Xrwl idle rwl_n vdd 0 rwl_drv
Xpre busy rbl 0 rbl_pre
Xwbl_low busy busy wbl_low vdd 0 wbl_drv
Xwbl_high idle busy wbl_high vdd 0 wbl_drv
Xwbl_park busy idle wbl_park vdd 0 wbl_drv

* SWEPT IDLE LEVEL
* The levels that wbl_drv does not make come from a source through rppd.
Vpark park_src 0 0
Xrpark park_src wbl_idle 0 rppd w=0.5u l=1u

* CELLS
* Xidle sees the swept level, Xpark the park that wbl_drv makes with DL = 1, Xlow the data level that
* pulls a high SN down and Xhigh the one that pulls a low SN up.
Xidle wwl wbl_idle rwl_n rbl vdd 0 gc3t
Xpark wwl wbl_park rwl_n rbl vdd 0 gc3t
Xlow wwl wbl_low rwl_n rbl vdd 0 gc3t
Xhigh wwl wbl_high rwl_n rbl vdd 0 gc3t
.include benches/lines.inc
Xcwbl_idle wbl_idle 0 cparasitic c={c_wbl}
Xcwbl_park wbl_park 0 cparasitic c={c_wbl}
Xcwbl_low wbl_low 0 cparasitic c={c_wbl}
Xcwbl_high wbl_high 0 cparasitic c={c_wbl}

* SN FORCING
* Every SN is held at the same level and its current read through its own 0 V source. A positive
* current flows into the cell, so it is the leakage that pulls SN down.
Vsn sn 0 dc 0 ac 1
Vsn_idle sn xidle.sn 0
Vsn_park sn xpark.sn 0
Vsn_low sn xlow.sn 0
Vsn_high sn xhigh.sn 0

* Leakage is a few fA, so the current tolerance is set far below it.
.option abstol=1e-16

.include benches/park_sweep_measure.inc

.end
