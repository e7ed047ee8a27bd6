# Writer of synthetic ngspice raw files for the measurement tests

namespace eval ::rawgen {}

# columns holds one list per name, the first being the scale; in a complex
# plot every value but the scale's is a {re im} pair
proc ::rawgen::write {path format plotname complex names columns} {
    set points [llength [lindex $columns 0]]
    set header "Title: synthetic measurement case\n"
    append header "Plotname: $plotname\n"
    append header "Flags: [expr {$complex ? {complex} : {real}}]\n"
    append header "No. Variables: [llength $names]\n"
    append header "No. Points: $points\n"
    append header "Variables:\n"
    set index 0
    foreach name $names {
        if {$index == 0} {
            set type [expr {$complex ? "frequency" : "time"}]
        } else {
            set type [expr {$complex ? "notype" : "voltage"}]
        }
        append header "\t$index\t$name\t$type\n"
        incr index
    }

    set channel [open $path wb]
    if {$format eq "ascii"} {
        puts -nonewline $channel "${header}Values:\n"
        for {set point 0} {$point < $points} {incr point} {
            set index 0
            foreach column $columns {
                set value [lindex $column $point]
                if {$complex && $index == 0} {
                    set text [format "%.15e,%.15e" $value 0.0]
                } elseif {$complex} {
                    set text [format "%.15e,%.15e" {*}$value]
                } else {
                    set text [format "%.15e" $value]
                }
                if {$index == 0} {
                    puts -nonewline $channel " $point\t$text\n"
                } else {
                    puts -nonewline $channel "\t$text\n"
                }
                incr index
            }
            puts -nonewline $channel "\n"
        }
    } else {
        puts -nonewline $channel "${header}Binary:\n"
        set numbers {}
        for {set point 0} {$point < $points} {incr point} {
            set index 0
            foreach column $columns {
                set value [lindex $column $point]
                if {$complex && $index == 0} {
                    lappend numbers $value 0.0
                } else {
                    lappend numbers {*}$value
                }
                incr index
            }
        }
        puts -nonewline $channel [binary format q* $numbers]
    }
    close $channel
    return $path
}

# frequencies from start to stop in step (Hz)
proc ::rawgen::grid {start stop step} {
    set result {}
    set count [expr {round(($stop - $start) / $step) + 1}]
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$start + $index * $step}]
    }
    return $result
}

# A transfer function whose group delay is delay + slope * (f - centre),
# delay in s, slope in s/Hz, with a magnitude of gain_db + tilt * (f - centre) dB.
# Its phase is quadratic in f, so central differences return the delay exactly.
proc ::rawgen::response {frequencies delay slope centre gain_db {tilt 0.0} {phase0 0.0}} {
    set pi [expr {acos(-1.0)}]
    set result {}
    foreach frequency $frequencies {
        set offset [expr {$frequency - $centre}]
        set phase [expr {$phase0 - 2.0 * $pi * ($delay * $frequency + 0.5 * $slope * $offset * $offset)}]
        set magnitude [expr {pow(10.0, ($gain_db + $tilt * $offset) / 20.0)}]
        lappend result [list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
    }
    return $result
}

# sample times from 0 to stop, steps cycling between about 0.4 and 1.6 of step
proc ::rawgen::uneven_times {stop step} {
    set result {}
    set time 0.0
    set index 0
    while {$time < $stop} {
        lappend result $time
        set time [expr {$time + $step * (1.0 + 0.6 * sin(0.7 * $index))}]
        incr index
    }
    lappend result $stop
    return $result
}
