# Tcl's own test takes Inf and NaN as numbers.
proc finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# PARAMETER FILE
# One keyword a line, followed by its values: read by the model's load task with $fscanf.
proc format_values {values} {
    set text {}
    foreach value $values {
        if {![finite $value]} {
            error "parameter value '$value' is not a finite number"
        }
        lappend text [format %.6e $value]
    }
    return [join $text]
}

proc write_params {path supply leak charge start_high start_low read} {
    global grid_low grid_step offset
    set count [dict get $leak count]
    set lines [list "vdd [format_values $supply]" \
        "grid_low [format_values $grid_low]" "grid_step [format_values $grid_step]" "grid_count $count" \
        "start_high [format_values $start_high]" "start_low [format_values $start_low]" \
        "offset [format_values $offset]" \
        "leak_park [format_values [dict get $leak park]]" \
        "leak_data [format_values [dict get $leak data]]"]
    if {[llength $charge] != $count + 1} {
        error "the charge curve has [llength $charge] knots, not [expr {$count + 1}]"
    }
    lappend lines "charge [format_values $charge]"
    set levels [dict get $read levels]
    lappend lines "read_count [llength $levels]"
    foreach mode {fast retention} {
        set values {}
        foreach row [dict get $read tables $mode] {
            lappend values {*}$row
        }
        lappend lines "read_$mode [format_values $values]"
    }
    lappend lines "end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
