# Reader of ngspice raw files, ASCII and binary, real and complex

namespace eval ::meas::raw {}

# whole file

proc ::meas::raw::read {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    if {[string length $data] == 0} {
        error "$path: empty file"
    }

    set plots {}
    set position 0
    while {$position < [string length $data]} {
        lassign [ReadPlot $path $data $position [llength $plots]] plot position
        lappend plots $plot
        set position [SkipBlank $data $position]
    }
    return $plots
}

# the one plot holding every named vector

proc ::meas::raw::plot {path plots names {kind any}} {
    set found {}
    foreach plot $plots {
        set variables [dict get $plot variables]
        set complete 1
        foreach name $names {
            if {[FindName $variables $name] < 0} {
                set complete 0
                break
            }
        }
        if {$complete} {
            lappend found $plot
        }
    }
    if {[llength $found] == 0} {
        error "$path: no plot holds all of [join $names {, }]"
    }
    if {[llength $found] > 1} {
        error "$path: [llength $found] plots hold [join $names {, }], expected one"
    }
    set plot [lindex $found 0]
    if {$kind eq "complex" && ![dict get $plot complex]} {
        error "$path: plot '[dict get $plot plotname]' is real, expected complex (AC)"
    }
    if {$kind eq "real" && [dict get $plot complex]} {
        error "$path: plot '[dict get $plot plotname]' is complex, expected real"
    }
    return $plot
}

# one vector: plain numbers in a real plot, {re im} pairs in a complex one

proc ::meas::raw::vector {plot name} {
    set index [FindName [dict get $plot variables] $name]
    if {$index < 0} {
        error "plot '[dict get $plot plotname]' has no vector $name"
    }
    return [lindex [dict get $plot data] $index]
}

# the first vector (time or frequency) as plain numbers

proc ::meas::raw::scale {plot} {
    set values [lindex [dict get $plot data] 0]
    if {![dict get $plot complex]} {
        return $values
    }
    set result {}
    foreach pair $values {
        lassign $pair re im
        if {$im != 0.0} {
            error "plot '[dict get $plot plotname]' has a complex scale"
        }
        lappend result $re
    }
    return $result
}

proc ::meas::raw::FindName {variables name} {
    return [lsearch -exact [string tolower $variables] [string tolower $name]]
}

# one plot starting at position, returns {plot next-position}

proc ::meas::raw::ReadPlot {path data position number} {
    set where "$path, plot [expr {$number + 1}]"
    set header [dict create]
    set allowed {Title Date Command Plotname Flags {No. Variables} {No. Points} Dimensions Option}

    # header lines up to Variables:
    set first 1
    while 1 {
        lassign [NextLine $data $position] line position
        if {$first && ![string match "Title:*" $line]} {
            error "$where: expected Title:, found '[Clip $line]'"
        }
        set first 0
        if {$position < 0} {
            error "$where: header ends before Variables:"
        }
        if {[string match "Variables:*" $line]} {
            set rest [string trim [string range $line 10 end]]
            break
        }
        if {![regexp {^([A-Za-z. ]+):\s?(.*)$} $line -> key value]} {
            error "$where: garbled header line '[Clip $line]'"
        }
        if {$key ni $allowed} {
            error "$where: unexpected header line '[Clip $line]'"
        }
        if {[dict exists $header $key]} {
            error "$where: header line $key: appears twice"
        }
        dict set header $key [string trim $value]
    }
    foreach key {Title Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            error "$where: header has no $key: line"
        }
    }

    # flags and counts
    set complex -1
    foreach word [dict get $header Flags] {
        switch -- $word {
            real {set kind 0}
            complex {set kind 1}
            padded {continue}
            default {error "$where: unsupported flag '$word'"}
        }
        if {$complex >= 0} {
            error "$where: flags '[dict get $header Flags]' name two kinds"
        }
        set complex $kind
    }
    if {$complex < 0} {
        error "$where: flags '[dict get $header Flags]' name neither real nor complex"
    }
    set count [dict get $header {No. Variables}]
    if {![string is digit -strict $count] || $count < 1} {
        error "$where: bad No. Variables: '$count'"
    }
    set count [scan $count %d]
    set points [dict get $header {No. Points}]
    if {![string is digit -strict $points]} {
        error "$where: bad No. Points: '$points'"
    }
    set points [scan $points %d]
    if {$points < 1} {
        error "$where: no points"
    }

    # variable list
    set variables {}
    set types {}
    for {set index 0} {$index < $count} {incr index} {
        if {$index == 0 && $rest ne ""} {
            set line $rest
        } else {
            lassign [NextLine $data $position] line position
            if {$position < 0} {
                error "$where: file ends inside the variable list"
            }
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 3 || [lindex $fields 0] ne $index} {
            error "$where: garbled variable line '[Clip $line]', expected variable $index"
        }
        foreach extra [lrange $fields 3 end] {
            if {![string match *=* $extra]} {
                error "$where: garbled variable line '[Clip $line]'"
            }
        }
        set name [lindex $fields 1]
        if {[FindName $variables $name] >= 0} {
            error "$where: variable $name appears twice"
        }
        lappend variables $name
        lappend types [lindex $fields 2]
    }

    # data
    lassign [NextLine $data $position] line position
    if {$position < 0} {
        error "$where: file ends before the data"
    }
    switch -- [string trim $line] {
        Values: {
            lassign [AsciiData $where $data $position $count $points $complex] columns position
        }
        Binary: {
            lassign [BinaryData $where $data $position $count $points $complex] columns position
        }
        default {
            error "$where: expected Values: or Binary:, found '[Clip $line]'"
        }
    }

    set plot [dict create \
        title [dict get $header Title] \
        plotname [dict get $header Plotname] \
        complex $complex \
        points $points \
        variables $variables \
        types $types \
        data $columns]
    return [list $plot $position]
}

proc ::meas::raw::BinaryData {where data position count points complex} {
    set width [expr {$complex ? 16 : 8}]
    set size [expr {$width * $count * $points}]
    set available [expr {[string length $data] - $position}]
    if {$available < $size} {
        error "$where: truncated, [expr {$available / ($width * $count)}] of $points points present"
    }
    binary scan $data "@${position}q[expr {$size / 8}]" numbers
    set bad [lsearch -regexp $numbers {[nNiI]}]
    if {$bad >= 0} {
        set point [expr {$bad / ($count * ($complex ? 2 : 1))}]
        error "$where: value [lindex $numbers $bad] at point $point"
    }

    # numbers run point by point, one value (or re, im) per variable
    set columns {}
    set step [expr {$complex ? 2 * $count : $count}]
    for {set index 0} {$index < $count} {incr index} {
        set column {}
        if {$complex} {
            for {set at [expr {2 * $index}]} {$at < [llength $numbers]} {incr at $step} {
                lappend column [lrange $numbers $at [expr {$at + 1}]]
            }
        } else {
            for {set at $index} {$at < [llength $numbers]} {incr at $step} {
                lappend column [lindex $numbers $at]
            }
        }
        lappend columns $column
    }
    return [list $columns [expr {$position + $size}]]
}

proc ::meas::raw::AsciiData {where data position count points complex} {
    set columns [lrepeat $count {}]
    for {set point 0} {$point < $points} {incr point} {
        for {set index 0} {$index < $count} {incr index} {
            set position [SkipBlank $data $position]
            lassign [NextLine $data $position] line position
            if {$position < 0} {
                # a last line without its newline was cut short as well
                error "$where: truncated, file ends in point $point of $points"
            }
            set fields [regexp -all -inline {\S+} $line]
            if {$index == 0} {
                if {[llength $fields] != 2 || [lindex $fields 0] ne $point} {
                    error "$where: garbled data line '[Clip $line]', expected point $point"
                }
                set text [lindex $fields 1]
            } else {
                if {[llength $fields] != 1} {
                    error "$where: garbled data line '[Clip $line]' in point $point"
                }
                set text [lindex $fields 0]
            }
            set value [AsciiValue $where $text $point $complex]
            lset columns $index end+1 $value
        }
    }

    # what follows must be blank or the next plot
    set next [SkipBlank $data $position]
    if {$next < [string length $data] && [string range $data $next [expr {$next + 5}]] ne "Title:"} {
        lassign [NextLine $data $next] line
        error "$where: data after the last of $points points: '[Clip $line]'"
    }
    return [list $columns $position]
}

proc ::meas::raw::AsciiValue {where text point complex} {
    if {$complex} {
        set parts [split $text ,]
        if {[llength $parts] != 2} {
            error "$where: garbled complex value '[Clip $text]' in point $point"
        }
    } else {
        set parts [list $text]
    }
    foreach part $parts {
        if {![string is double -strict $part] || [regexp {[nNiI]} $part]} {
            error "$where: bad value '[Clip $text]' in point $point"
        }
    }
    if {$complex} {
        return [list [expr {double([lindex $parts 0])}] [expr {double([lindex $parts 1])}]]
    }
    return [expr {double($text)}]
}

# one line from position: {text next-position}, next-position -1 if the line has no newline

proc ::meas::raw::NextLine {data position} {
    set end [string first "\n" $data $position]
    if {$position < 0 || $end < 0} {
        return [list [string range $data [expr {max($position, 0)}] end] -1]
    }
    return [list [string range $data $position [expr {$end - 1}]] [expr {$end + 1}]]
}

proc ::meas::raw::SkipBlank {data position} {
    if {[regexp -start $position -indices {\S} $data found]} {
        return [lindex $found 0]
    }
    return [string length $data]
}

proc ::meas::raw::Clip {text} {
    set text [string map {\r \\r \t " "} $text]
    if {[string length $text] > 60} {
        return "[string range $text 0 56]..."
    }
    return $text
}
