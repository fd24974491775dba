#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "gen/results.tcl: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} { fail "no file $path" }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# TOML
# Only what the configuration files use: [table] and [[array]] headers, key = value with strings,
# numbers, booleans, and arrays or inline tables kept as their text. Returns the list of tables as
# {header dict} pairs, arrays of tables once for each entry.
proc toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> inner]} {
        return [subst -nocommands -novariables $inner]
    }
    if {$text in {true false}} { return $text }
    if {[string is double -strict $text]} { return $text }
    if {[regexp {^[\[\{].*[\]\}]$} $text]} { return $text }
    fail "$where: cannot read the value '$text'"
}

proc strip_comment {line} {
    set quoted 0
    set out ""
    foreach char [split $line ""] {
        if {$char eq "\"" && ![string match {*\\} $out]} { set quoted [expr {!$quoted}] }
        if {$char eq "#" && !$quoted} { break }
        append out $char
    }
    return [string trim $out]
}

proc read_toml {path} {
    set tables {}
    set header ""
    set current {}
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        set line [strip_comment $line]
        if {$line eq ""} continue
        if {[regexp {^\[\[\s*([A-Za-z0-9_.]+)\s*\]\]$} $line -> name] || [regexp {^\[\s*([A-Za-z0-9_.]+)\s*\]$} $line -> name]} {
            if {$header ne "" || [dict size $current] > 0} { lappend tables [list $header $current] }
            set header $name
            set current {}
        } elseif {[regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key value]} {
            dict set current $key [toml_value $value "$path:$number"]
        } else {
            fail "$path:$number: cannot read '$line'"
        }
    }
    if {$header ne "" || [dict size $current] > 0} { lappend tables [list $header $current] }
    return $tables
}

# CSV
# RFC 4180 fields: quoted fields may hold commas and doubled quotes.
proc csv_fields {line where} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field "\""
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            if {$field ne ""} { fail "$where: a quote inside an unquoted field" }
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} { fail "$where: a quoted field never ends" }
    lappend fields $field
    return $fields
}

proc read_values {path} {
    set lines [split [string trimright [read_text $path] "\n"] "\n"]
    if {[string trimright [lindex $lines 0] "\r"] ne "row,where,value,unit,netlist"} {
        fail "$path: the header is not row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line "\r"]
        set fields [csv_fields $line "$path:$number"]
        if {[llength $fields] != 5} { fail "$path:$number: [llength $fields] fields, not 5" }
        lassign $fields row where value unit netlist
        if {![regexp {^[A-Za-z0-9_]+$} $row]} { fail "$path:$number: no row name" }
        if {[string trim $where] eq ""} { fail "$path:$number: no where" }
        if {![string is double -strict $value]} { fail "$path:$number: the value '$value' is not a number" }
        lappend values [dict create row $row where [string trim $where] value $value unit $unit netlist $netlist]
    }
    if {[llength $values] == 0} { fail "$path: no figures" }
    return $values
}

# FIGURES
proc number {value} {
    if {$value == 0} { return 0 }
    return [regsub {e([+-])0*([0-9])} [format %.4g $value] {e\1\2}]
}

# The distance inside the limit, negative outside it; the smallest is the worst.
proc margin {spec value} {
    set margin Inf
    if {[dict exists $spec min]} { set margin [expr {min($margin, $value - [dict get $spec min])}] }
    if {[dict exists $spec max]} { set margin [expr {min($margin, [dict get $spec max] - $value)}] }
    return $margin
}

proc limit_text {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    set has_min [dict exists $spec min]
    set has_max [dict exists $spec max]
    if {$has_min && $has_max} {
        set text "[number [dict get $spec min]] to [number [dict get $spec max]]$unit"
    } elseif {$has_min} {
        set text "[number [dict get $spec min]]$unit or more"
    } elseif {$has_max} {
        set text "[number [dict get $spec max]]$unit or less"
    } else {
        set text "none"
    }
    if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} { append text " (stretch)" }
    return $text
}

# The corner of a where: its first word, before any comma or space.
proc corner_of {where} {
    regexp {^[^ ,]+} $where corner
    return $corner
}

# Each where of the row gives one figure, the worst of its lines (a statistic's two ends, or the
# samples); figures are listed worst first, then every corner that the row asks for and lacks.
# signoff writes a statistic's where as "CORNER, 3sigma of N samples" and a sample's as
# "CORNER sample SEED".
proc figure_text {spec lines corners} {
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    set samples [expr {[dict exists $spec samples] && ![dict exists $spec statistic]}]
    set wheres {}
    foreach line $lines {
        # The samples of a row judged on every sample share one where, less their seeds.
        dict lappend wheres [regsub { sample [0-9]+$} [dict get $line where] ""] $line
        if {$unit eq ""} { set unit [dict get $line unit] }
    }
    set figures {}
    dict for {where group} $wheres {
        set worst [lindex $group 0]
        foreach line $group {
            if {[margin $spec [dict get $line value]] < [margin $spec [dict get $worst value]]} { set worst $line }
        }
        set value [dict get $worst value]
        set note ""
        if {$samples && [llength $group] > 1} { append note ", worst of [llength $group] samples" }
        if {[margin $spec $value] < 0} { append note " (unmet)" }
        lappend figures [list [margin $spec $value] [number $value] $where $note]
    }
    set figures [lsort -real -index 0 $figures]
    set shown {}
    foreach figure $figures { if {[lindex $figure 1] ni $shown} { lappend shown [lindex $figure 1] } }
    set unit_text [expr {$unit eq "" ? "" : " $unit"}]
    set text ""
    if {[llength $shown] == 1} {
        # One figure everywhere: said once, with every where that gave it
        set places {}
        foreach figure $figures { lappend places "[lindex $figure 2][lindex $figure 3]" }
        set text "[lindex $shown 0]$unit_text at [join $places ", "]"
    } elseif {[llength $figures] > 1} {
        set texts {}
        foreach figure $figures { lappend texts "[lindex $figure 1] at [lindex $figure 2][lindex $figure 3]" }
        set worst [lindex $figures 0]
        set text "worst [lindex $worst 1]$unit_text at [lindex $worst 2][lindex $worst 3]; [join [lrange $texts 1 end] "; "]"
    }

    set seen {}
    foreach line $lines { lappend seen [corner_of [dict get $line where]] }
    set missing {}
    foreach corner $corners {
        if {$corner ni $seen} { lappend missing $corner }
    }
    if {[llength $missing] > 0} {
        set none "no figure at [join $missing ", "]"
        set text [expr {$text eq "" ? $none : "$text; $none"}]
    }
    return $text
}

proc cell {text} {
    return [string map {| \\| "\n" " "} $text]
}

proc table {kind specs values corners typical} {
    set rows [list "| Row | Limit | Figure | Netlist |" "|---|---|---|---|"]
    foreach spec $specs {
        if {$kind eq "specification" && ![dict get $spec locked]} continue
        set name [dict get $spec name]
        set lines {}
        set netlists {}
        foreach line $values {
            if {[dict get $line row] ne $name} continue
            lappend lines $line
            if {[dict get $line netlist] ni $netlists} { lappend netlists [dict get $line netlist] }
        }
        # As signoff runs them: the row's own corners, else every corner, or for a row with samples
        # the typical one
        if {[dict exists $spec corners]} {
            set row_corners [regexp -all -inline {[A-Za-z0-9_]+} [dict get $spec corners]]
        } elseif {[dict exists $spec samples]} {
            set row_corners [list $typical]
        } else {
            set row_corners $corners
        }
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : ""}]
        set label [expr {$kind eq "all" ? ($about eq "" ? $name : "$name: $about") : ($about eq "" ? $name : $about)}]
        lappend rows "| [cell $label] | [cell [limit_text $spec]] | [cell [figure_text $spec $lines $row_corners]] | [cell [join $netlists ", "]] |"
    }
    return $rows
}

# ARGUMENTS
set configs {}
set arguments $argv
while {[lindex $arguments 0] eq "-config"} {
    lappend configs [lindex $arguments 1]
    set arguments [lrange $arguments 2 end]
}
if {[llength $configs] == 0} {
    set configs [list $root/signoff/edram.limits.toml $root/signoff/edram.toml]
}
lassign $arguments spec_dir commit
set documents [lrange $arguments 2 end]
if {$spec_dir eq "" || ![regexp {^[0-9a-zA-Z._-]+$} $commit]} {
    fail "usage: tclsh gen/results.tcl ?-config TOML ...? SPEC COMMIT ?FILE ...?, with SPEC the run's\
        spec folder (values.csv), COMMIT the run's commit and FILE README.md and doc/datasheet.md by default"
}
if {[llength $documents] == 0} {
    set documents [list $root/README.md $root/doc/datasheet.md]
}

# ROWS AND CORNERS
set specs {}
set corners {}
set typical ""
set first 1
foreach config $configs {
    foreach table [read_toml $config] {
        lassign $table header fields
        if {$header eq "spec"} {
            foreach key {name} {
                if {![dict exists $fields $key]} { fail "$config: a \[\[spec\]\] row without $key" }
            }
            foreach key {min max} {
                if {[dict exists $fields $key] && ![string is double -strict [dict get $fields $key]]} {
                    fail "$config: [dict get $fields name]: $key is not a number"
                }
            }
            dict set fields locked $first
            lappend specs $fields
        } elseif {$header eq "corner"} {
            if {![dict exists $fields name]} { fail "$config: a \[\[corner\]\] without name" }
            lappend corners [dict get $fields name]
            # The typical corner: typical process and passives, else the first
            set passives typ
            foreach key {res cap hbt} {
                if {[dict exists $fields $key] && [dict get $fields $key] ne "typ"} { set passives other }
            }
            if {$typical eq "" && [dict exists $fields process] && [dict get $fields process] eq "tt" && $passives eq "typ"} {
                set typical [dict get $fields name]
            }
        }
    }
    set first 0
}
if {[llength $corners] == 0} { fail "no \[\[corner\]\] in [join $configs {, }]" }
if {$typical eq ""} { set typical [lindex $corners 0] }
set names {}
foreach spec $specs { lappend names [dict get $spec name] }

set values [read_values [file join $spec_dir values.csv]]
foreach line $values {
    if {[dict get $line row] ni $names} { fail "values.csv: the row [dict get $line row] is in no configuration file" }
}

# DOCUMENTS
# Everything between a table's markers is replaced. "all rows" lists every row with its name,
# "specification rows" only the first configuration file's, by their about text. Every document is
# rewritten in memory first, so a bad one leaves all of them as they were.
set begin_pattern {^<!-- results table \((all|specification) rows\) from gen/results\.tcl, run of commit [^ ]+ -->$}
set end_line "<!-- end of results table from gen/results.tcl -->"
set rewritten {}
foreach document $documents {
    set out {}
    set tables 0
    set inside 0
    set number 0
    foreach line [split [read_text $document] "\n"] {
        incr number
        if {$inside} {
            if {$line eq $end_line} {
                lappend out $line
                set inside 0
            } elseif {[regexp $begin_pattern $line]} {
                fail "$document:$number: a table opens inside another"
            }
            continue
        }
        if {[regexp $begin_pattern $line -> kind]} {
            lappend out "<!-- results table ($kind rows) from gen/results.tcl, run of commit $commit -->"
            lappend out {*}[table $kind $specs $values $corners $typical]
            set inside 1
            incr tables
        } elseif {$line eq $end_line} {
            fail "$document:$number: a table closes that never opened"
        } else {
            lappend out $line
        }
    }
    if {$inside} { fail "$document: a table never closes" }
    if {$tables == 0} { fail "$document: no results table markers" }
    lappend rewritten $document [join $out "\n"]
}
foreach {document text} $rewritten {
    set channel [open $document w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    puts "gen/results.tcl: $document, results of commit $commit"
}
