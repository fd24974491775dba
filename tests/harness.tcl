set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set scratch [file join $root build/tests]
file mkdir $scratch
set passed 0
set failed 0
set misses {}

proc check {name condition {detail ""}} {
    global passed failed misses
    if {$condition} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        lappend misses $name
        puts "FAIL  $name $detail"
    }
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        return [list 1 $output]
    }
    return [list 0 $output]
}

proc figure {text name} {
    if {[regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        return $value
    }
    return ""
}

proc finish {} {
    global passed failed misses
    puts "\n$passed passed, $failed failed"
    if {$failed > 0} {
        puts "misses: [join $misses {; }]"
        exit 1
    }
}
