# Input 1 dB compression at 30 GHz from transient power steps

source [file join [file dirname [file normalize [info script]]] post.tcl]

meas::post::run {
    set folder [meas::post::directory]
    set f0 30e9
    set settle 0.2e-9
    set source_ohm 100.0

    # power steps, numbered from 0 without gaps
    set numbers {}
    foreach path [glob -nocomplain -directory $folder p1db_*.raw] {
        if {![regexp {^p1db_(0|[1-9][0-9]*)\.raw$} [file tail $path] -> number]} {
            error "unexpected file name [file tail $path]"
        }
        lappend numbers $number
    }
    set numbers [lsort -integer $numbers]
    set steps [llength $numbers]
    if {$steps < 4} {
        error "$steps power steps in $folder, need at least 4"
    }
    if {[lindex $numbers end] != $steps - 1} {
        error "power steps are not numbered 0 to [expr {$steps - 1}] without gaps"
    }

    # fundamental of source and output at each step
    set powers {}
    set gains {}
    foreach number $numbers {
        set path [file join $folder p1db_$number.raw]
        set plot [meas::raw::plot $path [meas::post::load $path] {time vsrc vout} real]
        if {[string tolower [lindex [dict get $plot variables] 0]] ne "time"} {
            error "$path: the scale is [lindex [dict get $plot variables] 0], not time"
        }
        set times [meas::raw::scale $plot]
        set start [expr {[lindex $times 0] + $settle}]
        if {[catch {
            set source [meas::magnitude [meas::dft $times [meas::raw::vector $plot vsrc] $f0 $start 10]]
            set output [meas::magnitude [meas::dft $times [meas::raw::vector $plot vout] $f0 $start 10]]
        } message]} {
            error "$path: $message"
        }
        if {$source == 0.0 || $output == 0.0} {
            error "$path: no 30 GHz signal at the source or the output"
        }
        set power [expr {10.0 * log10(1e3 * $source * $source / (8.0 * $source_ohm))}]
        set gain [expr {20.0 * log10($output / $source)}]
        meas::post::note [format "step %d: %.3f dBm available, gain %.3f dB" $number $power $gain]
        lappend powers $power
        lappend gains $gain
    }

    meas::post::figure ip1db_dbm [meas::compression $powers $gains]
    meas::post::figure gain_ss_db [lindex $gains [meas::argmin $powers]]
}
