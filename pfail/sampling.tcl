# GAUSSIAN TOOLS
# Upper tail of the standard normal, from the complementary error function of Numerical Recipes
# (fractional error below 1.2e-7).
proc normal_tail {x} {
    set z [expr {abs($x) / sqrt(2.0)}]
    set t [expr {1.0 / (1.0 + 0.5 * $z)}]
    set erfc [expr {$t * exp(-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196 + $t * (0.09678418 +
        $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398 + $t * (1.48851587 +
        $t * (-0.82215223 + $t * 0.17087277)))))))))}]
    set tail [expr {0.5 * $erfc}]
    if {$x < 0} {
        return [expr {1.0 - $tail}]
    }
    return $tail
}

# Box-Muller on Tcl's own seeded generator, so a seed gives the same draws on every host.
proc normal_draws {seed count} {
    expr {srand($seed)}
    set draws {}
    while {[llength $draws] < $count} {
        set radius [expr {sqrt(-2.0 * log(rand()))}]
        set angle [expr {2.0 * acos(-1.0) * rand()}]
        lappend draws [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $draws 0 [expr {$count - 1}]]
}

proc dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

proc scaled {a factor} {
    set out {}
    foreach x $a {
        lappend out [expr {$x * $factor}]
    }
    return $out
}

proc added {a b} {
    set out {}
    foreach x $a y $b {
        lappend out [expr {$x + $y}]
    }
    return $out
}

proc norm {a} {
    return [expr {sqrt([dot $a $a])}]
}

# Ratio of the unshifted to the shifted density at point u, for a mean moved to shift.
proc sample_weight {point shift} {
    return [expr {exp(-[dot $point $shift] + 0.5 * [dot $shift $shift])}]
}

# LIMIT FUNCTION
# g is the log of hold over limit, so a sample fails where g < 0. A node that never reaches its
# failure level has an infinite hold.
proc limit_margin {hold limit} {
    if {$hold eq "inf"} {
        return 50.0
    }
    if {$hold <= 0} {
        return -50.0
    }
    return [expr {log($hold / $limit)}]
}

# MOST PROBABLE FAILING POINT
# evaluate is a command prefix that takes a list of points in sigma units and returns their holds.
# The search takes the gradient at the origin, walks along steepest descent to the first failing
# step, then refines the point by Hasofer-Lind iterations with forward differences.
proc find_failing_point {evaluate limit dimensions {reach 8.0}} {
    set origin [lrepeat $dimensions 0.0]
    set trail {}

    # GRADIENT AT THE ORIGIN
    set points [list $origin]
    for {set i 0} {$i < $dimensions} {incr i} {
        lappend points [lreplace $origin $i $i 1.0]
    }
    set holds [{*}$evaluate $points]
    foreach point $points hold $holds {
        lappend trail [list $point $hold]
    }
    set margins {}
    foreach hold $holds {
        lappend margins [limit_margin $hold $limit]
    }
    set base [lindex $margins 0]
    set gradient {}
    foreach margin [lrange $margins 1 end] {
        lappend gradient [expr {$margin - $base}]
    }
    set result [dict create nominal_hold [lindex $holds 0] trail {}]
    if {$base <= 0} {
        dict set result found 1
        dict set result shift $origin
        dict set result direction $origin
        dict set result trail $trail
        return $result
    }
    set length [norm $gradient]
    if {$length == 0} {
        error "the hold does not move with any threshold shift, so no failing direction exists"
    }
    set direction [scaled $gradient [expr {-1.0 / $length}]]

    # LINE SEARCH
    set points {}
    for {set step 1} {$step <= int($reach)} {incr step} {
        lappend points [scaled $direction $step]
    }
    set holds [{*}$evaluate $points]
    set previous_beta 0.0
    set previous_margin $base
    set beta ""
    set step 1
    foreach point $points hold $holds {
        lappend trail [list $point $hold]
        set margin [limit_margin $hold $limit]
        if {$margin < 0} {
            set beta [expr {$previous_beta + ($step - $previous_beta) * $previous_margin / ($previous_margin - $margin)}]
            break
        }
        set previous_beta $step
        set previous_margin $margin
        incr step
    }
    dict set result direction $direction
    if {$beta eq ""} {
        dict set result found 0
        dict set result shift [scaled $direction $reach]
        dict set result trail $trail
        return $result
    }

    # HASOFER-LIND ITERATIONS
    set point [scaled $direction $beta]
    set difference 0.5
    for {set round 0} {$round < 6} {incr round} {
        set points [list $point]
        for {set i 0} {$i < $dimensions} {incr i} {
            lappend points [lreplace $point $i $i [expr {[lindex $point $i] + $difference}]]
        }
        set holds [{*}$evaluate $points]
        foreach each $points hold $holds {
            lappend trail [list $each $hold]
        }
        set margin [limit_margin [lindex $holds 0] $limit]
        set gradient {}
        foreach hold [lrange $holds 1 end] {
            lappend gradient [expr {([limit_margin $hold $limit] - $margin) / $difference}]
        }
        set squared [dot $gradient $gradient]
        if {$squared == 0} {
            break
        }
        set next [scaled $gradient [expr {([dot $gradient $point] - $margin) / $squared}]]
        set moved [norm [added $next [scaled $point -1.0]]]
        set point $next
        if {$moved < 0.01} {
            break
        }
    }
    dict set result trail $trail
    if {[norm $point] > $reach} {
        dict set result found 0
        dict set result shift [scaled $direction $reach]
        return $result
    }
    dict set result found 1
    dict set result shift $point
    return $result
}

# SAMPLE FILE
# One header, one line a sample (index, shifts in sigma, weight, hold in us) and an end line.
proc write_samples {path limit shift points holds} {
    set channel [open $path w]
    puts $channel "# pfail samples"
    puts $channel "limit_us $limit"
    puts $channel "shift [join $shift { }]"
    puts $channel "count [llength $points]"
    set index 0
    foreach point $points hold $holds {
        set weight [sample_weight $point $shift]
        puts $channel [format "%d %s %.10g %s" $index [join $point { }] $weight $hold]
        incr index
    }
    puts $channel "end [llength $points]"
    close $channel
}

# The reader recomputes every weight from the shifts, so a garbled number, a cut file or a file
# written twice over is refused rather than estimated.
proc read_samples {path} {
    if {![file readable $path]} {
        error "sample file $path cannot be read"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "# pfail samples"} {
        error "sample file $path: the first line is not '# pfail samples'"
    }
    if {[llength [lsearch -all -exact $lines "# pfail samples"]] > 1} {
        error "sample file $path is repeated: it holds more than one header"
    }
    if {![regexp {^limit_us (\S+)$} [lindex $lines 1] -> limit] || ![string is double -strict $limit] || $limit <= 0} {
        error "sample file $path: garbled limit line '[lindex $lines 1]'"
    }
    set shift [lrange [lindex $lines 2] 1 end]
    if {[lindex [lindex $lines 2] 0] ne "shift" || [llength $shift] == 0} {
        error "sample file $path: garbled shift line '[lindex $lines 2]'"
    }
    foreach x $shift {
        if {![string is double -strict $x]} {
            error "sample file $path: garbled shift line '[lindex $lines 2]'"
        }
    }
    set dimensions [llength $shift]
    if {![regexp {^count (\d+)$} [lindex $lines 3] -> count] || $count == 0} {
        error "sample file $path: garbled count line '[lindex $lines 3]'"
    }

    set body [lrange $lines 4 end]
    set last [lindex $body end]
    if {![regexp {^end (\d+)$} $last -> ended]} {
        error "sample file $path is truncated: it has no end line after [expr {[llength $body]}] lines"
    }
    set body [lrange $body 0 end-1]
    if {$ended != $count || [llength $body] != $count} {
        if {[llength $body] > $count} {
            error "sample file $path is repeated: [llength $body] samples where the header counts $count"
        }
        error "sample file $path is truncated: [llength $body] samples where the header counts $count"
    }

    set seen [dict create]
    set failed 0
    set sum 0.0
    set squares 0.0
    set index 0
    foreach line $body {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $dimensions + 3} {
            error "sample file $path: sample line [expr {$index + 1}] is garbled: '$line'"
        }
        set number [lindex $fields 0]
        set point [lrange $fields 1 $dimensions]
        set weight [lindex $fields end-1]
        set hold [lindex $fields end]
        if {![string is integer -strict $number]} {
            error "sample file $path: sample line [expr {$index + 1}] is garbled: '$line'"
        }
        foreach x [list {*}$point $weight] {
            if {![string is double -strict $x]} {
                error "sample file $path: sample $number is garbled: '$line'"
            }
        }
        if {$hold ne "inf" && (![string is double -strict $hold] || $hold < 0)} {
            error "sample file $path: sample $number has a garbled hold '$hold'"
        }
        if {[dict exists $seen $point]} {
            error "sample file $path is repeated: sample $number repeats sample [dict get $seen $point]"
        }
        if {$number != $index} {
            error "sample file $path: sample $number stands where sample $index belongs"
        }
        set expected [sample_weight $point $shift]
        if {abs($weight - $expected) > 1e-6 * $expected} {
            error "sample file $path: the weight of sample $number does not follow from its shifts"
        }
        dict set seen $point $number
        if {$hold ne "inf" && $hold < $limit} {
            incr failed
            set sum [expr {$sum + $weight}]
            set squares [expr {$squares + $weight * $weight}]
        }
        incr index
    }
    set estimate [expr {$sum / $count}]
    set variance [expr {($squares / $count - $estimate * $estimate) / $count}]
    return [dict create p_fail $estimate count $count failed $failed limit $limit shift $shift \
        error [expr {sqrt(max($variance, 0.0))}]]
}

# IMPORTANCE SAMPLING
# Draws count points around shift, has them evaluated, writes them to path and estimates from
# what is read back. A shift of zero is plain Monte Carlo.
proc sample_estimate {evaluate limit shift count seed path} {
    set dimensions [llength $shift]
    set draws [normal_draws $seed [expr {$count * $dimensions}]]
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        set point [added $shift [lrange $draws [expr {$i * $dimensions}] [expr {($i + 1) * $dimensions - 1}]]]
        lappend points [lmap x $point {format %.8f $x}]
    }
    set holds [{*}$evaluate $points]
    if {[llength $holds] != $count} {
        error "[llength $holds] holds came back for $count samples"
    }
    write_samples $path $limit $shift $points $holds
    return [read_samples $path]
}
