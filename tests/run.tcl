#!/usr/bin/env tclsh
source [file join [file dirname [info script]] harness.tcl]
set kit_verilog [file join $env(PDK_ROOT) ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog]

# ARRAY GENERATOR
set array_file $scratch/gc_array.spice
lassign [run tclsh gen/gc_array.tcl $array_file] status output
set text [read_file $array_file]
check "gc_array writes 256 cells" [expr {[regexp -all -line {gc3t$} $text] == 256}]
check "gc_array writes 16 pre-discharge devices" [expr {[regexp -all -line {rbl_pre$} $text] == 16}]
regexp -line {^\.subckt gc_array (.*)$} $text -> ports
check "gc_array has 67 ports" [expr {[llength $ports] == 67}] "got [llength $ports]"
check "cell 3,7 sits on WWL3, WBL7, RWL_N3 and RBL7" [regexp -line {^Xc3_7 WWL3 WBL7 RWL_N3 RBL7 VDD VSS gc3t$} $text]
check "gc_array carries no wire loads, which its extraction gives" [expr {![regexp {cparasitic} $text]}]

# TIE DISTANCE OF THE LAYOUT SCRIPT
# A copy of gen/gc_array_layout.tcl without its mid-array tie column must fail its own check and
# write no GDS; the script itself passes it in every build.
set layout_copy $scratch/gc_array_layout_no_mid_ties.tcl
set text [read_file gen/gc_array_layout.tcl]
set cut [string map [list "if \{\$c == \$cols / 2\} \{" "if \{0\} \{"] $text]
check "the tie-column case differs from the script in one place" [expr {$cut ne $text}]
set channel [open $layout_copy w]
puts -nonewline $channel $cut
close $channel
set gds $scratch/no_mid_ties.gds
file delete $gds
set env(GC_ARRAY_GDS) $gds
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc]
lassign [run magic -dnull -noconsole -rcfile $magicrc $layout_copy] status output
set distance [figure $output tie_distance_um]
check "without the mid-array ties the farthest diffusion is over 20 um from a tie" \
    [expr {[string is double -strict $distance] && $distance > 20}] "got '$distance'"
check "without the mid-array ties the script stops before the GDS" \
    [expr {[string match "*tie distance exceeds*" $output] && ![file exists $gds]}]

# TRANSISTOR NETLIST OF THE SEQUENCER
set cells $scratch/cells.spice
set channel [open $cells w]
puts $channel ".subckt sg13g2_nand2_1 Y A B VDD VSS\n.ends\n.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS\n.ends"
close $channel
set out $scratch/seq_case.spice
lassign [run tclsh gen/seq_spice.tcl tests/cases/seq_gates_good.v $cells $out] status output
check "seq_spice converts a known netlist" [expr {$status == 0}] $output
if {$status == 0} {
    set text [read_file $out]
    check "seq_spice orders pins as the kit's subcircuit" [regexp -line {^X_1_ n1 A0 A1 VDD VSS sg13g2_nand2_1$} $text]
    check "seq_spice flattens bus bits and escaped names" [regexp -line {^X_2_ WWL_EN3 CLK n1 tick_q2 VDD VSS sg13g2_dfrbpq_1$} $text]
}
# The garbled netlists are the known one with a single change each.
set good [read_file tests/cases/seq_gates_good.v]
foreach {name text about} [list \
    unknown_cell [string map {"sg13g2_nand2_1 _1_" "sg13g2_nand9_1 _1_"} $good] "a cell the kit lacks" \
    assign [string map {"endmodule" "  assign WWL_EN[3] = n1;\nendmodule"} $good] "an assign statement"] {
    set case $scratch/seq_gates_$name.v
    set channel [open $case w]
    puts -nonewline $channel $text
    close $channel
    lassign [run tclsh gen/seq_spice.tcl $case $cells $out] status output
    check "seq_spice refuses $about" [expr {$status != 0 && $text ne $good}]
}
lassign [run tclsh gen/seq_spice.tcl tests/cases/seq_gates_empty.v $cells $out] status output
check "seq_spice refuses a netlist with no cells" [expr {$status != 0}]

# CHECKER OF THE PATTERN BENCHES
# Each case runs the driver against the sequencer RTL and an array model; expected counts are worked by hand.
set cases {
    {access ""                       0     1 "no fault"}
    {access "-DSTUCK_AT_0=16'h0001"  1     1 "bit 0 stuck at 0, one stored 1 read"}
    {access "-DSTUCK_AT_0=16'h8000"  1     1 "bit 15 stuck at 0, a 1 there only in row 0"}
    {access "-DNO_SENSE"             32    1 "Q never driven"}
    {pattern_fast "-DSTUCK_AT_0=16'h0001" 16 1 "bit 0 stuck, 16 of 32 reads hold a 1 there"}
    {pattern_fast "-DSTUCK_AT_0=16'h0003" 32 1 "bits 0 and 1 stuck, one of them is 1 in every read"}
    {pattern_ret  "-DSTOP_EARLY"     65535 0 "run cut short"}
    {pattern_ret  ""                 0     1 "no fault, retention timing"}
    {mode_switch  ""                 0     1 "no fault across mode changes"}
    {mode_switch  "-DSTUCK_AT_0=16'h0001" 4 1 "bit 0 stuck, 4 of 8 checked reads hold a 1 there"}
}
foreach case $cases {
    lassign $case program defines want_errors want_done about
    set vvp $scratch/drive_$program.vvp
    lassign [run iverilog -g2012 -gno-specify -Isim -DPROGRAM_$program {*}$defines -s drive_tb -o $vvp \
        tests/cases/drive_tb.v sim/drive.v rtl/seq.sv $kit_verilog/sg13g2_stdcell.v $kit_verilog/sg13g2_udp.v] status output
    if {$status != 0 && ![file exists $vvp]} {
        check "checker $program: $about" 0 $output
        continue
    }
    lassign [run vvp -n $vvp] status output
    set errors [figure $output errors]
    set done [figure $output done]
    check "checker $program: $about" [expr {$errors eq $want_errors && $done eq $want_done}] "errors=$errors done=$done"
}

# ERROR-COUNT MEASURE
set deck [read_file tests/cases/errors_meas.sp]
foreach {done_level want} {1 21 0 65557} {
    set case $scratch/errors_meas_$done_level.sp
    set channel [open $case w]
    puts $channel [string map [list "{donelevel}" $done_level "../../benches/" "$root/benches/"] $deck]
    close $channel
    lassign [run ngspice -b $case] status output
    set errors [figure $output errors]
    check "errors measure with DONE at $done_level gives $want" [expr {$errors ne "" && abs($errors - $want) < 0.5}] "got '$errors'"
}

# ACCESS-TIME MEASURE
# Word line at 10.05 ns (mid-edge); the slower Q sets the figure, in either order. After a wrong read
# (a flag set, DONE low, or a Q whose last crossing comes before the word line's) the deck prints no
# t_access_ns at all, and still prints errors.
set deck [read_file tests/cases/access_meas.sp]
set cases {
    {12.95n 11.95n 1 0 2.95 0     "rising Q slower"}
    {11.95n 13.45n 1 0 3.45 0     "falling Q slower"}
    {12.95n 11.95n 1 1 ""   8     "a wrong bit flagged"}
    {12.95n 11.95n 0 0 ""   65536 "the checker never done"}
    {22.95n 11.95n 1 0 ""   0     "Q0 rising only before the word line"}
}
foreach case $cases {
    lassign $case rise fall done_level flag_level want want_errors about
    set rise_end [expr {[string trimright $rise n] + 0.1}]n
    set fall_end [expr {[string trimright $fall n] + 0.1}]n
    set case_file $scratch/access_meas.sp
    set channel [open $case_file w]
    puts $channel [string map [list "{rise_at}" $rise "{rise_at_end}" $rise_end "{fall_at}" $fall "{fall_at_end}" $fall_end \
        "{done_level}" $done_level "{flag_level}" $flag_level "../../benches/" "$root/benches/"] $deck]
    close $channel
    lassign [run ngspice -b $case_file] status output
    set access [figure $output t_access_ns]
    set errors [figure $output errors]
    set errors_right [expr {[string is double -strict $errors] && abs($errors - $want_errors) < 0.5}]
    if {$want eq ""} {
        set printed [regexp -line {^\s*t_access_ns\s*=} $output]
        check "access measure, $about, prints no t_access_ns and errors $want_errors" \
            [expr {$status == 0 && !$printed && $errors_right}] "got t_access_ns '$access', errors '$errors'"
    } else {
        check "access measure, $about, gives $want ns" \
            [expr {$status == 0 && [string is double -strict $access] && abs($access - $want) < 0.01 && $errors_right}] \
            "got '$access', errors '$errors'"
    }
}

# HOLD MEASURE
# SN ramps from 50 ns to 10.05 us against failure levels of 0.6 V (high) and 0.55 V (low). A crossing
# inside the window is timed; otherwise the last fifth (8.05 to 10.05 us) is extended.
set deck [read_file tests/cases/hold_measure.sp]
set cases {
    {0.0  0.45 10.1u 10.1e-6 4    12   4    "high SN crosses at 4 us, low SN projected to 12 us"}
    {0.8  0.95 10.1u 10.1e-6 20   6    6    "high SN projected to 20 us, low SN crosses at 6 us"}
    {1.05 0.45 10.1u 10.1e-6 1000 12   12   "high SN rising stands for a hold past the window"}
    {0.0  0.45 8u    10.1e-6 ""   ""   ""   "a window that ends at 8 of 10.1 us is refused"}
}
foreach case $cases {
    lassign $case high_end low_end stop asked want_high want_low want_hold about
    set case_file $scratch/hold_measure.sp
    set channel [open $case_file w]
    puts $channel [string map [list "{high_end}" $high_end "{low_end}" $low_end "{stop}" $stop "{asked}" $asked \
        "../../benches/" "$root/benches/"] $deck]
    close $channel
    lassign [run ngspice -b $case_file] status output
    set high [figure $output hold_high_us]
    set low [figure $output hold_low_us]
    set hold [figure $output hold_us]
    if {$want_hold eq ""} {
        check "hold measure: $about" [expr {$status != 0 && $hold eq "" && $high eq "" && $low eq ""}] \
            "status $status, hold_us '$hold'"
        continue
    }
    set good [expr {$status == 0 && $high ne "" && $low ne "" && $hold ne ""}]
    if {$good} {
        set good [expr {abs($high - $want_high) < 0.01 && abs($low - $want_low) < 0.01 && abs($hold - $want_hold) < 0.01}]
    }
    check "hold measure: $about" $good "status $status, got $high, $low, $hold"
    if {$want_high == 4} {
        check "hold measure calls the 12 us hold a projection" [regexp -line {^note: hold_low_us is a projection} $output]
    }
}

# WRITE LEVEL MEASURE
# Known edges and levels: SN high 1.15 V 1 ns after WWL passes 10% of VPP, 100 mV below its level at
# 90%; SN low -40 mV 1 ns after WBL is back at half VDD; WBL 10 mV under VDD in t3.
set deck [read_file tests/cases/write_level_measure.sp]
set cases {
    {0   1.15 1.19 {1150 -40 10 100 0.4} "known edges and levels"}
    {0   0.95 1.10 {950 -40 100 300 0.4} "a lower SN and a lower park"}
    {2.5 1.15 1.19 {"" -40 10 "" ""}     "a word line that never falls gives no high level"}
    {0   1.15 0    {1150 "" "" 100 0.4}  "a bit line that never parks gives no low level"}
}
foreach case $cases {
    lassign $case wwl_end sn_end wbl_end want about
    set case_file $scratch/write_level_measure.sp
    set channel [open $case_file w]
    puts $channel [string map [list "{wwl_end}" $wwl_end "{sn_end}" $sn_end "{wbl_end}" $wbl_end \
        "../../benches/" "$root/benches/"] $deck]
    close $channel
    lassign [run ngspice -b $case_file] status output
    set good [expr {$status == 0}]
    foreach name {sn_high_mv sn_low_mv wbl_park_drop_mv sn_drop_mv wwl_fall_ns} expected $want {
        set value [figure $output $name]
        if {$expected eq ""} {
            if {$value ne ""} { set good 0 }
        } elseif {$value eq "" || abs($value - $expected) > ($name eq "wwl_fall_ns" ? 0.005 : 0.5)} {
            set good 0
        }
    }
    check "write level measure: $about" $good [string range $output end-600 end]
}

# LINE LOADS AGAINST THE EXTRACTION
# tests/cases/lines_extracted.spice is a hand-written extraction whose worst lines are RBL1 6.5 fF,
# WBL0 4 fF, WWL1 7.5 fF (WWL0 7 fF) and RWL_N0 9 fF, with 20 aF between the storage nodes of one
# column and 30 aF between those of one row; tests/cases/lines_known.inc matches it.
set known [read_file tests/cases/lines_known.inc]
set extracted [read_file tests/cases/lines_extracted.spice]
proc lines_case {name include extraction} {
    global scratch
    set paths {}
    foreach {suffix text} [list inc $include spice $extraction] {
        set path $scratch/lines_$name.$suffix
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        lappend paths $path
    }
    return $paths
}
foreach {name include extraction pass about} [list \
    known $known $extracted 1 "the known loads" \
    close [string map {c_rbl=6.5f c_rbl=6.2f} $known] $extracted 1 "an RBL load 4.6% under the extraction" \
    stale [string map {c_rbl=6.5f c_rbl=6.9f} $known] $extracted 0 "a stale RBL load 6.2% over the extraction" \
    half [string map {c_rbl=6.5f c_rbl=3.25f} $known] $extracted 0 "an RBL load of half the extraction" \
    first_row [string map {c_wwl=7.5f c_wwl=7f} $known] $extracted 0 "the WWL load of row 0, not the worst row" \
    swapped $known [string map {RBL0 RBL1 RBL1 RBL0} $extracted] 1 "the worst RBL in column 0" \
    same_row [string map {c_sn_pair=20a c_sn_pair=30a} $known] $extracted 0 "a pair load of two cells of one row" \
    no_pair $known [regsub -all -line {^Cw1[123] .*\n} $extracted ""] 1 "an extraction without storage-node coupling" \
    unset [string map {c_sn_pair=20a c_pair=20a} $known] $extracted 0 "an include without c_sn_pair" \
    schematic $known [string map {"* gc_array, extracted by Magic" "* gc_array, schematic"} $extracted] 0 \
        "a gc_array that is not the extraction" \
    garbled $known [string map {"RBL1 VSS 6e-15" "RBL1 VSS 6,0e-15"} $extracted] 0 "an unread capacitor" \
    no_array $known [string map {gc_array gc_other} $extracted] 0 "cells without gc_array"] {
    lassign [lines_case $name $include $extraction] include_path extraction_path
    lassign [run tclsh benches/lines_check.tcl $include_path $extraction_path] status output
    if {$pass} {
        check "lines check passes $about" [expr {$status == 0}] $output
    } else {
        check "lines check fails $about" [expr {$status != 0}] $output
    }
}
lassign [lines_case known $known $extracted] include_path extraction_path
lassign [run tclsh benches/lines_check.tcl $include_path $extraction_path] status output
check "lines check prints both values of each line" \
    [regexp {c_rbl 6.50 fF against 6.50 extracted on RBL1} $output] $output
lassign [run tclsh benches/lines_check.tcl $include_path $scratch/no_such_cells.spice] status output
check "lines check fails on a missing file" [expr {$status != 0}] $output
lassign [run tclsh benches/lines_check.tcl $include_path] status output
check "lines check fails with no extraction given" [expr {$status != 0}] $output
lassign [run tclsh benches/lines_check.tcl $scratch/no_such_lines.inc $extraction_path] status output
check "lines check fails on a missing include" [expr {$status != 0}] $output

# PARK SWEEP MEASURE
# 12 grid steps of 24 mV on 4 fF between the high SN's start and failure levels, so a duty-weighted
# leakage of 1 fA gives a hold of 1.152 s. The swept cell leaks 1 fA at half VDD and more elsewhere.
set deck [read_file tests/cases/park_sweep_measure.sp]
set cases {
    {2   0    50     600 1.536e6 0.768e6 "a park that leaks twice the best level's gives up half the hold"}
    {1   0    0      600 1.536e6 1.536e6 "the park in use at the best level's leakage gives up nothing"}
    {0.5 0    0      600 1.536e6 3.072e6 "a park better than every swept level is not a negative loss"}
    {2   1    42.857 600 1.152e6 0.6583e6 "the worse mode is retention, 42.9% against 33.3%"}
    {2   -0.5 66.667 600 1.8432e6 0.8378e6 "the worse mode is fast, 66.7% against 54.5%"}
}
foreach case $cases {
    lassign $case use low want_loss want_best want_best_hold want_use_hold about
    set case_file $scratch/park_sweep_measure.sp
    set channel [open $case_file w]
    puts $channel [string map [list "{use_fa}" $use "{low_fa}" $low "../../benches/" "$root/benches/"] $deck]
    close $channel
    lassign [run ngspice -b $case_file] status output
    set loss [figure $output park_loss_pct]
    set best [figure $output park_best_mv]
    set best_hold [figure $output hold_short_best_us]
    set use_hold [figure $output hold_short_use_us]
    set good [expr {$status == 0 && $loss ne "" && $best ne "" && $best_hold ne "" && $use_hold ne ""}]
    if {$good} {
        set good [expr {abs($loss - $want_loss) < 0.01 && abs($best - $want_best) < 0.5
            && abs($best_hold / $want_best_hold - 1) < 0.002 && abs($use_hold / $want_use_hold - 1) < 0.002}]
    }
    check "park sweep measure: $about" $good "status $status, loss '$loss', best '$best', holds '$best_hold' '$use_hold'"
}

# SENSE BENCH FIGURES
# The figure sections of column.sp, latch.sp and latch_reads.sp run on known inputs. A missing
# vector or a value that is not a number must leave no figure.
proc section {path marker} {
    set text [read_file $path]
    set start [string first "\n$marker\n" $text]
    if {$start < 0} { return "" }
    return [string range $text [expr {$start + 1}] end]
}

proc vector_lets {name values} {
    set lines [list "let $name = vector([llength $values])"]
    set i 0
    foreach value $values {
        lappend lines "let $name\[$i\] = $value"
        incr i
    }
    return [join $lines \n]
}

proc run_figures {name inputs section} {
    global scratch
    set case $scratch/sense_$name.sp
    set channel [open $case w]
    puts $channel [string map [list "{inputs}" $inputs] [read_file tests/cases/sense_figures.sp]]
    puts -nonewline $channel $section
    close $channel
    return [run ngspice -b $case]
}

proc near {text name want} {
    set value [figure $text $name]
    return [expr {$value ne "" && abs($value - $want) < 0.01}]
}

proc repeat {count value} {
    return [lrepeat $count $value]
}

set column_section [section benches/column.sp "* FIGURES"]
check "column.sp has its figure section" [expr {$column_section ne ""}]

# Each case gives the trip points of 16 fast and 16 retention latches, one of them the weakest,
# and that latch's trip points in the fresh patterns (jobs 2 on).
proc trips {fast fast_at fast_worst retention retention_at retention_worst} {
    set offsets [concat [repeat 16 $fast] [repeat 16 $retention]]
    lset offsets $fast_at $fast_worst
    lset offsets [expr {16 + $retention_at}] $retention_worst
    return $offsets
}
proc column_inputs {offsets kick weak patterns {checks {}} {skip ""}} {
    set trip_at {0 0}
    set mode_at {0 0}
    set id_at {0 0}
    foreach {mode id value} $patterns {
        lappend trip_at $value
        lappend mode_at $mode
        lappend id_at $id
    }
    set jobs [llength $trip_at]
    while {[llength $trip_at] < 8} {
        lappend trip_at 0
        lappend mode_at 0
        lappend id_at 0
    }
    set check_at {}
    set check_mode {}
    set check_id {}
    foreach {mode id value} $checks {
        lappend check_at $value
        lappend check_mode $mode
        lappend check_id $id
    }
    set count [llength $check_at]
    while {[llength $check_at] < 3} {
        lappend check_at 0
        lappend check_mode 0
        lappend check_id 0
    }
    set lines [list "let budget = 0.03" "let tick = 1.25e-9" "let weak = $weak" "let jobs = $jobs" \
        "let checks = $count" "let full = 1" \
        "let decide = 0.9e-9" "let searched = 30" "let undecided = 0" "let wrong = 0" "let past_low = 0.029" "let past_high = 0.033"]
    foreach {name values} [list trip $offsets kick $kick pattern_trip $trip_at pattern_mode $mode_at pattern_id $id_at \
            check_trip $check_at check_mode $check_mode check_id $check_id] {
        if {$name ne $skip} { lappend lines [vector_lets $name $values] }
    }
    return [join $lines \n]
}
set kick_a [repeat 32 0.001]
lset kick_a 30 -0.007
set kick_b [repeat 32 0.001]
lset kick_b 2 0.003
foreach {name offsets kick weak patterns checks want} [list \
    "worst in a fresh pattern, fast" [trips 0.004 3 -0.021 0.002 9 0.014] $kick_a 3 \
        {0 1 -0.0215 0 2 -0.0225 0 3 -0.0205} {} {7.5 2 2.0 7 0.975} \
    "worst in pattern 0, retention" [trips -0.003 12 0.011 -0.002 0 -0.024] $kick_b 0 \
        {1 1 -0.0238 1 2 -0.0236 1 3 -0.0235} {} {6 0 0.5 3 0.975} \
    "both modes searched, the wider spread in fast" [trips 0.004 3 -0.021 0.002 9 0.014] $kick_a 3 \
        {0 1 -0.0209 0 2 -0.0240 0 3 -0.0212 1 1 0.0031 1 2 0.0010 1 3 0.0022} {} {6 2 3.1 7 0.975} \
    "worst in a pattern bounded by one read" [trips -0.003 12 0.011 -0.002 0 -0.024] $kick_b 0 \
        {} {1 1 -0.0252 1 2 -0.0256 1 3 -0.0254} {4.4 2 0 3 0.975}] {
    lassign [run_figures column [column_inputs $offsets $kick $weak $patterns $checks] $column_section] status output
    set got {}
    set fine 1
    foreach figure_name {margin_mv worst_pattern trip_spread_mv kick_diff_mv decide_margin_ns} value $want {
        lappend got "$figure_name=[figure $output $figure_name]"
        if {![near $output $figure_name $value]} { set fine 0 }
    }
    check "column figures, $name" $fine [join $got]
}
set good [trips 0.004 3 -0.021 0.002 9 0.014]
foreach {name inputs} [list \
    "a kick of 2 V" "[column_inputs $good $kick_a 3 {0 1 -0.0215}]\nlet kick\[4\] = 2" \
    "no trip points" [column_inputs $good $kick_a 3 {0 1 -0.0215} {} trip]] {
    lassign [run_figures column $inputs $column_section] status output
    check "column figures refuse $name" [expr {[figure $output margin_mv] eq ""}] "status=$status"
}

set latch_section [section benches/latch.sp "* FIGURES"]
check "latch.sp has its figure section" [expr {$latch_section ne ""}]
foreach {name settle want} {
    "worst into retention" {0.0012 -0.0031 0.0005 0.0002} 3.1
    "worst in the second change into fast" {-0.0004 0.0011 -0.0027 0.0019} 2.7} {
    lassign [run_figures latch [vector_lets settle $settle] $latch_section] status output
    check "latch figures, $name" [near $output vref_settle_mv $want] "vref_settle_mv=[figure $output vref_settle_mv]"
}
foreach {name inputs} [list \
    "a level of 5 V" [vector_lets settle {0.001 0.001 5 0.001}] \
    "no levels" "let other = 1"] {
    lassign [run_figures latch $inputs $latch_section] status output
    check "latch figures refuse $name" [expr {[figure $output vref_settle_mv] eq ""}] "status=$status"
}

# Every reference sits at 295 mV but for the moves that each case names, as read, latch, level.
set reads_section [section benches/latch_reads.sp "* FIGURES"]
check "latch_reads.sp has its figure section" [expr {$reads_section ne ""}]
proc reads_inputs {moves lowest {count 528}} {
    set lines [list "let level = vector($count)*0 + 0.295" "let lowest = $lowest"]
    foreach {read latch value} $moves {
        lappend lines "let level\[[expr {16*$read + $latch}]\] = $value"
    }
    return [join $lines \n]
}
foreach {name moves lowest want} [list \
    "drift late in the ones, residue after the ones" {19 5 0.2985 16 7 0.2962 32 2 0.2931} -0.0365 {3.5 1.9 -36.5} \
    "drift down early, residue after the zeros" {3 11 0.2921 16 4 0.2978 32 9 0.2951} -0.012 {2.9 2.8 -12}] {
    lassign [run_figures latch_reads [reads_inputs $moves $lowest] $reads_section] status output
    set got {}
    set fine 1
    foreach figure_name {drift_mv residue_mv node_min_mv} value $want {
        lappend got "$figure_name=[figure $output $figure_name]"
        if {![near $output $figure_name $value]} { set fine 0 }
    }
    check "latch_reads figures, $name" $fine [join $got]
}
foreach {name inputs} [list \
    "the levels of 20 reads" [reads_inputs {} -0.03 320] \
    "a node minimum of 20 V" [reads_inputs {} 20]] {
    lassign [run_figures latch_reads $inputs $reads_section] status output
    check "latch_reads figures refuse $name" [expr {[figure $output drift_mv] eq ""}] "status=$status"
}

# POWER-UP FIGURES
# Known waveforms on a 50 ps grid: VDD ramps over 1 to 21 ns, VPP over 24 to 44 ns, RST_N crosses
# VDD/2 at 47 ns and VREF rises with a 3 ns time constant to 0.29 V, so it is last 2 mV off its
# level at the end of the run 14.892 ns after RST_N. The copy of MW follows 80 mV a decade through
# 100 nA at 0.6 V, so its threshold at 66.7 nA is 585.91 mV. Events outside their windows (a
# write pulse after RST_N, a storage node moved after it) must not count.
set powerup_section [section benches/powerup.sp "* FIGURES"]
check "powerup.sp has its figure section" [expr {$powerup_section ne ""}]

proc ramp {from to} {
    return "(((time - $from)/($to - $from))*(time gt $from)*(time lt $to) + (time ge $to))"
}
proc bump {peak from top to} {
    return "($peak*([ramp $from $top] - [ramp $top $to]))"
}
proc powerup_inputs {changes {skip ""}} {
    set waves [dict create \
        stop 75e-9 mw_width 0.3e-6 mw_length 0.45e-6 \
        vdd_level "1.2*[ramp 1e-9 21e-9]" \
        vpp_level "2.5*[ramp 24e-9 44e-9]" \
        rst "1.2*[ramp 46.9e-9 47.1e-9]" \
        done_flag [ramp 70e-9 70.1e-9] \
        mw_gate "1.5*time/75e-9" \
        mw_current "1e-7*exp((1.5*time/75e-9 - 0.6)*2.302585/0.08)" \
        vref "0.29*(1 - exp(-(time - 47e-9)/3e-9))*(time gt 47e-9)"]
    for {set c 0} {$c < 16} {incr c} {
        dict set waves wwl$c "0*time"
        dict set waves sn_high$c "1.2 + 1.1*[ramp 1e-9 21e-9]"
        dict set waves sn_low$c "1.05*[ramp 1e-9 21e-9]"
    }
    dict set waves wwl0 [bump 2.5 50e-9 51e-9 52e-9]
    dict set waves sn_low9 "1.05*[ramp 1e-9 21e-9] + 0.2*[ramp 55e-9 60e-9]"
    set waves [dict merge $waves $changes]
    set lines [list "let time = vector(1501)*50e-12"]
    dict for {name value} $waves {
        if {$name ne $skip} { lappend lines "let $name = $value" }
    }
    return [join $lines \n]
}
proc run_powerup {name inputs} {
    global scratch powerup_section
    set case $scratch/powerup_$name.sp
    set channel [open $case w]
    puts $channel [string map [list "{inputs}" $inputs] [read_file tests/cases/powerup_figures.sp]]
    puts -nonewline $channel $powerup_section
    close $channel
    return [run ngspice -b $case]
}

set high_drop "1.2 + 1.1*[ramp 1e-9 21e-9] - 0.030*[ramp 30e-9 35e-9]"
set low_rise "1.05*[ramp 1e-9 21e-9] + 0.012*[ramp 30e-9 35e-9]"
set high_drop_small "1.2 + 1.1*[ramp 1e-9 21e-9] - 0.012*[ramp 30e-9 35e-9]"
set low_rise_large "1.05*[ramp 1e-9 21e-9] + 0.030*[ramp 30e-9 35e-9]"
foreach {name changes want} [list \
    "worst word line on row 12, worst node high" \
        [list wwl3 [bump 0.30 25e-9 30e-9 35e-9] wwl12 [bump 0.42 28e-9 32e-9 36e-9] \
            sn_high7 $high_drop sn_low2 $low_rise] \
        {47 12 420 585.91 165.91 1100 30 289.97 14.892} \
    "worst word line on row 3, worst node low" \
        [list wwl3 [bump 0.42 28e-9 32e-9 36e-9] wwl12 [bump 0.30 25e-9 30e-9 35e-9] \
            sn_high7 $high_drop_small sn_low2 $low_rise_large] \
        {47 3 420 585.91 165.91 1100 30 289.97 14.892}] {
    lassign [run_powerup case [powerup_inputs $changes]] status output
    set got {}
    set fine [expr {$status == 0}]
    foreach figure_name {t_rst_ns wwl_row wwl_peak_mv vth_mw_mv wwl_margin_mv sn_vdd_ramp_mv sn_change_mv \
            vref_end_mv vref_settle_ns} value $want {
        lappend got "$figure_name=[figure $output $figure_name]"
        if {![near $output $figure_name $value]} { set fine 0 }
    }
    check "powerup figures, $name" $fine [join $got]
}
foreach {name inputs says} [list \
    "a run cut short" [powerup_inputs {stop 80e-9}] "ended early" \
    "VPP ramped before VDD settled" [powerup_inputs [list vpp_level "2.5*[ramp 15e-9 35e-9]"]] "before VDD" \
    "RST_N released during the VPP ramp" [powerup_inputs [list rst "1.2*[ramp 39.9e-9 40.1e-9]"]] "before VPP" \
    "VREF still moving at the end of the run" \
        [powerup_inputs [list vref "0.29*(1 - exp(-(time - 47e-9)/10e-9))*(time gt 47e-9)"]] "had not settled" \
    "a missing storage node" [powerup_inputs {} sn_low9] "no waveform sn_low9" \
    "a driver that never finished" [powerup_inputs {done_flag 0*time}] "did not finish" \
    "a copy of MW that never conducts" [powerup_inputs {mw_current 1e-12+0*time}] "never reached"] {
    lassign [run_powerup refused $inputs] status output
    set printed {}
    foreach figure_name {wwl_margin_mv sn_change_mv vref_settle_ns} {
        if {[figure $output $figure_name] ne ""} { lappend printed $figure_name }
    }
    check "powerup figures refuse $name" [expr {$status != 0 && $printed eq "" && [string match "*$says*" $output]}] \
        "status=$status printed=$printed"
}

finish
