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
Xcwbl_idle wbl_idle 0 cparasitic c=9.8f
Xcwbl_park wbl_park 0 cparasitic c=9.8f
Xcwbl_low wbl_low 0 cparasitic c=9.8f
Xcwbl_high wbl_high 0 cparasitic c=9.8f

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

.control
* Each hold is the sum of C(SN) dSN over the duty-weighted leakage, on a grid of 56 SN levels.
* Control vectors live in the plot of the last analysis, so levels and results are kept in variables.
foreach name start_high start_low fail_high_fast fail_low_fast fail_high_ret fail_low_ret duty_fast duty_ret vdd_level
  let value = const.$name
  set $name = "$&value"
end
let value = -0.08 * $vdd_level
set grid_low = "$&value"
let value = 0.02 * $vdd_level
set grid_step = "$&value"
let value = $grid_low + 55 * $grid_step
set grid_high = "$&value"

* SN CAPACITANCE
* C(SN) does not depend on the park level, so it is taken once on the grid.
set c_list = ( )
set k = 0
repeat 56
  let level = $grid_low + $k * $grid_step
  set level = "$&level"
  alter Vsn dc = $level
  ac lin 1 1meg 1meg
  let c_sn = abs(imag(i(vsn_idle))) / (2 * pi * 1e6)
  set c_list = ( $c_list "$&c_sn" )
  destroy all
  let next = $k + 1
  set k = "$&next"
end
alter Vsn dc = 0

* PARK SWEEP
echo "park_mv  leak_high_ret_fa  leak_low_ret_fa  hold_high_fast_us  hold_low_fast_us  hold_high_ret_us  hold_low_ret_us"
set park_count = 0
* The last entry, -1, is the park in use, read from Xpark while the swept source sits at VSS.
foreach park_share 0 0.005 0.01 0.015 0.02 0.03 0.04 0.05 0.06 0.08 0.1 0.125 0.15 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 -1
  let in_use = $park_share lt 0
  let park = $park_share * $vdd_level * (1 - in_use)
  set park = "$&park"
  alter Vpark dc = $park
  dc Vsn $grid_low $grid_high $grid_step
  let t_high_fast = 0
  let t_low_fast = 0
  let t_high_ret = 0
  let t_low_ret = 0
  let stuck_high_fast = 0
  let stuck_low_fast = 0
  let stuck_high_ret = 0
  let stuck_low_ret = 0
  let leak_high_ret = 0
  let leak_low_ret = 0
  set k = 1
  repeat 56
    let share = v(sn)[$k - 1] / $vdd_level
    let dq = $c_list[$k] * $grid_step
    let i_idle = i(vsn_idle)[$k - 1]
    if in_use
      let i_idle = i(vsn_park)[$k - 1]
    end
    let i_low = i(vsn_low)[$k - 1]
    let i_high = i(vsn_high)[$k - 1]
    let down_fast = $duty_fast * i_low + (1 - $duty_fast) * i_idle
    let down_ret = $duty_ret * i_low + (1 - $duty_ret) * i_idle
    let up_fast = -($duty_fast * i_high + (1 - $duty_fast) * i_idle)
    let up_ret = -($duty_ret * i_high + (1 - $duty_ret) * i_idle)
    let in_high_fast = (share ge $fail_high_fast) & (share le $start_high)
    let in_low_fast = (share ge $start_low) & (share le $fail_low_fast)
    let in_high_ret = (share ge $fail_high_ret) & (share le $start_high)
    let in_low_ret = (share ge $start_low) & (share le $fail_low_ret)
    if in_high_fast
      if down_fast gt 0
        let t_high_fast = t_high_fast + dq / down_fast
      else
        let stuck_high_fast = 1
      end
    end
    if in_low_fast
      if up_fast gt 0
        let t_low_fast = t_low_fast + dq / up_fast
      else
        let stuck_low_fast = 1
      end
    end
    if in_high_ret
      if down_ret gt 0
        let t_high_ret = t_high_ret + dq / down_ret
      else
        let stuck_high_ret = 1
      end
    end
    if in_low_ret
      if up_ret gt 0
        let t_low_ret = t_low_ret + dq / up_ret
      else
        let stuck_low_ret = 1
      end
    end
    let near_high = abs(share - $start_high) le 0.01
    let near_low = abs(share - $start_low) le 0.01
    if near_high
      let leak_high_ret = 1e15 * down_ret
    end
    if near_low
      let leak_low_ret = 1e15 * up_ret
    end
    let next = $k + 1
    set k = "$&next"
  end

  * A failure level that the leakage never carries SN past is printed as a hold of 1e12 us. Cold
  * corners give real holds of seconds, so a smaller stand-in would rank below them.
  let hold_high_fast = 1e6 * t_high_fast
  let hold_low_fast = 1e6 * t_low_fast
  let hold_high_ret = 1e6 * t_high_ret
  let hold_low_ret = 1e6 * t_low_ret
  if stuck_high_fast
    let hold_high_fast = 1e12
  end
  if stuck_low_fast
    let hold_low_fast = 1e12
  end
  if stuck_high_ret
    let hold_high_ret = 1e12
  end
  if stuck_low_ret
    let hold_low_ret = 1e12
  end
  let park_mv = 1000 * $park
  if in_use
    let park_mv = 1000 * v(wbl_park)[0]
  end
  echo "$&park_mv  $&leak_high_ret  $&leak_low_ret  $&hold_high_fast  $&hold_low_fast  $&hold_high_ret  $&hold_low_ret"

  let short_fast = hold_high_fast
  if hold_low_fast lt hold_high_fast
    let short_fast = hold_low_fast
  end
  let short_ret = hold_high_ret
  if hold_low_ret lt hold_high_ret
    let short_ret = hold_low_ret
  end
  if in_use
    set use_fast = "$&short_fast"
    set use_ret = "$&short_ret"
    set park_use_mv = "$&park_mv"
  else
    if $park_count = 0
      set best_fast = "$&short_fast"
      set best_ret = "$&short_ret"
      set park_best_fast = 0
      set park_best_ret = 0
    end
    if short_fast gt $best_fast
      set best_fast = "$&short_fast"
      set park_best_fast = "$&park_mv"
    end
    if short_ret gt $best_ret
      set best_ret = "$&short_ret"
      set park_best_ret = "$&park_mv"
    end
  end
  destroy all
  let next = $park_count + 1
  set park_count = "$&next"
end

* SUMMARY
* The loss is the shorter hold given up by the park in use against the best level of the sweep, the
* worse of the two modes. It is 0 where the park in use is itself the best.
let loss_fast = 100 * (1 - $use_fast / $best_fast)
let loss_ret = 100 * (1 - $use_ret / $best_ret)
let park_loss_pct = loss_fast
if loss_ret gt loss_fast
  let park_loss_pct = loss_ret
end
if park_loss_pct lt 0
  let park_loss_pct = 0
end
let park_use_mv = $park_use_mv
let park_best_mv = $park_best_ret
let park_best_fast_mv = $park_best_fast
let hold_short_use_us = $use_ret
let hold_short_best_us = $best_ret
let hold_short_use_fast_us = $use_fast
let hold_short_best_fast_us = $best_fast
echo "park_use_mv = $&park_use_mv"
echo "park_best_mv = $&park_best_mv"
echo "park_best_fast_mv = $&park_best_fast_mv"
echo "hold_short_use_us = $&hold_short_use_us"
echo "hold_short_best_us = $&hold_short_best_us"
echo "hold_short_use_fast_us = $&hold_short_use_fast_us"
echo "hold_short_best_fast_us = $&hold_short_best_fast_us"
echo "park_loss_pct = $&park_loss_pct"
.endc

.end
