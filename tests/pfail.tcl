#!/usr/bin/env tclsh
# Tests of the failure-probability estimator that need no simulator.

source [file join [file dirname [info script]] harness.tcl]
source pfail/sampling.tcl
source pfail/hold.tcl

# SYNTHETIC LIMIT
# The hold falls by e for every sigma along a fixed direction and crosses the limit at beta, so the
# failure probability is the normal tail at beta.
proc linear_holds {beta limit points} {
    set direction [list [expr {-0.8 / sqrt(0.8 * 0.8 + 0.5 * 0.5 + 0.33 * 0.33)}] \
        [expr {-0.5 / sqrt(0.8 * 0.8 + 0.5 * 0.5 + 0.33 * 0.33)}] \
        [expr {0.33 / sqrt(0.8 * 0.8 + 0.5 * 0.5 + 0.33 * 0.33)}]]
    set holds {}
    foreach point $points {
        lappend holds [expr {$limit * exp($beta - [dot $point $direction])}]
    }
    return $holds
}

# ANALYTIC TAILS
foreach beta {4.0 6.0} {
    set limit 8.0
    set search [find_failing_point [list linear_holds $beta $limit] $limit 3]
    set found_beta [norm [dict get $search shift]]
    check "search finds the failing point at $beta sigma" \
        [expr {[dict get $search found] && abs($found_beta - $beta) < 0.05}] "found $found_beta"
    set path [file join $scratch pfail_tail_$beta.txt]
    set estimate [sample_estimate [list linear_holds $beta $limit] $limit [dict get $search shift] 1000 7 $path]
    set exact [normal_tail $beta]
    set ratio [expr {[dict get $estimate p_fail] / $exact}]
    check "importance sampling matches the $beta-sigma tail within a factor of 2" \
        [expr {$ratio > 0.5 && $ratio < 2.0}] "ratio $ratio"
}
check "normal tail at 8 sigma is 6.22e-16" [expr {abs([normal_tail 8.0] / 6.221e-16 - 1) < 0.01}] "got [normal_tail 8.0]"

# A curved limit: failure where the MW-like coordinate passes 4 sigma plus a quarter of the square of another.
proc curved_holds {limit points} {
    set holds {}
    foreach point $points {
        lassign $point a b c
        lappend holds [expr {$limit * exp(4.0 + 0.25 * $b * $b + $a)}]
    }
    return $holds
}
set search [find_failing_point [list curved_holds 8.0] 8.0 3]
set estimate [sample_estimate [list curved_holds 8.0] 8.0 [dict get $search shift] 2000 11 [file join $scratch pfail_curved.txt]]
# Exact value: P(a < -4 - b^2/4) integrated over b by the midpoint rule.
set exact 0.0
for {set i 0} {$i < 2000} {incr i} {
    set b [expr {-10.0 + ($i + 0.5) * 0.01}]
    set exact [expr {$exact + 0.01 * exp(-0.5 * $b * $b) / sqrt(2 * acos(-1)) * [normal_tail [expr {4.0 + 0.25 * $b * $b}]]}]
}
set ratio [expr {[dict get $estimate p_fail] / $exact}]
check "importance sampling matches a curved limit within a factor of 2" [expr {$ratio > 0.5 && $ratio < 2.0}] "ratio $ratio"

# UNREACHABLE LIMIT
set search [find_failing_point [list linear_holds 10.0 8.0] 8.0 3]
check "no failing point within 8 sigma when the limit lies at 10 sigma" [expr {![dict get $search found]}]
set holds [linear_holds 10.0 8.0 [list [dict get $search shift]]]
check "the bound's shift stands at 8 sigma and still holds" \
    [expr {abs([norm [dict get $search shift]] - 8.0) < 1e-9 && [lindex $holds 0] > 8.0}]

# SAMPLE FILES
lassign [run tclsh pfail/pfail.tcl read tests/cases/pfail_good.txt] status output
check "a good sample file gives its weighted failure fraction" \
    [expr {$status == 0 && [regexp -line {^p_fail = (\S+)$} $output -> value] && abs($value / 5.974652e-4 - 1) < 1e-5}] $output
foreach {name word} {garbled "does not follow" truncated truncated repeated repeated} {
    lassign [run tclsh pfail/pfail.tcl read tests/cases/pfail_$name.txt] status output
    check "a $name sample file is refused" [expr {$status != 0 && [string match "*$word*" $output] && ![string match "*p_fail =*" $output]}] $output
}
lassign [run tclsh pfail/pfail.tcl read [file join $scratch pfail_absent.txt]] status output
check "a missing sample file is refused" [expr {$status != 0}] $output

# HOLD ARITHMETIC
# A flat 2 fF, 1 pA down at a high SN and a read boundary at 0.8 V give 2 fF x 0.4 V / 1 pA = 800 us.
set count 73
set ramp {}
for {set t 0} {$t <= 2 * $count + 10} {incr t} {
    if {$t <= $count} {
        lappend ramp [expr {-2e-15 * 0.02 * $t}]
    } elseif {$t <= $count + 10} {
        lappend ramp [expr {-2e-15 * 0.02 * $count}]
    } else {
        lappend ramp [expr {-2e-15 * 0.02 * (2 * $count + 10 - $t)}]
    }
}
set read {}
set park {}
set data {}
for {set k 0} {$k < $count} {incr k} {
    set level [expr {-0.1 + 0.02 * $k}]
    lappend read [expr {1e-6 * exp(-($level - 0.8) / 0.05)}]
    lappend park 0.0
    lappend data 4e-12
}
set cell [dict create charge $ramp park $park data $data read_high $read read_low $read]
set nominal [dict create grid_low -0.1 grid_step 0.02 grid_count $count duty 0.25 \
    start_high {1.2 0 0 0 0} start_low {-0.05 0 0 0 0} read_high_boundary 1e-6 read_low_boundary 1e-6]
set sample [sample_hold $cell $nominal {0 0 0}]
check "hold of a flat capacitance and leakage is 800 us" [expr {abs([dict get $sample hold_high] / 800.0 - 1) < 1e-3}] \
    "got [dict get $sample hold_high]"
check "a low SN with no current up never fails" [expr {[dict get $sample hold_low] eq "inf" && [dict get $sample hold] == [dict get $sample hold_high]}]
dict set cell park [lrepeat $count -1e-12]
dict set cell data [lrepeat $count -1e-12]
set sample [sample_hold $cell $nominal {0 0 0}]
check "a high SN pulled up never fails" [expr {[dict get $sample hold_high] eq "inf"}]
check "a low SN pulled up by 1 pA reaches 0.8 V in 2 fF x 0.85 V / 1 pA" [expr {abs([dict get $sample hold_low] / 1700.0 - 1) < 1e-3}] \
    "got [dict get $sample hold_low]"

# X discharged by the read raises the failure charge by 0.2 fC, which takes 200 us off the hold.
set shifted {}
for {set t 0} {$t <= 2 * $count + 10} {incr t} {
    set value [lindex $ramp $t]
    if {$t > $count} {
        set value [expr {$value + 0.2e-15 * min(1.0, ($t - $count) / 10.0)}]
    }
    lappend shifted $value
}
set cell [dict create charge $shifted park $park data $data read_high $read read_low $read]
set sample [sample_hold $cell $nominal {0 0 0}]
check "a failure charge taken with X discharged shortens the hold" [expr {abs([dict get $sample hold_high] / 600.0 - 1) < 1e-3}] \
    "got [dict get $sample hold_high]"

finish
