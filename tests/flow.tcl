#!/usr/bin/env tclsh
# Tests of the flow script's report reading, which need no flow run.

source [file join [file dirname [info script]] harness.tcl]

proc read_reports {timing route finish} {
    return [run tclsh flow/seq_flow.tcl read tests/cases/$timing tests/cases/$route tests/cases/$finish]
}

proc no_figure {output} {
    return [expr {![regexp -line {^\w+ = } $output]}]
}

# KNOWN ANSWER
lassign [read_reports flow_timing_good.rpt flow_route_good.json flow_finish_good.json] status output
check "the good reports are read" [expr {$status == 0}] $output
foreach {name value} {setup_slack_ns -0.322 hold_slack_ns 0.100 drc_violations 2 antenna_violations 1
        route_violations 3 cells 288 area_um2 3911.85 wirelength_um 5323} {
    check "$name is $value" [expr {[figure $output $name] eq $value}] "got '[figure $output $name]'"
}

# REFUSED REPORTS
foreach {case timing route word} {
    "an unconstrained output" flow_timing_unconstrained.rpt flow_route_good.json "unexpected line"
    "an unclocked design" flow_timing_unclocked.rpt flow_route_good.json "unexpected line"
    "a truncated route metrics file" flow_timing_good.rpt flow_route_truncated.json "not a complete"
    "a garbled DRC count" flow_timing_good.rpt flow_route_garbled.json "drc_errors is"
    "a missing timing report" flow_timing_absent.rpt flow_route_good.json "no report"
} {
    lassign [read_reports $timing $route flow_finish_good.json] status output
    check "$case is refused" [expr {$status != 0 && [string match "*$word*" $output] && [no_figure $output]}] $output
}

# A timing report that stops after the setup line
set cut $scratch/flow_timing_cut.rpt
set channel [open $cut w]
puts $channel "worst slack max -0.322"
close $channel
lassign [run tclsh flow/seq_flow.tcl read $cut tests/cases/flow_route_good.json tests/cases/flow_finish_good.json] status output
check "a timing report without its hold line is refused" [expr {$status != 0 && [no_figure $output]}] $output

finish
