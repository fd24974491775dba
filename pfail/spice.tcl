# DECKS
# Every deck is one of benches/pfail_*.sp behind the run's header, cells and the kit's standard cells.
proc deck_text {template supply {params {}} {fill {}} {control ""}} {
    global env root
    set channel [open [file join $root benches $template] r]
    set text [read $channel]
    close $channel
    set text [string map $fill $text]
    set lines [split $text \n]
    set title [lindex $lines 0]
    set body [join [lrange $lines 1 end] \n]
    regsub {\n\.end\s*$} $body "" body

    set head [list $title \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".param vdd=$supply" \
        ".include \"$env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\"" \
        ".include \"$env(SIGNOFF_NETLIST)\""]
    foreach {name value} $params {
        lappend head ".param $name=$value"
    }
    return "[join $head \n]\n$body\n$control\n.end\n"
}

# A deck that ends without its last line, stops on an error or falls back to a transient
# operating point gives no figure.
proc spice_run {name text {last "pfail done"}} {
    global env
    set dir $env(SIGNOFF_DIR)
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set status [catch {exec ngspice -b $deck >& $log} message]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$status != 0} {
        error "ngspice failed on $name.sp ($message); see $log"
    }
    # A singular matrix that dynamic gmin stepping then gets past is a converged operating point.
    regsub -all -line {^Warning: singular matrix:.*\n(\s*\n)?Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed$} $output "" output
    foreach pattern {
        {(?i)\merror\M} {(?i)timestep too small} {(?i)singular matrix} {(?i)simulation\(s\) aborted}
        {(?i)transient op} {(?i)gmin stepping failed} {(?i)source stepping failed} {(?i)no convergence}
        {(?i)\mfailed\M}} {
        if {[regexp -line $pattern $output line]} {
            error "ngspice on $name.sp: '[string trim $line]'; see $log"
        }
    }
    if {![regexp -line "^$last\$" $output]} {
        error "ngspice on $name.sp ended before its last line; see $log"
    }
    return $output
}

proc level_lines {output} {
    set levels [dict create]
    foreach {- name value} [regexp -all -line -inline {^level (\w+) (\S+)$} $output] {
        if {![string is double -strict $value]} {
            error "unreadable level $name = '$value'"
        }
        dict set levels $name $value
    }
    return $levels
}

# Vectors printed as "NAME INDEX v0 v1 ...", one line each, gathered by name and index.
proc vector_lines {output names count length} {
    set vectors [dict create]
    foreach line [split $output \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2 || [lindex $fields 0] ni $names} {
            continue
        }
        lassign $fields name index
        set values [lrange $fields 2 end]
        set want [dict get $length $name]
        if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
            error "vector $name has a sample index '$index' outside 0 to [expr {$count - 1}]"
        }
        if {[dict exists $vectors $name,$index]} {
            error "vector $name of sample $index printed twice"
        }
        if {[llength $values] != $want} {
            error "vector $name of sample $index has [llength $values] values, not $want"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "vector $name of sample $index holds '$value'"
            }
        }
        dict set vectors $name,$index $values
    }
    foreach name $names {
        for {set index 0} {$index < $count} {incr index} {
            if {![dict exists $vectors $name,$index]} {
                error "vector $name of sample $index is missing"
            }
        }
    }
    return $vectors
}
