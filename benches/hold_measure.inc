* HOLD MEASURE
* Runs on the plot of the window transient, with v(sn_high) and v(sn_low) as the two victims.
* Inputs as variables: t_asked (stop time of the transient), t_start, window, access, high_fail, low_fail.
.control
let t_asked = $t_asked
let t_reached = time[length(time) - 1]
let t_reached_us = 1e6 * t_reached
if t_reached < t_asked * (1 - 1e-6)
  echo "error: the window transient stopped at $&t_reached_us us, short of its stop time, so no hold is printed"
  quit 1
end

let t_start = $t_start
let access = $access
let window = $window
let high_fail = $high_fail
let low_fail = $low_fail
meas tran sn_high_start find v(sn_high) at=$&t_start
meas tran sn_low_start find v(sn_low) at=$&t_start
let sn_high_start_mv = 1000 * sn_high_start
let sn_low_start_mv = 1000 * sn_low_start
echo "sn_high_start_mv = $&sn_high_start_mv"
echo "sn_low_start_mv = $&sn_low_start_mv"

* Samples for the extrapolation fall at the start of an access, with both bit lines parked.
let t_end = access * floor((t_start + window) / access)
let t_fifth = access * floor((t_start + 0.8 * window) / access)
meas tran sn_high_end find v(sn_high) at=$&t_end
meas tran sn_high_fifth find v(sn_high) at=$&t_fifth
meas tran sn_low_end find v(sn_low) at=$&t_end
meas tran sn_low_fifth find v(sn_low) at=$&t_fifth
let window_us = 1e6 * (t_end - t_start)

* A crossing is searched only where the last sample shows one, so no measure fails.
* A hold past the window is a projection from the window's last fifth, and the note says so.
* SN moving away from its failure level says only that the hold outlasts the window, and is
* printed as 1000 us.
let hold_high = 0
if sn_high_start > high_fail
  if sn_high_end le high_fail
    meas tran t_cross_high when v(sn_high)=$&high_fail fall=1 td=$&t_start
    let hold_high = t_cross_high - t_start
  else
    let slope = (sn_high_fifth - sn_high_end) / (t_end - t_fifth)
    let hold_high = 1e-3
    if slope > 0
      let hold_high = t_end - t_start + (sn_high_end - high_fail) / slope
      echo "note: hold_high_us is a projection: the high SN is still above its failure level after the $&window_us us window, and its fall over the last fifth is extended linearly"
    else
      echo "note: hold_high_us: the high SN did not fall in the last fifth of the $&window_us us window; 1000 us stands for a hold past the window"
    end
  end
end
let hold_low = 0
if sn_low_start < low_fail
  if sn_low_end ge low_fail
    meas tran t_cross_low when v(sn_low)=$&low_fail rise=1 td=$&t_start
    let hold_low = t_cross_low - t_start
  else
    let slope = (sn_low_end - sn_low_fifth) / (t_end - t_fifth)
    let hold_low = 1e-3
    if slope > 0
      let hold_low = t_end - t_start + (low_fail - sn_low_end) / slope
      echo "note: hold_low_us is a projection: the low SN is still below its failure level after the $&window_us us window, and its rise over the last fifth is extended linearly"
    else
      echo "note: hold_low_us: the low SN did not rise in the last fifth of the $&window_us us window; 1000 us stands for a hold past the window"
    end
  end
end
let hold_high_us = 1e6 * hold_high
let hold_low_us = 1e6 * hold_low
let hold_us = hold_high_us
if hold_low_us < hold_high_us
  let hold_us = hold_low_us
end
echo "hold_high_us = $&hold_high_us"
echo "hold_low_us = $&hold_low_us"
echo "hold_us = $&hold_us"
.endc
