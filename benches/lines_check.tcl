#!/usr/bin/env tclsh
# Compares the line loads of benches/lines.inc with the extracted gc_array of signoff runs.
# Arguments: the include, then the cells.spice of each run. Files that do not hold gc_array are
# passed over; a missing file, an unextracted gc_array or no extraction at all fails.

set tolerance 0.05

proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set suffix [string tolower $suffix]
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    if {$suffix ne "" && ![string match {[a-z]*} $suffix]} {
        error "'$text' is not a number"
    }
    return [expr {double($mantissa)}]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# LINES.INC
set include [lindex $argv 0]
set status 0
if {[catch {read_text $include} text]} {
    puts "lines check: cannot read '$include'"
    exit 1
}
set wanted {c_rbl c_wbl c_wwl c_rwl c_sn_pair}
set params [dict create]
foreach line [split $text \n] {
    if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]} continue
    foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $body] {
        if {[catch {spice_number $value} number]} {
            puts "lines check: $include: $name: $number"
            exit 1
        }
        dict set params $name $number
    }
}
foreach name $wanted {
    if {![dict exists $params $name]} {
        puts "lines check: $include sets no $name"
        exit 1
    }
}

# EXTRACTIONS
# Each net's capacitance is the sum of every capacitor on it. c_sn_pair is the largest coupling
# between two storage nodes of one column.
set extracted 0
foreach path [lrange $argv 1 end] {
    if {[catch {read_text $path} text]} {
        puts "lines check: no file $path"
        set status 1
        continue
    }
    if {![regexp -line -indices {^\.subckt gc_array } $text where]} continue
    if {![regexp -line {^\* gc_array, extracted by Magic} $text]} {
        puts "lines check: $path holds gc_array but not its extraction"
        set status 1
        continue
    }
    set body [string range $text [lindex $where 0] end]
    set end [string first "\n.ends" $body]
    if {$end >= 0} {
        set body [string range $body 0 [expr {$end - 1}]]
    }

    set total [dict create]
    set pair 0.0
    set count 0
    foreach line [split $body \n] {
        if {![string match -nocase c* $line]} continue
        if {[llength $line] < 4 || [catch {spice_number [lindex $line 3]} value]} {
            puts "lines check: $path: unread capacitor '$line'"
            set status 1
            continue
        }
        lassign $line - a b
        incr count
        foreach node [list $a $b] {
            if {![dict exists $total $node]} { dict set total $node 0.0 }
            dict set total $node [expr {[dict get $total $node] + $value}]
        }
        if {[regexp -nocase {^xc(\d+)_(\d+)_sn$} $a -> row_a col_a]
            && [regexp -nocase {^xc(\d+)_(\d+)_sn$} $b -> row_b col_b]
            && $col_a == $col_b && $row_a != $row_b && $value > $pair} {
            set pair $value
        }
    }
    if {$count == 0} {
        puts "lines check: $path: gc_array has no capacitors"
        set status 1
        continue
    }
    incr extracted

    set report {}
    foreach {name pattern} {c_rbl RBL c_wbl WBL c_wwl WWL c_rwl RWL_N c_sn_pair {}} {
        if {$name eq "c_sn_pair"} {
            if {$pair == 0} {
                lappend report "c_sn_pair not in the extraction"
                continue
            }
            set worst $pair
            set net "storage-node pair"
        } else {
            set worst 0.0
            set net ""
            dict for {node value} $total {
                if {[regexp "^${pattern}\\d+\$" $node] && $value > $worst} {
                    set worst $value
                    set net $node
                }
            }
            if {$net eq ""} {
                puts "lines check: $path: no $pattern net in gc_array"
                set status 1
                continue
            }
        }
        set given [dict get $params $name]
        set error [expr {($given - $worst) / $worst}]
        set unit [expr {$name eq "c_sn_pair" ? "aF" : "fF"}]
        set scale [expr {$name eq "c_sn_pair" ? 1e18 : 1e15}]
        set item [format "%s %.2f %s against %.2f extracted on %s (%+.1f%%)" $name \
            [expr {$given * $scale}] $unit [expr {$worst * $scale}] $net [expr {100 * $error}]]
        if {abs($error) > $tolerance} {
            append item " STALE"
            set status 1
        }
        lappend report $item
    }
    puts "$path: [join $report {; }]"
}
if {$extracted == 0} {
    puts "lines check: no extracted gc_array among [llength [lrange $argv 1 end]] files"
    set status 1
}
exit $status
