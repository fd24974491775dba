set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root pfail spice.tcl]
source [file join $root pfail hold.tcl]
source [file join $root model params.tcl]

# SETTINGS
set grid_low -0.1
set grid_step 0.02
set read_step 0.05
set offset 0.03 ;# read-good budget B on RBL at SAE
set duty {fast 0.5 retention 0.25}
set access_ticks {fast 4 retention 8}
set window_accesses {fast 50 retention 25}

proc supply_tag {} {
    global env
    return [format %.2f $env(SIGNOFF_VDD)]
}

# STORAGE-NODE LEAKAGE
# Zero-shift cell, SN swept over the grid with WBL at the park (VDD) and at the opposite data (VSS).
proc measure_leakage {supply} {
    global grid_low grid_step
    set count [expr {int(round(($supply + $grid_step - $grid_low) / $grid_step)) + 1}]
    set high [format %.4f [expr {$grid_low + ($count - 1) * $grid_step}]]
    set control [list "dc vsn $grid_low $high $grid_step" \
        "echo park 0 \$&i(vsn_park)" "echo data 0 \$&i(vsn_data)" "destroy all"]
    set params [list rbl_high 0 rbl_low 0]
    set output [spice_run model_leak [deck_text pfail_leak.sp $supply $params [list @SAMPLES@ [join $control \n]]]]
    set vectors [vector_lines $output {park data} 1 [dict create park $count data $count]]
    return [dict create count $count park [dict get $vectors park,0] data [dict get $vectors data,0]]
}

# STORAGE-NODE CHARGE
# The down leg of the charge ramp, X at VDD, gives the charge against SN on knots half a step off the grid.
proc measure_charge {supply count} {
    global grid_low grid_step
    set stop [expr {2 * $count + 10}]
    set control [list "tran 1n ${stop}n 0 1n" "let charge = integ(i(vsn_cell))" "linearize charge" \
        "echo charge 0 \$&charge" "destroy all"]
    set params [list grid_low $grid_low grid_step $grid_step grid_count $count x_read 0]
    set output [spice_run model_charge [deck_text pfail_charge.sp $supply $params [list @SAMPLES@ [join $control \n]]]]
    set ramp [dict get [vector_lines $output {charge} 1 [dict create charge [expr {$stop + 1}]]] charge,0]
    set knots {}
    for {set m 0} {$m <= $count} {incr m} {
        lappend knots [lindex $ramp [expr {$count - $m}]]
    }
    return $knots
}

# WRITE LEVELS
# SN 1 ns after WWL falls for a 0, and 1 ns after WBL is back at the park for a 1.
# The zero-shift cell needs no alter, and without it the deck names no device model.
proc measure_write {supply} {
    set fill [list @MW_LIST@ 0 @MS_LIST@ 0 @CASES@ 1 \
        "alter @n.xvictim.xmw.nsg13_hv_nmos\[delvto\] = \$mw_list\[\$case\]" "" \
        "alter @n.xvictim.xms.nsg13_hv_pmos\[delvto\] = \$ms_list\[\$case\]" ""]
    set output [spice_run model_write [deck_text pfail_write.sp $supply {} $fill]]
    if {![regexp -line {^start 1 (\S+) (\S+)$} $output - high low]
            || ![finite $high] || ![finite $low]} {
        error "pfail_write printed no levels"
    }
    return [list $high $low]
}

# READ TABLES
# RBL at SAE in both worst columns, and VREF, against the victim's SN, for each mode.
proc measure_read {supply} {
    global read_step
    set levels {}
    for {set level 0.0} {$level <= $supply + 1e-9} {set level [expr {$level + $read_step}]} {
        lappend levels [format %.3f $level]
    }
    set fill [list @SN_LIST@ [join $levels] @SN_COUNT@ [llength $levels] @VDD@ $supply]
    set output [spice_run model_read [deck_text model_read.sp $supply {} $fill] "model done"]
    set tables [dict create]
    foreach mode {fast retention} {
        set rows {}
        foreach {- level up down vref} [regexp -all -line -inline "^read $mode (\\S+) (\\S+) (\\S+) (\\S+)\$" $output] {
            foreach value [list $level $up $down $vref] {
                if {![finite $value]} {
                    error "model_read, $mode mode: unreadable value '$value'"
                }
            }
            lappend rows [list $level $up $down $vref]
        }
        if {[llength $rows] != [llength $levels]} {
            error "model_read, $mode mode: [llength $rows] of [llength $levels] levels printed"
        }
        dict set tables $mode $rows
    }
    return [dict create levels $levels tables $tables]
}

# BEHAVIOURAL MODEL
# The testbench and the model are compiled into the run folder and run on this run's parameters.
proc run_model {params program} {
    global env root
    set dir $env(SIGNOFF_DIR)
    set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set binary [file join $dir model_bench.vvp]
    if {![file exists $binary]} {
        if {[catch {exec iverilog -g2012 -gno-specify -s model_bench -o $binary \
                [file join $root sim model_bench.sv] [file join $root rtl edram16x16_model.sv] \
                [file join $root rtl seq.sv] [file join $cells sg13g2_stdcell.v] \
                [file join $cells sg13g2_udp.v] 2>@1} message]} {
            error "iverilog failed: [lindex [split $message \n] end]"
        }
    }
    set log [file join $dir model_$program.log]
    if {[catch {exec vvp -n $binary +model_params=$params +program=$program > $log 2>@1} message]} {
        error "the model's $program program failed; see $log"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {![regexp -line {^model_bench done$} $output] || [regexp -line {(?i)fatal|error} $output]} {
        error "the model's $program program did not finish; see $log"
    }
    return $output
}

proc number_fields {line count} {
    set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
    if {[llength $fields] != $count} {
        error "'$line' has [llength $fields] values, not $count"
    }
    foreach field $fields {
        if {![finite $field]} {
            error "'$line' holds '$field'"
        }
    }
    return $fields
}

# TRANSISTOR REFERENCE
# The high SN's way from its written level down to the model's failure level is cut into segments
# of at most 100 mV. Each segment is simulated from a preset SN at its middle under the mode's
# write traffic, and its time is its step over the SN slope over the window; the times are added.
proc reference_hold {supply mode start fail} {
    global access_ticks window_accesses
    set count [expr {max(1, int(ceil(($start - $fail) / 0.1 - 1e-9)))}]
    set step [expr {($start - $fail) / $count}]
    set levels {}
    for {set k 0} {$k < $count} {incr k} {
        lappend levels [format %.5f [expr {$start - ($k + 0.5) * $step}]]
    }
    set ticks [dict get $access_ticks $mode]
    set fill [list @LEVEL_LIST@ [join $levels] @LEVEL_COUNT@ $count @TICKS@ $ticks \
        @SETTLE@ 10 @WINDOW@ [dict get $window_accesses $mode]]
    set output [spice_run model_decay_$mode [deck_text model_decay.sp $supply {} $fill] "model done"]
    set seconds 0.0
    set segments {}
    set lines [regexp -all -line -inline "^decay $ticks .*\$" $output]
    if {[llength $lines] != $count} {
        error "model_decay, $mode mode, printed [llength $lines] of $count segments"
    }
    foreach level $levels line $lines {
        lassign [number_fields $line 5] - printed begin drop window
        if {abs($printed - $level) > 1e-4} {
            error "model_decay, $mode mode, printed a segment at $printed V in place of $level V"
        }
        if {$drop <= 0} {
            error "SN did not fall in the $mode-mode segment at $level V"
        }
        set slope [expr {1e-6 * $drop / $window}]
        set seconds [expr {$seconds + $step / $slope}]
        lappend segments [list $level $slope]
    }
    return [dict create hold $seconds segments $segments step $step]
}

proc main {} {
    global env grid_low grid_step
    set supply [supply_tag]

    # The model is judged against the transistor reference at the typical corner alone, and the
    # reference is most of the bench's time; `make model_corners` runs it at every corner.
    set with_reference [expr {$env(SIGNOFF_CORNER) eq "tt" || [info exists env(MODEL_REFERENCE_EVERYWHERE)]}]
    set dir $env(SIGNOFF_DIR)

    # PARAMETERS
    set leak [measure_leakage $supply]
    set charge [measure_charge $supply [dict get $leak count]]
    lassign [measure_write $supply] start_high start_low
    set read [measure_read $supply]
    set params [file join $dir model_params.txt]
    write_params $params $supply $leak $charge $start_high $start_low $read

    # MODEL HOLD AND REFERENCE
    set output [run_model $params hold]
    set figures {}
    set worst 0.0
    set curves [list "mode,source,level_v,time_us"]
    foreach mode {fast retention} bit {0 1} tag {fast ret} {
        if {![regexp -line "^hold $bit .*\$" $output line]} {
            error "the model printed no hold in $mode mode"
        }
        lassign [number_fields $line 5] - start fail duty model_s
        if {$model_s <= 0} {
            error "the model's high SN never reaches its failure level in $mode mode"
        }
        lappend figures hold_model_${tag}_us [expr {1e6 * $model_s}] fail_${tag}_mv [expr {1000 * $fail}] duty_${tag} $duty
        foreach {- level time} [regexp -all -line -inline "^curve $bit (\\S+) (\\S+)\$" $output] {
            lappend curves "$mode,model,$level,[expr {1e6 * $time}]"
        }
        if {!$with_reference} {
            continue
        }

        # TRANSISTOR REFERENCE
        set reference [reference_hold $supply $mode $start $fail]
        set reference_s [dict get $reference hold]
        set error_pct [expr {100.0 * abs($model_s / $reference_s - 1.0)}]
        set worst [expr {max($worst, $error_pct)}]
        lassign [lindex [dict get $reference segments] 0] - first_slope
        lappend figures hold_ref_${tag}_us [expr {1e6 * $reference_s}] hold_error_${tag}_pct $error_pct \
            hold_line_${tag}_us [expr {1e6 * ($start - $fail) / $first_slope}]
        set time 0.0
        set step [dict get $reference step]
        lappend curves "$mode,transistors,$start,0"
        foreach segment [dict get $reference segments] {
            lassign $segment level slope
            set time [expr {$time + $step / $slope}]
            lappend curves "$mode,transistors,[expr {$level - 0.5 * $step}],[expr {1e6 * $time}]"
        }
    }
    set channel [open [file join $dir decay.csv] w]
    puts $channel [join $curves \n]
    close $channel

    # FULL-ARRAY HOLD PATTERNS
    set output [run_model $params array]
    set errors 0
    foreach bit {0 1} tag {fast ret} {
        if {![regexp -line "^array $bit .*\$" $output line]} {
            error "the model printed no array result in mode $bit"
        }
        lassign [number_fields $line 3] - count margin
        lappend figures array_${tag}_errors $count array_${tag}_margin_mv $margin
        incr errors $count
    }

    # FIGURES
    if {$with_reference} {
        puts "hold_error_pct = [format %.2f $worst]"
    }
    foreach {name value} $figures {
        puts "$name = [format %.4g $value]"
    }
    puts "array_errors = $errors"
    puts "start_high_mv = [format %.1f [expr {1000 * $start_high}]]"
    puts "start_low_mv = [format %.1f [expr {1000 * $start_low}]]"
    puts "note: every figure here is from the behavioural model on this corner's block benches, except hold_ref_*, hold_line_* and the start levels, which are transistor simulations"
    if {!$with_reference} {
        puts "note: no transistor reference at $env(SIGNOFF_CORNER), so no hold_error_pct; it runs at tt"
    }
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
