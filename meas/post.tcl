# Common part of the post scripts: run folder, sweeps, figures and failure

set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here signal.tcl]
unset here

namespace eval ::meas::post {
    variable figures {}
    variable script [file tail $::argv0]
}

# run folder: the one argument, else SIGNOFF_DIR

proc ::meas::post::directory {} {
    if {[llength $::argv] > 1} {
        error "usage: tclsh $::argv0 ?RUN_FOLDER?"
    }
    if {[llength $::argv] == 1} {
        set folder [lindex $::argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "no run folder: give one or set SIGNOFF_DIR"
    }
    if {![file isdirectory $folder]} {
        error "run folder $folder does not exist"
    }
    return $folder
}

# A raw file older than the run's deck was left by an earlier run, so it is
# refused rather than measured again.
proc ::meas::post::load {path} {
    set deck [file join [file dirname $path] run.sp]
    if {[file isfile $path] && [file isfile $deck] && [file mtime $path] < [file mtime $deck]} {
        error "$path is older than run.sp, left from an earlier run"
    }
    return [::meas::raw::read $path]
}

# one AC sweep on a fixed linear grid: {frequencies {name values ...}}

proc ::meas::post::sweep {path names start stop step} {
    set plot [::meas::raw::plot $path [load $path] [linsert $names 0 frequency] complex]
    set frequencies [::meas::raw::scale $plot]
    if {[string tolower [lindex [dict get $plot variables] 0]] ne "frequency"} {
        error "$path: the scale is [lindex [dict get $plot variables] 0], not frequency"
    }
    set count [expr {round(($stop - $start) / $step) + 1}]
    if {[llength $frequencies] != $count} {
        error "$path: [llength $frequencies] frequency points, expected $count\
            ([format %g $start] to [format %g $stop] Hz in [format %g $step] Hz steps)"
    }
    set index 0
    foreach frequency $frequencies {
        set expected [expr {$start + $index * $step}]
        if {abs($frequency - $expected) > 1e-6 * $step} {
            error "$path: point $index is at [format %.9g $frequency] Hz, expected [format %.9g $expected] Hz"
        }
        incr index
    }
    set vectors [dict create]
    foreach name $names {
        dict set vectors $name [::meas::raw::vector $plot $name]
    }
    return [list $frequencies $vectors]
}

# output

proc ::meas::post::figure {name value} {
    variable figures
    if {![string is double -strict $value] || [regexp {[nNiI]} $value]} {
        error "figure $name is not a finite number: '$value'"
    }
    lappend figures $name $value
}

proc ::meas::post::note {text} {
    puts "# $text"
}

# Figures are held back until the whole script has succeeded, so a failure
# part way prints none of them.
proc ::meas::post::run {body} {
    variable figures
    variable script
    if {[catch {uplevel #0 $body} message]} {
        flush stdout
        puts stderr "$script: error: $message"
        exit 1
    }
    if {[llength $figures] == 0} {
        puts stderr "$script: error: no figure was measured"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
    flush stdout
    exit 0
}
