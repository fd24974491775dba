# INTERPOLATION
# Linear in the value, on a grid that starts at low and rises by step.
proc grid_value {values low step level} {
    set position [expr {($level - $low) / $step}]
    set last [expr {[llength $values] - 1}]
    if {$position < -1e-9 || $position > $last + 1e-9} {
        error "level $level lies outside the grid"
    }
    set k [expr {min(max(int(floor($position)), 0), $last - 1)}]
    set fraction [expr {$position - $k}]
    return [expr {[lindex $values $k] + $fraction * ([lindex $values $k+1] - [lindex $values $k])}]
}

# Highest level at which a falling current still reaches target, log-interpolated between grid points.
proc falling_crossing {currents low step target} {
    set last [expr {[llength $currents] - 1}]
    if {[lindex $currents $last] >= $target} {
        error "the read current stays above its boundary value up to the top of the grid"
    }
    for {set k [expr {$last - 1}]} {$k >= 0} {incr k -1} {
        set here [lindex $currents $k]
        if {$here >= $target} {
            set above [lindex $currents $k+1]
            if {$above > 0 && $here > 0} {
                set fraction [expr {log($here / $target) / log($here / $above)}]
            } else {
                set fraction [expr {($here - $target) / ($here - $above)}]
            }
            return [expr {$low + ($k + $fraction) * $step}]
        }
    }
    error "the read current never reaches its boundary value on the grid"
}

# Level at which a rising charge curve on knots reaches target.
proc charge_level {charges low step target} {
    set last [expr {[llength $charges] - 1}]
    if {$target < [lindex $charges 0] || $target > [lindex $charges $last]} {
        error "charge $target lies outside the swept range"
    }
    for {set m 0} {$m < $last} {incr m} {
        set here [lindex $charges $m]
        set above [lindex $charges $m+1]
        if {$target <= $above} {
            if {$above <= $here} {
                error "the storage-node charge does not rise with SN near [expr {$low + $m * $step}] V"
            }
            return [expr {$low + ($m + ($target - $here) / ($above - $here)) * $step}]
        }
    }
    error "charge $target lies outside the swept range"
}

# TIME BETWEEN TWO LEVELS
# Sum of dQ / I over the knot intervals between the levels, with each interval's charge from the
# curve and the current at its midpoint. A current that does not move SN toward the far level
# means the node never gets there, and the time is "inf".
proc travel_time {charges knot_low step currents grid_low from to sign} {
    set low [expr {min($from, $to)}]
    set high [expr {max($from, $to)}]
    set time 0.0
    set last [expr {[llength $charges] - 1}]
    for {set m 0} {$m < $last} {incr m} {
        set left [expr {$knot_low + $m * $step}]
        set right [expr {$left + $step}]
        set a [expr {max($left, $low)}]
        set b [expr {min($right, $high)}]
        if {$b <= $a} {
            continue
        }
        set charge [expr {([lindex $charges $m+1] - [lindex $charges $m]) * ($b - $a) / $step}]
        set current [expr {$sign * [grid_value $currents $grid_low $step [expr {0.5 * ($a + $b)}]]}]
        if {$current <= 0} {
            return inf
        }
        set time [expr {$time + $charge / $current}]
    }
    return $time
}

# ONE SAMPLE
# cell holds the sample's vectors on the SN grid (park, data, read_high, read_low: one value a
# grid level) and its integrated charge (one value a ns of the charge ramp). nominal holds the
# run's levels and boundary currents. shifts are MW, MS and MR threshold shifts in volts.
# Returns the hold of a high SN, of a low SN and the shorter one, in us.
proc sample_hold {cell nominal shifts} {
    lassign $shifts shift_mw shift_ms shift_mr
    set low [dict get $nominal grid_low]
    set step [dict get $nominal grid_step]
    set count [dict get $nominal grid_count]
    set duty [dict get $nominal duty]
    set ramp [dict get $cell charge]
    if {[llength $ramp] != 2 * $count + 11} {
        error "the charge ramp has [llength $ramp] points, not [expr {2 * $count + 11}]"
    }

    # CHARGE CURVES
    # Knot m sits at low - step/2 + m step. The first leg runs down with X at VDD, the last runs up
    # with X at its level after a read; both are counted from the same start.
    set with_x_high {}
    set with_x_read {}
    for {set m 0} {$m <= $count} {incr m} {
        lappend with_x_high [lindex $ramp [expr {$count - $m}]]
        lappend with_x_read [lindex $ramp [expr {$count + 10 + $m}]]
    }
    set knot_low [expr {$low - 0.5 * $step}]

    # LEVELS OF THIS SAMPLE
    # Start levels follow the write transients' quadratic fit in the MW and MS shifts. Failure levels
    # move to where this sample's read current at the boundary RBL level equals the nominal cell's.
    set start_high [start_level [dict get $nominal start_high] $shift_mw $shift_ms]
    set start_low [start_level [dict get $nominal start_low] $shift_mw $shift_ms]
    set fail_high [falling_crossing [dict get $cell read_high] $low $step [dict get $nominal read_high_boundary]]
    set fail_low [falling_crossing [dict get $cell read_low] $low $step [dict get $nominal read_low_boundary]]

    # HIGH SN
    # The leakage is the duty-weighted mix of the opposite data and the park. The starting charge is
    # taken with X at VDD, the failure charge with X discharged by the read, and the hold ends
    # where the charge on the X-at-VDD curve has fallen to the failure charge.
    set leak {}
    foreach park [dict get $cell park] data [dict get $cell data] {
        lappend leak [expr {$duty * $data + (1.0 - $duty) * $park}]
    }
    set charge_start [grid_value $with_x_high $knot_low $step $start_high]
    set charge_fail [grid_value $with_x_read $knot_low $step $fail_high]
    if {$charge_fail >= $charge_start} {
        set hold_high 0.0
    } else {
        set level_end [charge_level $with_x_high $knot_low $step $charge_fail]
        set hold_high [travel_time $with_x_high $knot_low $step $leak $low $start_high $level_end 1]
    }

    # LOW SN
    # WBL sits at VDD in both phases for a stored 1, since the opposite data is a high SN. MS is on
    # from start to failure, so X stays at VDD and one charge curve serves both ends.
    set rise [dict get $cell park]
    if {$fail_low <= $start_low} {
        set hold_low 0.0
    } else {
        set hold_low [travel_time $with_x_high $knot_low $step $rise $low $start_low $fail_low -1]
    }

    set result [dict create start_high $start_high fail_high $fail_high start_low $start_low fail_low $fail_low]
    foreach name {hold_high hold_low} {
        set value [set $name]
        dict set result $name [expr {$value eq "inf" ? "inf" : 1e6 * $value}]
    }
    set shorter [dict get $result hold_high]
    if {$shorter eq "inf" || ([dict get $result hold_low] ne "inf" && [dict get $result hold_low] < $shorter)} {
        set shorter [dict get $result hold_low]
    }
    dict set result hold $shorter
    return $result
}

# fit is {level slope_mw curve_mw slope_ms curve_ms}.
proc start_level {fit shift_mw shift_ms} {
    lassign $fit level slope_mw curve_mw slope_ms curve_ms
    return [expr {$level + $slope_mw * $shift_mw + $curve_mw * $shift_mw * $shift_mw
        + $slope_ms * $shift_ms + $curve_ms * $shift_ms * $shift_ms}]
}

# Quadratic fit from levels at zero, +h and -h of each shift.
proc start_fit {zero mw_up mw_down mw_step ms_up ms_down ms_step} {
    return [list $zero \
        [expr {($mw_up - $mw_down) / (2.0 * $mw_step)}] \
        [expr {($mw_up + $mw_down - 2.0 * $zero) / (2.0 * $mw_step * $mw_step)}] \
        [expr {($ms_up - $ms_down) / (2.0 * $ms_step)}] \
        [expr {($ms_up + $ms_down - 2.0 * $zero) / (2.0 * $ms_step * $ms_step)}]]
}

# SN SLOPE
# Leakage over capacitance at one level, in V/s, for the transient check at zero shift.
proc sn_slope {cell nominal level} {
    set low [dict get $nominal grid_low]
    set step [dict get $nominal grid_step]
    set count [dict get $nominal grid_count]
    set duty [dict get $nominal duty]
    set ramp [dict get $cell charge]
    set leak {}
    foreach park [dict get $cell park] data [dict get $cell data] {
        lappend leak [expr {$duty * $data + (1.0 - $duty) * $park}]
    }
    set position [expr {($level - $low) / $step + 0.5}]
    set m [expr {int(floor($position))}]
    set capacitance [expr {([lindex $ramp [expr {$count - $m - 1}]] - [lindex $ramp [expr {$count - $m}]]) / $step}]
    return [expr {[grid_value $leak $low $step $level] / $capacitance}]
}

# LOW SN SETTLING
# First level above from at which the park no longer pulls a low SN up, or "none" on the grid.
proc settle_level {park low step from} {
    set previous ""
    set k 0
    foreach current $park {
        set level [expr {$low + $k * $step}]
        if {$level > $from && $current >= 0} {
            if {$previous eq "" || $previous >= 0} {
                return $level
            }
            return [expr {$level - $step * $current / ($current - $previous)}]
        }
        set previous $current
        incr k
    }
    return none
}
