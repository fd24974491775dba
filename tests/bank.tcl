#!/usr/bin/env tclsh
# Tests of the bank generator: refused sizes, the netlist's connections and logic, and both views in Icarus.

source [file join [file dirname [info script]] harness.tcl]
set kit [file join $env(PDK_ROOT) ihp-sg13g2/libs.ref/sg13g2_stdcell]
set work $scratch/bank
file delete -force $work
file mkdir $work

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# REFUSED SIZES
foreach words {40 0 16 sixty} {
    set folder $work/refused_$words
    lassign [run tclsh gen/bank.tcl $words $folder] status output
    check "the generator refuses $words words" [expr {$status != 0 && ![file exists $folder]}] $output
}

# PIN LISTS
proc subckt_pins {path} {
    set pins {}
    foreach {line cell ports} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*)$} [read_file $path]] {
        dict set pins $cell [string trim $ports]
    }
    return $pins
}
set pins [subckt_pins $kit/spice/sg13g2_stdcell.spice]
lassign [run tclsh gen/edram16x16.tcl $work/edram16x16.spice] status output
check "the macro's netlist is written" [expr {$status == 0}] $output
set pins [dict merge $pins [subckt_pins $work/edram16x16.spice]]
set supplies {VDD VPP VSS}

proc is_output {cell pin} {
    if {$cell eq "edram16x16"} { return [regexp {^Q\d+$} $pin] }
    return [expr {$pin in {X Y Q Q_N GCLK L_HI L_LO}}]
}

# NETLIST READING
# Each instance becomes {name cell {pin net ...}}; a cell the kit lacks, or a wrong pin count, is an error.
proc read_bank {path name} {
    global pins
    set ports ""
    set instances {}
    set inside 0
    foreach line [split [read_file $path] \n] {
        if {[regexp "^\\.subckt $name (.*)\$" $line -> ports]} { set inside 1; continue }
        if {[string match .ends* $line]} { set inside 0 }
        if {!$inside || ![string match X* $line]} { continue }
        set fields [regexp -all -inline {\S+} $line]
        set cell [lindex $fields end]
        set nets [lrange $fields 1 end-1]
        if {![dict exists $pins $cell] || [llength [dict get $pins $cell]] != [llength $nets]} {
            error "[lindex $fields 0]: $cell takes [llength $nets] nets"
        }
        set connections {}
        foreach pin [dict get $pins $cell] net $nets { lappend connections $pin $net }
        lappend instances [list [lindex $fields 0] $cell $connections]
    }
    return [list $ports $instances]
}

# LOGIC EVALUATION
# The combinational cells are evaluated from the values given in the dict known, which must
# include every flop output that the cone reaches.
proc evaluate {net} {
    global known drivers
    if {[dict exists $known $net]} { return [dict get $known $net] }
    if {![dict exists $drivers $net]} { error "$net has no driver" }
    lassign [dict get $drivers $net] instance cell connections
    set values {}
    foreach {pin input} $connections {
        if {![is_output $cell $pin] && $pin ni {VDD VPP VSS}} { dict set values $pin [evaluate $input] }
    }
    set inputs [dict values $values]
    switch -glob $cell {
        sg13g2_inv_* { return [expr {![dict get $values A]}] }
        sg13g2_buf_* { return [dict get $values A] }
        sg13g2_and* { return [expr {[lsearch $inputs 0] < 0}] }
        sg13g2_nor2b_1 { return [expr {![dict get $values A] && [dict get $values B_N]}] }
        sg13g2_mux2_1 { return [dict get $values [expr {[dict get $values S] ? "A1" : "A0"}]] }
        sg13g2_tiehi { return 1 }
    }
    error "$cell is not evaluated"
}

proc pin_net {instance pin} {
    global instances
    foreach entry $instances {
        lassign $entry name cell connections
        if {$name eq $instance} { return [dict get $connections $pin] }
    }
    error "no instance $instance"
}

proc evaluates {net want} {
    if {[catch {evaluate $net} value]} { return 0 }
    return [expr {$value == $want}]
}

# GATE-LEVEL VIEW
# The netlist as Verilog on the kit's cell models, with bank ports as vectors like the SV view.
proc gate_verilog {name ports instances high} {
    global pins supplies
    set text "module $name (input CLK, input RST_N, input MODE, input WE, input \[$high:0\] A, input \[15:0\] D,\n    output \[15:0\] Q);\n"
    set declared {CLK RST_N MODE WE}
    for {set i 0} {$i <= $high} {incr i} { append text "    wire A$i = A\[$i\];\n"; lappend declared A$i }
    for {set i 0} {$i < 16} {incr i} {
        append text "    wire D$i = D\[$i\];\n    wire Q$i;\n    assign Q\[$i\] = Q$i;\n"
        lappend declared D$i Q$i
    }
    foreach entry $instances {
        foreach {pin net} [lindex $entry 2] {
            if {$net ni $declared && $net ni $supplies} { append text "    wire $net;\n"; lappend declared $net }
        }
    }
    foreach entry $instances {
        lassign $entry instance cell connections
        set buses {}
        set scalars {}
        foreach {pin net} $connections {
            if {$pin in $supplies} { continue }
            if {$cell eq "edram16x16" && [regexp {^([A-Z]+)(\d+)$} $pin -> bus index]} {
                dict set buses $bus $index $net
            } else {
                lappend scalars ".$pin\($net\)"
            }
        }
        dict for {bus bits} $buses {
            set nets {}
            foreach index [lsort -integer -decreasing [dict keys $bits]] { lappend nets [dict get $bits $index] }
            lappend scalars ".$bus\({[join $nets ,]}\)"
        }
        append text "    $cell $instance ([join $scalars {, }]);\n"
    }
    return "$text\nendmodule\n"
}

# PATTERN RUN
# Returns the failures that the testbench counts, or "" when it did not compile or finish.
proc pattern {words name files {defines {}}} {
    global work kit
    set vvp $work/${name}_[incr ::runs].vvp
    lassign [run iverilog -g2012 -gno-specify -DWORDS=$words -DBANK=$name {*}$defines -s bank_tb -o $vvp \
        tests/cases/bank_tb.sv tests/cases/edram16x16_standin.sv {*}$files] status output
    if {$status != 0} { puts $output; return "" }
    lassign [run vvp -n $vvp] status output
    set reads [figure $output reads]
    set failures [figure $output failures]
    if {$status != 0 || ![string is integer -strict $reads] || $reads != 3 * $words + $words / 8} {
        puts $output
        return ""
    }
    return $failures
}

foreach words {32 64} {
    set name bank${words}x16
    set macros [expr {$words / 16}]
    set upper [expr {$words == 32 ? 1 : 2}]
    set high [expr {3 + $upper}]
    set folder $work/$words
    lassign [run tclsh gen/bank.tcl $words $folder] status output
    check "$name: the generator runs" [expr {$status == 0}] $output
    if {[catch {read_bank $folder/$name.spice $name} result]} {
        check "$name: every instance matches its cell's pins" 0 $result
        continue
    }
    lassign $result ports instances

    # PORTS AND INSTANCES
    set address {}
    for {set i 0} {$i <= $high} {incr i} { lappend address A$i }
    set data {}
    set outputs {}
    for {set i 0} {$i < 16} {incr i} { lappend data D$i; lappend outputs Q$i }
    set want [concat CLK RST_N MODE WE $address $data $outputs $supplies]
    check "$name: port list" [expr {$ports eq $want}] "got '$ports'"
    set inputs [concat CLK RST_N MODE WE $address $data]
    set macro_instances [lsearch -all -inline -index 1 $instances edram16x16]
    check "$name: $macros macros" [expr {[llength $macro_instances] == $macros}] "got [llength $macro_instances]"

    # DRIVERS AND LOADS
    set drivers {}
    set loads {}
    set twice {}
    foreach entry $instances {
        lassign $entry instance cell connections
        foreach {pin net} $connections {
            if {$pin in $supplies} { continue }
            if {[is_output $cell $pin]} {
                if {[dict exists $drivers $net] || $net in $inputs} { lappend twice $net }
                dict set drivers $net $entry
            } else {
                dict lappend loads $net [list $instance $cell $pin]
            }
        }
    }
    check "$name: no net is driven twice" [expr {[llength $twice] == 0}] $twice
    set floating {}
    dict for {net users} $loads {
        if {![dict exists $drivers $net] && $net ni $inputs && $net ni $supplies} { lappend floating $net }
    }
    check "$name: no input floats" [expr {[llength $floating] == 0}] $floating
    set undriven {}
    foreach net $outputs { if {![dict exists $drivers $net]} { lappend undriven $net } }
    check "$name: every Q is driven" [expr {[llength $undriven] == 0}] $undriven

    # MACRO PINS
    for {set k 0} {$k < $macros} {incr k} {
        set connections [lindex [lsearch -inline -index 0 $macro_instances Xmacro$k] 2]
        if {$connections eq ""} {
            check "$name: macro $k is there" 0
            continue
        }
        set shared 1
        foreach pin [concat CLK RST_N MODE $data $supplies] {
            if {[dict get $connections $pin] ne $pin} { set shared 0 }
        }
        check "$name: macro $k takes CLK, RST_N, MODE, D and the supplies from the bank's ports" $shared
        set enable [dict get $connections WE]
        set users [lsearch -all -inline -index 1 [dict get $loads $enable] edram16x16]
        check "$name: macro $k has a WE net that no other macro takes" \
            [expr {$enable ni $ports && $users eq [list [list Xmacro$k edram16x16 WE]]}] $users
        set fine 1
        foreach pin $outputs {
            set net [dict get $connections $pin]
            if {$net in $ports || [lindex [dict get $drivers $net] 0] ne "Xmacro$k" || ![dict exists $loads $net]} {
                set fine 0
                continue
            }
            foreach user [dict get $loads $net] {
                if {[lindex $user 1] ne "sg13g2_mux2_1"} { set fine 0 }
            }
        }
        check "$name: macro $k drives its own Q nets, each into the multiplexer only" $fine
    }

    # DECODE
    # Row 5 on A[3:0] and row 10 in the read address register: a macro that is written, or any macro
    # in a read, must see row 5, and an idle macro in a write row 10.
    set register {}
    for {set i 0} {$i <= $high} {incr i} { lappend register [pin_net Xaddress$i Q] }
    set fine 1
    foreach enable {0 1} {
        for {set target 0} {$target < (1 << $upper)} {incr target} {
            set known [dict create WE $enable]
            for {set i 0} {$i < 4} {incr i} {
                dict set known A$i [expr {(5 >> $i) & 1}]
                dict set known [lindex $register $i] [expr {(10 >> $i) & 1}]
            }
            for {set i 0} {$i < $upper} {incr i} { dict set known A[expr {4 + $i}] [expr {($target >> $i) & 1}] }
            foreach entry $macro_instances {
                set k [string range [lindex $entry 0] 6 end]
                set connections [lindex $entry 2]
                set row [expr {$enable && $target != $k ? 10 : 5}]
                if {![evaluates [dict get $connections WE] [expr {$enable && $target == $k}]]} { set fine 0 }
                for {set i 0} {$i < 4} {incr i} {
                    if {![evaluates [dict get $connections A$i] [expr {($row >> $i) & 1}]]} { set fine 0 }
                }
            }
        }
    }
    check "$name: WE and the row of every macro decode from WE and A" $fine

    # MULTIPLEXER
    set fine 1
    for {set k 0} {$k < $macros} {incr k} {
        foreach level {1 0} {
            set known {}
            for {set i 0} {$i < $upper} {incr i} { dict set known [pin_net Xselect_register$i Q] [expr {($k >> $i) & 1}] }
            foreach entry $macro_instances {
                foreach pin $outputs {
                    dict set known [dict get [lindex $entry 2] $pin] [expr {[lindex $entry 0] eq "Xmacro$k" ? $level : !$level}]
                }
            }
            foreach pin $outputs { if {![evaluates $pin $level]} { set fine 0 } }
        }
    }
    check "$name: the select register picks each macro's Q" $fine

    # PATTERN ON BOTH VIEWS
    set failures [pattern $words $name $folder/$name.sv]
    check "$name: SystemVerilog view passes the pattern" [expr {$failures eq "0"}] "failures '$failures'"
    write_file $folder/${name}_gates.v [gate_verilog $name $ports $instances $high]
    set failures [pattern $words $name [list $folder/${name}_gates.v $kit/verilog/sg13g2_stdcell.v $kit/verilog/sg13g2_udp.v]]
    check "$name: netlist on the kit's cell models passes the pattern" [expr {$failures eq "0"}] "failures '$failures'"

    # KNOWN-BAD COPIES
    # Each is a copy of a view with one deliberate fault, which the checks above must catch.
    set view [read_file $folder/$name.sv]
    foreach {about from to} [list \
        "macros 0 and 1 swap their decode" "== k;" "== (k < 2 ? 1 - k : k);" \
        "idle macros read the written row, so Q is lost during writes" \
            "WE && !selected ? address\[3:0\] : A\[3:0\]" "A\[3:0\]" \
        "the select register loads at the start of the read" \
            "else if (sense_start) select <= address\[$high:4\];" "else if (last && !WE) select <= A\[$high:4\];"] {
        set copy [string map [list $from $to] $view]
        set path $folder/${name}_bad[incr ::copies].sv
        write_file $path $copy
        set failures [pattern $words $name $path]
        check "$name: pattern fails when $about" [expr {$copy ne $view && [string is integer -strict $failures] && $failures > 0}] \
            "failures '$failures'"
    }

    set swapped [regsub -line {^(Xmacro0 \S+ \S+ \S+) WE_0 } [read_file $folder/$name.spice] {\1 WE_1 }]
    set swapped [regsub -line {^(Xmacro1 \S+ \S+ \S+) WE_1 } $swapped {\1 WE_0 }]
    write_file $folder/${name}_swapped.spice $swapped
    set instances [lindex [read_bank $folder/${name}_swapped.spice $name] 1]
    set macro_instances [lsearch -all -inline -index 1 $instances edram16x16]
    set fine 1
    foreach target {0 1} {
        set known [dict create WE 1 A4 $target A5 0]
        foreach entry [lrange $macro_instances 0 1] {
            set k [string range [lindex $entry 0] 6 end]
            if {![evaluates [dict get [lindex $entry 2] WE] [expr {$target == $k}]]} { set fine 0 }
        }
    }
    check "$name: decode check fails on a netlist with the WE of macros 0 and 1 swapped" [expr {!$fine && $swapped ne [read_file $folder/$name.spice]}]
    write_file $folder/${name}_swapped.v [gate_verilog $name $ports $instances $high]
    set failures [pattern $words $name [list $folder/${name}_swapped.v $kit/verilog/sg13g2_stdcell.v $kit/verilog/sg13g2_udp.v]]
    check "$name: pattern fails on that netlist" [expr {[string is integer -strict $failures] && $failures > 0}] "failures '$failures'"
}

finish
