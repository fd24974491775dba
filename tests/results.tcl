#!/usr/bin/env tclsh
source [file join [file dirname [info script]] harness.tcl]

# A scratch folder with SPEC/values.csv from a case (none when csv is ""), and copies of documents
proc setup {name csv documents} {
    global scratch
    set folder [file join $scratch results_$name]
    file delete -force $folder
    file mkdir [file join $folder spec]
    if {$csv ne ""} { file copy $csv [file join $folder spec values.csv] }
    set copies {}
    foreach document $documents {
        set copy [file join $folder [file tail $document]]
        file copy $document $copy
        lappend copies $copy
    }
    return [list [file join $folder spec] $copies]
}

set small_configs [list -config tests/cases/results_limits.toml -config tests/cases/results_project.toml]

# KNOWN ANSWER
# Worst first against one-sided and two-sided limits, one figure said once for every corner, a
# corner with no figure, unmet figures, a stretch row, a statistic's judged end, the worst of a
# row's samples, a | inside a cell, and only the first file's rows in the specification table.
lassign [setup known tests/cases/results_values.csv tests/cases/results_doc.md] spec copies
lassign [run tclsh gen/results.tcl {*}$small_configs $spec 1234abc {*}$copies] status output
set got [read_file [lindex $copies 0]]
set want [read_file tests/cases/results_expected.md]
check "results: known answer" [expr {$status == 0 && $got eq $want}] $output
set again [lindex $copies 0]
lassign [run tclsh gen/results.tcl {*}$small_configs $spec 1234abc $again] status output
check "results: a second run gives the same document" [expr {$status == 0 && [read_file $again] eq $want}] $output

# REFUSED INPUTS
# Each leaves every document as it was.
set doc tests/cases/results_doc.md
foreach {name csv about} [list \
    garbled tests/cases/results_garbled.csv "a garbled values.csv" \
    missing "" "a missing values.csv"] {
    lassign [setup $name $csv [list $doc]] spec copies
    lassign [run tclsh gen/results.tcl {*}$small_configs $spec 1234abc {*}$copies] status output
    check "results: $about fails" [expr {$status != 0 && [read_file [lindex $copies 0]] eq [read_file $doc]}] $output
}

set unknown [file join $scratch results_unknown.csv]
set channel [open $unknown w]
puts $channel "row,where,value,unit,netlist\nno_such_row,tt,1,ns,layout"
close $channel
lassign [setup unknown $unknown [list $doc]] spec copies
lassign [run tclsh gen/results.tcl {*}$small_configs $spec 1234abc {*}$copies] status output
check "results: a row in no configuration fails" [expr {$status != 0 && [read_file [lindex $copies 0]] eq [read_file $doc]}] $output

set unclosed [file join $scratch results_unclosed.md]
set channel [open $unclosed w]
puts $channel "<!-- results table (all rows) from gen/results.tcl, run of commit 0000000 -->\n| old |"
close $channel
lassign [setup unclosed tests/cases/results_values.csv [list $doc $unclosed]] spec copies
lassign [run tclsh gen/results.tcl {*}$small_configs $spec 1234abc {*}$copies] status output
check "results: a table that never closes fails and writes no document" \
    [expr {$status != 0 && [read_file [lindex $copies 0]] eq [read_file $doc]}] $output

# THE PROJECT'S OWN FILES
# The configuration of the macro, README.md and doc/datasheet.md, on a write_level run at ss_cold
lassign [setup project tests/cases/results_write_level.csv {README.md doc/datasheet.md}] spec copies
lassign [run tclsh gen/results.tcl $spec 1234abc {*}$copies] status output
set readme [read_file [lindex $copies 0]]
set datasheet [read_file [lindex $copies 1]]
check "results: README.md and doc/datasheet.md take their tables" \
    [expr {$status == 0 && [string match "*run of commit 1234abc -->\n| Row | Limit | Figure | Netlist |*" $readme]
           && [string match "*run of commit 1234abc -->\n| Row | Limit | Figure | Netlist |*" $datasheet]}] $output
check "results: the README's table gives write_level_slow" \
    [regexp -line {^\| write_level_slow: .* \| 1120 mV or more \| [0-9.]+ mV at ss_cold[^|]* \| [a-z]+ \|$} $readme] ""
check "results: the datasheet's table holds only the specification's rows" \
    [expr {![string match "*write_level_slow*" $datasheet] && [string match "*| Read access from word line*" $datasheet]}] ""

finish
