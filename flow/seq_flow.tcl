#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# REPORT READING
# Tcl takes Inf and NaN for doubles, and OpenSTA prints INF where no path is timed.
proc is_number {text} {
    return [regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $text]
}

# The timing report holds check_setup's warnings, if any, and OpenSTA's two worst-slack lines.
proc read_slacks {path} {
    set slacks {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^worst slack (max|min) (\S+)$} $line -> side value] || ![is_number $value]} {
            error "$path: unexpected line '$line'"
        }
        if {[dict exists $slacks $side]} {
            error "$path: worst $side slack given twice"
        }
        dict set slacks $side $value
    }
    foreach side {max min} {
        if {![dict exists $slacks $side]} {
            error "$path: no worst $side slack"
        }
    }
    return $slacks
}

# ORFS metrics files are flat JSON objects, and a key may repeat when a step runs twice.
proc read_metric {path text key} {
    set values [regexp -all -inline "\"[string map {. \\.} $key]\": (\[^,\n\]+)" $text]
    if {![llength $values]} {
        error "$path: no $key"
    }
    set value [string trim [lindex $values end]]
    if {![is_number $value]} {
        error "$path: $key is '$value'"
    }
    return $value
}

proc read_metrics {path keys} {
    set text [string trim [read_text $path]]
    if {[string index $text 0] ne "\{" || [string index $text end] ne "\}"} {
        error "$path: not a complete JSON object"
    }
    set values {}
    foreach key $keys {
        lappend values [read_metric $path $text $key]
    }
    return $values
}

proc figures {timing route finish} {
    set slacks [read_slacks $timing]
    lassign [read_metrics $route {detailedroute__route__drc_errors detailedroute__antenna__violating__nets \
        detailedroute__route__wirelength}] drc antennas wirelength
    lassign [read_metrics $finish {finish__design__instance__count__stdcell \
        finish__design__instance__area__stdcell}] cells area
    foreach count [list $drc $antennas $cells] {
        if {![string is integer -strict $count]} {
            error "count '$count' is not an integer"
        }
    }
    return [list setup_slack_ns [dict get $slacks max] hold_slack_ns [dict get $slacks min] \
        route_violations [expr {$drc + $antennas}] drc_violations $drc antenna_violations $antennas \
        cells $cells area_um2 $area wirelength_um $wirelength]
}

proc print_figures {figures} {
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

# READING REPORTS ALONE
# tclsh flow/seq_flow.tcl read TIMING ROUTE_JSON FINISH_JSON prints the figures of those reports.
if {[lindex $argv 0] eq "read"} {
    if {[llength $argv] != 4} {
        fail "read needs a timing report and the route and finish metrics"
    }
    if {[catch {figures {*}[lrange $argv 1 3]} result]} {
        fail $result
    }
    print_figures $result
    exit 0
}

# FLOW
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    fail "FLOW_HOME names no OpenROAD-flow-scripts tree"
}
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work
set results $work/results/ihp-sg13g2/seq/base
set logs $work/logs/ihp-sg13g2/seq/base

# Time-outs are wall clock. One run of the flow on one thread takes about a minute.
proc run_step {name log limit args} {
    if {[catch {exec timeout $limit {*}$args >& $log}]} {
        if {[lindex $::errorCode 0] eq "CHILDSTATUS" && [lindex $::errorCode 2] == 124} {
            fail "$name ran out of its $limit s, see $log"
        }
        fail "$name failed, see $log"
    }
}

run_step "the flow" $work/flow.log 1200 make -C $env(FLOW_HOME) finish \
    DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=1

# FINAL TIMING
set env(SEQ_RESULTS) $results
set env(SEQ_REPORT) $work/timing.rpt
set env(SEQ_SDC) $root/flow/seq.sdc
set env(PLATFORM_DIR) $env(FLOW_HOME)/platforms/ihp-sg13g2
run_step "the final timing" $work/timing.log 300 openroad -exit -no_init -no_splash $root/flow/final_sta.tcl

# FIGURES
if {[catch {figures $work/timing.rpt $logs/5_2_route.json $logs/6_report.json} result]} {
    fail $result
}
print_figures $result
