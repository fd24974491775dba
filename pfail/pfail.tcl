set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root pfail sampling.tcl]
source [file join $root pfail hold.tcl]
source [file join $root pfail spice.tcl]

# READING A SAMPLE FILE ALONE
# tclsh pfail/pfail.tcl read FILE prints the estimate that the file gives, or refuses it.
if {[lindex $argv 0] eq "read"} {
    if {[catch {read_samples [lindex $argv 1]} estimate]} {
        puts stderr "pfail: $estimate"
        exit 1
    }
    puts "p_fail = [dict get $estimate p_fail]"
    puts "n_samples = [dict get $estimate count]"
    puts "n_failed = [dict get $estimate failed]"
    exit 0
}

# SETTINGS
# Threshold sigma is delvto_mm / sqrt(W L) with the total width: MS is one device of two fingers.
set sigma [list [expr {7.0e-3 / sqrt(0.3 * 0.45)}] [expr {4.5e-3 / sqrt(3.0 * 0.5)}] [expr {2.2e-3 / sqrt(0.3 * 0.13)}]]
set limit_us 8.0
set supplies {1.08 1.32}
set sample_count 1000
set check_count 1000
set plain_count 2000
set check_beta 2.326
set reach 8.0
set seed 1
if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
    set seed $env(SIGNOFF_SEED)
}
set grid_low -0.1
set grid_step 0.02
set offset 0.03 ;# read-good budget B on RBL at SAE
set duty 0.25 ;# retention-mode write stress of the other rows

# CELL EVALUATION
# One leakage deck (dc sweeps of SN) and one charge deck (a ramp transient) for a whole batch of
# points, each point being MW, MS and MR shifts in sigma units.
set batch 0
proc cell_vectors {supply points} {
    global sigma nominal batch
    set levels [dict get $nominal($supply) levels]
    set count [dict get $nominal($supply) grid_count]
    set low [dict get $nominal($supply) grid_low]
    set step [dict get $nominal($supply) grid_step]
    set high [format %.4f [expr {$low + ($count - 1) * $step}]]
    set stop [expr {2 * $count + 10}]

    set leak_control {}
    set charge_control {}
    set index 0
    foreach point $points {
        set volts {}
        foreach u $point s $sigma {
            lappend volts [format %.6e [expr {$u * $s}]]
        }
        lassign $volts mw ms mr
        foreach copy {park data read_high read_low} {
            lappend leak_control "alter @n.x$copy.xmw.nsg13_hv_nmos\[delvto\] = $mw" \
                "alter @n.x$copy.xms.nsg13_hv_pmos\[delvto\] = $ms" \
                "alter @n.x$copy.xmr.nsg13_lv_pmos\[delvto\] = $mr"
        }
        lappend leak_control "dc vsn $low $high $step" \
            "echo park $index \$&i(vsn_park)" \
            "echo data $index \$&i(vsn_data)" \
            "echo read_high $index \$&i(vrbl_high)" \
            "echo read_low $index \$&i(vrbl_low)" \
            "destroy all"
        lappend charge_control "alter @n.xcell.xmw.nsg13_hv_nmos\[delvto\] = $mw" \
            "alter @n.xcell.xms.nsg13_hv_pmos\[delvto\] = $ms" \
            "alter @n.xcell.xmr.nsg13_lv_pmos\[delvto\] = $mr" \
            "tran 1n ${stop}n 0 1n" \
            "let charge = integ(i(vsn_cell))" \
            "linearize charge" \
            "echo charge $index \$&charge" \
            "destroy all"
        incr index
    }

    incr batch
    set tag [string map {. _} $supply]_$batch
    set params [list rbl_high [expr {[dict get $levels vref] - [dict get $nominal($supply) offset]}] \
        rbl_low [expr {[dict get $levels vref] + [dict get $nominal($supply) offset]}]]
    set output [spice_run leak_$tag [deck_text pfail_leak.sp $supply $params [list @SAMPLES@ [join $leak_control \n]]]]
    set leak [vector_lines $output {park data read_high read_low} $index \
        [dict create park $count data $count read_high $count read_low $count]]
    set params [list grid_low $low grid_step $step grid_count $count x_read [dict get $levels x_sense]]
    set output [spice_run charge_$tag [deck_text pfail_charge.sp $supply $params [list @SAMPLES@ [join $charge_control \n]]]]
    set charge [vector_lines $output {charge} $index [dict create charge [expr {$stop + 1}]]]

    set cells {}
    for {set i 0} {$i < $index} {incr i} {
        set cell [dict create charge [dict get $charge charge,$i]]
        foreach name {park data read_high read_low} {
            dict set cell $name [dict get $leak $name,$i]
        }
        lappend cells $cell
    }
    return $cells
}

proc evaluate_holds {supply points} {
    global sigma nominal
    set holds {}
    foreach cell [cell_vectors $supply $points] point $points {
        set volts {}
        foreach u $point s $sigma {
            lappend volts [expr {$u * $s}]
        }
        lappend holds [dict get [sample_hold $cell $nominal($supply) $volts] hold]
    }
    return $holds
}

# NOMINAL CELL
# Failure levels by bisection of reads, start levels from writes at zero and +-4 sigma of MW and MS,
# and the boundary read currents from the zero-shift cell.
proc setup_supply {supply} {
    global nominal sigma grid_low grid_step offset duty
    set tag [string map {. _} $supply]
    set levels [level_lines [spice_run read_$tag [deck_text pfail_read.sp $supply [list offset $offset]]]]
    foreach name {vref fail_high fail_low sense_high x_sense} {
        if {![dict exists $levels $name]} {
            error "pfail_read at $supply V printed no $name"
        }
    }

    lassign $sigma sigma_mw sigma_ms
    set mw_step [expr {4 * $sigma_mw}]
    set ms_step [expr {4 * $sigma_ms}]
    set fill [list @MW_LIST@ "0 $mw_step -$mw_step 0 0" @MS_LIST@ "0 0 0 $ms_step -$ms_step" @CASES@ 5]
    set output [spice_run write_$tag [deck_text pfail_write.sp $supply {} $fill]]
    set highs {}
    set lows {}
    foreach {- case high low} [regexp -all -line -inline {^start (\d+) (\S+) (\S+)$} $output] {
        if {![string is double -strict $high] || ![string is double -strict $low]} {
            error "pfail_write at $supply V: unreadable levels in case $case"
        }
        lappend highs $high
        lappend lows $low
    }
    if {[llength $highs] != 5} {
        error "pfail_write at $supply V printed [llength $highs] of 5 cases"
    }

    set count [expr {int(round(($supply + $grid_step - $grid_low) / $grid_step)) + 1}]
    set nominal($supply) [dict create levels $levels offset $offset duty $duty \
        grid_low $grid_low grid_step $grid_step grid_count $count \
        start_high [start_fit {*}[lrange $highs 0 2] $mw_step {*}[lrange $highs 3 4] $ms_step] \
        start_low [start_fit {*}[lrange $lows 0 2] $mw_step {*}[lrange $lows 3 4] $ms_step]]

    set cell [lindex [cell_vectors $supply [list {0.0 0.0 0.0}]] 0]
    dict set nominal($supply) read_high_boundary [grid_value [dict get $cell read_high] $grid_low $grid_step [dict get $levels sense_high]]
    dict set nominal($supply) read_low_boundary [grid_value [dict get $cell read_low] $grid_low $grid_step [dict get $levels fail_low]]
    dict set nominal($supply) cell $cell
    dict set nominal($supply) sample [sample_hold $cell $nominal($supply) {0 0 0}]
}

# Hold along the search direction at beta sigma, log-interpolated from the line search.
proc hold_at_beta {search beta} {
    set direction [dict get $search direction]
    set pairs {}
    foreach entry [dict get $search trail] {
        lassign $entry point hold
        set along [dot $point $direction]
        if {abs([norm $point] - abs($along)) < 1e-6 && $hold ne "inf" && $hold > 0} {
            lappend pairs [list $along $hold]
        }
    }
    set pairs [lsort -real -index 0 [lsort -unique $pairs]]
    foreach left [lrange $pairs 0 end-1] right [lrange $pairs 1 end] {
        lassign $left b0 h0
        lassign $right b1 h1
        if {$beta >= $b0 && $beta <= $b1 && $b1 > $b0} {
            return [expr {exp(log($h0) + ($beta - $b0) / ($b1 - $b0) * (log($h1) - log($h0)))}]
        }
    }
    error "no hold was found along the search direction near $beta sigma"
}

proc main {} {
    global env supplies limit_us sample_count check_count plain_count check_beta reach seed nominal

    # FAILURE PROBABILITY AT EACH SUPPLY
    set results [dict create]
    set stream 0
    foreach supply $supplies {
        setup_supply $supply
        set search [find_failing_point [list evaluate_holds $supply] $limit_us 3 $reach]
        incr stream
        set path [file join $env(SIGNOFF_DIR) samples_[string map {. _} $supply].txt]
        set estimate [sample_estimate [list evaluate_holds $supply] $limit_us [dict get $search shift] \
            $sample_count [expr {1000 * $seed + $stream}] $path]
        set figure [dict get $estimate p_fail]
        if {![dict get $search found]} {
            set figure [normal_tail $reach]
        }
        set at_shift [lindex [evaluate_holds $supply [list [dict get $search shift]]] 0]
        dict set results $supply [dict create search $search estimate $estimate figure $figure at_shift $at_shift]
    }

    # SLOPE AGAINST A TRANSIENT
    # At the corner's supply, the zero-shift cell from its start level under the duty-cycled bit line.
    set corner_supply [format %.2f $env(SIGNOFF_VDD)]
    if {![info exists nominal($corner_supply)]} {
        setup_supply $corner_supply
    }
    set start [lindex [dict get $nominal($corner_supply) start_high] 0]
    set fill [list @STOP@ 2.65u @BEGIN@ 0.6u @END@ 2.6u]
    set levels [level_lines [spice_run slope [deck_text pfail_slope.sp $corner_supply [list sn_start $start] $fill]]]
    foreach name {sn_begin sn_drop_uv x_rise_uv} {
        if {![dict exists $levels $name]} {
            error "pfail_slope printed no $name"
        }
    }
    set drop [expr {1e-6 * [dict get $levels sn_drop_uv]}]
    if {$drop <= 0} {
        error "SN did not fall in the slope transient"
    }
    set slope_transient [expr {$drop / 2.0e-6}]
    set slope_x [expr {1e-6 * [dict get $levels x_rise_uv] / 2.0e-6}]
    set slope_estimate [sn_slope [dict get $nominal($corner_supply) cell] $nominal($corner_supply) \
        [expr {[dict get $levels sn_begin] - 0.5 * $drop}]]
    set slope_error [expr {100.0 * abs($slope_estimate / $slope_transient - 1.0)}]

    # The worse supply has the larger figure; between two bounds, the shorter hold at the shift.
    set worst ""
    foreach supply $supplies {
        set this [dict get $results $supply]
        if {$worst eq ""} {
            set worst $supply
            continue
        }
        set that [dict get $results $worst]
        set this_figure [dict get $this figure]
        set that_figure [dict get $that figure]
        if {$this_figure > $that_figure} {
            set worst $supply
        } elseif {$this_figure == $that_figure} {
            set this_hold [dict get $this at_shift]
            set that_hold [dict get $that at_shift]
            if {$this_hold ne "inf" && ($that_hold eq "inf" || $this_hold < $that_hold)} {
                set worst $supply
            }
        }
    }
    set chosen [dict get $results $worst]
    set search [dict get $chosen search]
    set estimate [dict get $chosen estimate]

    # PLAIN MONTE CARLO AT A RELAXED HOLD
    # The relaxed hold is where the search line crosses 2.326 sigma, a first-order failure
    # probability of 1e-2, so plain sampling of the same cell sees about 20 failures.
    set relaxed [hold_at_beta $search $check_beta]
    set relaxed_search [find_failing_point [list evaluate_holds $worst] $relaxed 3 $reach]
    if {![dict get $relaxed_search found]} {
        error "no failing point was found at the relaxed hold of $relaxed us"
    }
    set tag [string map {. _} $worst]
    set importance [sample_estimate [list evaluate_holds $worst] $relaxed [dict get $relaxed_search shift] \
        $check_count [expr {1000 * $seed + 11}] [file join $env(SIGNOFF_DIR) samples_relaxed_$tag.txt]]
    set plain [sample_estimate [list evaluate_holds $worst] $relaxed {0.0 0.0 0.0} \
        $plain_count [expr {1000 * $seed + 12}] [file join $env(SIGNOFF_DIR) samples_plain_$tag.txt]]
    if {[dict get $plain failed] == 0} {
        error "plain Monte Carlo found no failure in $plain_count samples at $relaxed us"
    }

    # FIGURES
    set sample [dict get $nominal($worst) sample]
    puts "p_fail = [format %.4g [dict get $chosen figure]]"
    if {[dict get $estimate failed] > 0} {
        puts "p_fail_estimate = [format %.4g [dict get $estimate p_fail]]"
    }
    puts "n_samples = [dict get $estimate count]"
    puts "n_failed = [dict get $estimate failed]"
    puts "shift_sigma = [format %.3f [norm [dict get $search shift]]]"
    puts "hold_nominal_us = [format %.1f [dict get $sample hold]]"
    puts "worst_vdd = $worst"
    set settle [settle_level [dict get $nominal($worst) cell park] [dict get $nominal($worst) grid_low] \
        [dict get $nominal($worst) grid_step] [dict get $sample start_low]]
    if {$settle ne "none"} {
        puts "low_settle_mv = [format %.1f [expr {1000 * $settle}]]"
    }
    puts "low_fail_mv = [format %.1f [expr {1000 * [dict get $sample fail_low]}]]"
    foreach supply $supplies {
        set tag [string map {. _} $supply]
        puts "p_fail_$tag = [format %.4g [dict get $results $supply figure]]"
        puts "hold_nominal_${tag}_us = [format %.1f [dict get $nominal($supply) sample hold]]"
    }
    puts "mc_hold_us = [format %.2f $relaxed]"
    puts "mc_p_plain = [format %.4g [dict get $plain p_fail]]"
    puts "mc_p_sampled = [format %.4g [dict get $importance p_fail]]"
    puts "mc_ratio = [format %.3f [expr {[dict get $importance p_fail] / [dict get $plain p_fail]}]]"
    puts "slope_transient_mv_per_us = [format %.5f [expr {1e-3 * $slope_transient}]]"
    puts "slope_estimate_mv_per_us = [format %.5f [expr {1e-3 * $slope_estimate}]]"
    puts "slope_x_mv_per_us = [format %.5f [expr {1e-3 * $slope_x}]]"
    puts "slope_error_pct = [format %.2f $slope_error]"
    if {![dict get $search found]} {
        puts "note: no failing point lies within [format %g $reach] sigma at $worst V, so p_fail is the [format %g $reach]-sigma tail, an upper bound"
    }
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch main message]} {
        puts stderr "pfail: $message"
        exit 1
    }
}
