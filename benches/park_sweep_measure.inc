* PARK SWEEP MEASURE
* Runs on the deck's Vsn, Vpark and the 0 V sources vsn_idle, vsn_park, vsn_low and vsn_high in
* front of the cells, with the levels of the .csparam lines and the park in use on wbl_park.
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
