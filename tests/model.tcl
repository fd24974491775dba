#!/usr/bin/env tclsh
# Tests of the behavioural model, its parameter file and the sequencer's Icarus benches.

source [file join [file dirname [info script]] harness.tcl]
source model/params.tcl
set cells [file join $env(PDK_ROOT) ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog]
set work $scratch/model
file delete -force $work
file mkdir $work

proc compile {name top args} {
    global work cells
    set binary $work/$name.vvp
    lassign [run iverilog -g2012 -gno-specify -s $top -o $binary {*}$args \
        $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v] status output
    if {$status != 0} {
        error "iverilog on $name: $output"
    }
    return $binary
}

proc close_to {value expected tolerance} {
    return [expr {[string is double -strict $value] && abs($value / $expected - 1.0) < $tolerance}]
}

# KNOWN ANSWERS
# 4 fF and 1 fA of leakage at the opposite data: a stored 0 falls from 1.1 V to its failure level
# of 0.66 V in 0.44 V x 4 fF / (duty x 1 fA), 3.52 s at a duty of 0.5 and 7.04 s at 0.25.
set binary [compile known model_known_tb tests/cases/model_known_tb.sv rtl/edram16x16_model.sv]
lassign [run vvp -n $binary +model_params=tests/cases/model_params_known.txt] status output
check "the model's known-answer bench runs" [expr {$status == 0 && [regexp -line {^model_known_tb done$} $output]}] $output
regexp -line {^fail (\S+)$} $output - fail
regexp -line {^hold (\S+) (\S+)$} $output - hold_half hold_quarter
regexp -line {^bits (\S+) (\S+) (\S+)$} $output - bit_low bit_high bit_between
regexp -line {^margins (\S+) (\S+)$} $output - margin_zero margin_one
regexp -line {^duty (\S+) (\S+)$} $output - duty_first duty_last
check "failure level of a stored 0 is 0.66 V" [close_to [set fail] 0.66 0.002] $fail
check "hold at a duty of 0.5 is 3.52 s" [close_to $hold_half 3.52 0.01] $hold_half
check "hold at a duty of 0.25 is 7.04 s" [close_to $hold_quarter 7.04 0.01] $hold_quarter
check "a low SN reads 1, a high SN 0, and a level inside B unknown" \
    [expr {$bit_low eq "1" && $bit_high eq "0" && $bit_between eq "x"}] "$bit_low $bit_high $bit_between"
check "margin of a stored 0 at 1.0 V is 170 mV" [close_to $margin_zero 0.17 0.001] $margin_zero
check "margin of a stored 1 at 0.2 V is 436.7 mV" [close_to $margin_one 0.43667 0.001] $margin_one
check "WDRV high 2 ticks of 8 gives a duty of 0.25 on every column" \
    [expr {[close_to $duty_first 0.25 0.01] && [close_to $duty_last 0.25 0.01]}] "$duty_first $duty_last"

# A leakage of 1 fA a volt at the opposite data: SN falls as exp(-duty t / 4 s), so from 1.1 V to
# 0.66 V in 8 s x ln(1.1 / 0.66) = 4.087 s at a duty of 0.5.
lassign [run vvp -n $binary +model_params=tests/cases/model_params_exponential.txt] status output
regexp -line {^hold (\S+) (\S+)$} $output - hold_half hold_quarter
check "an exponential decay takes 4.087 s at a duty of 0.5" [close_to $hold_half 4.0866 0.005] $hold_half
check "and 8.173 s at a duty of 0.25" [close_to $hold_quarter 8.1733 0.005] $hold_quarter

# REFUSED PARAMETER FILES
foreach case {truncated garbled unknown} {
    lassign [run vvp -n $binary +model_params=tests/cases/model_params_$case.txt] status output
    check "the model refuses a $case parameter file" \
        [expr {![regexp -line {^model_known_tb done$} $output] && [regexp {model:} $output]}] $output
}
lassign [run vvp -n $binary +model_params=$work/missing.txt] status output
check "the model refuses a missing parameter file" [expr {![regexp -line {^model_known_tb done$} $output]}] $output

set leak [dict create count 3 park {0 0 0} data {1e-15 1e-15 1e-15}]
set read [dict create levels {0 0.6} tables {fast {{0 1 1 0.3} {0.6 0.3 0.3 0.3}} retention {{0 1 1 0.4} {0.6 0.4 0.4 0.4}}}]
set grid_low -0.1
set grid_step 0.65
set offset 0.03
foreach bad {nan Inf 1.0e.3} {
    check "write_params refuses the value $bad" \
        [catch {write_params $work/bad.txt 1.2 [dict replace $leak park [list 0 $bad 0]] {0 1 2 3} 1.1 0 $read}]
}
check "write_params writes a good file" \
    [expr {![catch {write_params $work/good.txt 1.2 $leak {0 1 2 3} 1.1 0 $read}] && [file exists $work/good.txt]}]
check "write_params refuses a charge curve of the wrong length" \
    [catch {write_params $work/bad.txt 1.2 $leak {0 1 2} 1.1 0 $read}]

# RESET TEST
# A sequencer whose DL is never reset must be counted: 16 unknown bits at every sample.
set binary [compile reset_unknown reset_bench sim/reset_bench.sv tests/cases/seq_unknown_dl.sv]
lassign [run vvp -n $binary] status output
set counted [regexp -line {^reset (\d+) (\d+)$} $output - samples unknown]
check "the reset test counts an output left unknown" [expr {$counted && $unknown >= 16 * 4}] $output

# SELF-CHECKING BENCH
# Each planted sequencer bug, applied to its own copy, must give failures.
proc planted {name patch} {
    global work root
    file mkdir $work/$name/rtl
    file copy -force rtl/seq.sv $work/$name/rtl/seq.sv
    lassign [run patch -d $work/$name -p1 -i [file join $root $patch]] status output
    check "the planted $name bug applies to a copy" [expr {$status == 0}] $output
    set binary [compile logic_$name model_bench sim/model_bench.sv rtl/edram16x16_model.sv $work/$name/rtl/seq.sv]
    lassign [run vvp -n $binary +model_params=tests/cases/model_params_logic.txt +program=logic] status output
    if {![regexp -line {^logic (\d+) (\d+) (\d+)$} $output - reads wrong violations]} {
        return [list -1 -1 $output]
    }
    return [list $wrong $violations $output]
}

lassign [planted wdrv tests/faults/wdrv_one_tick.patch] wrong violations output
check "the self-checking bench fails the WDRV bug" [expr {$wrong > 0 && $violations > 0}] $output

# SMP tied high spoils every read and breaks every read's phase.
lassign [planted smp_high tests/cases/seq_smp_high.patch] wrong violations output
check "the self-checking bench fails SMP tied high" [expr {$wrong > 0 && $violations > 0}] $output

# SMP rising under the stretched SAE spoils the read as SAE falls.
lassign [planted smp_under_sae tests/cases/seq_smp_under_sae.patch] wrong violations output
check "the self-checking bench fails SMP rising under SAE" [expr {$wrong > 0 && $violations > 0}] $output

# The discarded reads are not checked for data, so only their phase can catch this one.
lassign [planted smp_no_discard tests/cases/seq_smp_no_discard.patch] wrong violations output
check "the self-checking bench fails SMP low through a discarded read" [expr {$violations > 0}] $output

finish
