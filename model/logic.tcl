set root [file normalize [file join [file dirname [info script]] ..]]

# COMPILE AND RUN
proc icarus {name top sources defines args} {
    global env root
    set dir $env(SIGNOFF_DIR)
    set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set binary [file join $dir $name.vvp]
    set files {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file exists $path]} {
            error "$source is missing; run make all first"
        }
        lappend files $path
    }
    if {[catch {exec iverilog -g2012 -gno-specify {*}$defines -s $top -o $binary {*}$files \
            [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v] 2>@1} message]} {
        error "iverilog failed on $name: [lindex [split $message \n] end]"
    }
    set log [file join $dir $name.log]
    if {[catch {exec vvp -n $binary {*}$args > $log 2>@1} message]} {
        error "$name failed; see $log"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {![regexp -line "^${top} done\$" $output] || [regexp -line {(?i)fatal|error} $output]} {
        error "$name did not finish; see $log"
    }
    return $output
}

proc counts {output keyword count} {
    if {![regexp -line "^$keyword (.*)\$" $output - values] || [llength $values] != $count} {
        error "no '$keyword' line with $count values"
    }
    foreach value $values {
        if {![string is integer -strict $value]} {
            error "'$keyword' holds '$value'"
        }
    }
    return $values
}

proc main {} {
    global root

    # SELF-CHECKING BENCH
    # The sequencer's RTL around the model core, on a parameter file of plain levels: the data and
    # the phase rules are judged, not the decay.
    set output [icarus logic_bench model_bench {sim/model_bench.sv rtl/edram16x16_model.sv rtl/seq.sv} {} \
        +model_params=[file join $root tests cases model_params_logic.txt] +program=logic]
    lassign [counts $output logic 3] reads wrong violations

    # RESET
    set unknown 0
    foreach view {rtl gates} source {rtl/seq.sv build/seq/seq_gates.v} {
        set output [icarus reset_$view reset_bench [list sim/reset_bench.sv $source] {}]
        lassign [counts $output reset 2] samples count
        if {$samples < 100} {
            error "the $view reset test sampled only $samples times"
        }
        puts "unknown_outputs_$view = $count"
        incr unknown $count
    }

    # BANK PATTERN
    # A 64-word bank from the generator, four models behind its decode and read select.
    global env
    set folder [file join $env(SIGNOFF_DIR) bank]
    file mkdir $folder
    if {[catch {exec tclsh [file join $root gen bank.tcl] 64 $folder 2>@1} message]} {
        error "gen/bank.tcl failed: $message"
    }
    set output [icarus bank_bench bank_bench [list sim/bank_bench.sv [file join $folder bank64x16.sv] \
        rtl/edram16x16_model.sv rtl/seq.sv] {-DWORDS=64 -DBANK=bank64x16} \
        +model_params=[file join $root tests cases model_params_logic.txt]]
    lassign [counts $output bank 2] bank_reads bank_failures
    if {$bank_reads != 128} {
        error "the bank pattern checked $bank_reads reads, not 128"
    }

    puts "failures = [expr {$wrong + $violations}]"
    puts "reads_checked = $reads"
    puts "bits_wrong = $wrong"
    puts "phase_violations = $violations"
    puts "unknown_outputs = $unknown"
    puts "bank_failures = $bank_failures"
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch main message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
