# Figures and row verdicts of the crossed-corner runs, one block per log

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh scripts/crossed_summary.tcl LOG..."
    exit 2
}

set failures 0
foreach path $argv {
    set name [file rootname [file tail $path]]
    if {[catch {open $path} channel]} {
        puts "$name: no log"
        incr failures
        continue
    }
    set text [read $channel]
    close $channel

    set status unknown
    regexp {exit status (\d+)} $text -> status
    puts "$name (exit status $status)"
    set figures 0
    foreach line [split $text \n] {
        if {[regexp {^[a-z0-9_]+ [a-z0-9_]+: .*=} $line]} {
            puts "  $line"
            incr figures
        } elseif {[regexp {^row .*(missed|not measured)} $line]} {
            puts "  $line"
        }
    }
    if {$figures == 0} {
        puts "  no figures from this run"
        incr failures
    }
}
puts "runs without figures: $failures of [llength $argv]"
