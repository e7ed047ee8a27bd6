# Shared by the measurement tests: paths, scratch folders, script runs

package require tcltest 2.5

namespace eval ::harness {
    variable cases [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $cases]]
    variable meas [file join $root meas]
    variable scratch [file join $root build meas-test]
}

source [file join $::harness::meas rawfile.tcl]
source [file join $::harness::meas signal.tcl]
source [file join $::harness::cases rawgen.tcl]
source [file join $::harness::cases benchgen.tcl]

# tcltest lists new files in its temporary folder, so give it one of its own
file mkdir [file join $::harness::scratch tcltest]
tcltest::configure -tmpdir [file join $::harness::scratch tcltest]

# a fresh, empty folder for one case
proc ::harness::folder {name} {
    variable scratch
    set path [file join $scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# run a post script: {exit-code stdout stderr}
proc ::harness::post {script args} {
    variable meas
    return [Run [list [info nameofexecutable] [file join $meas $script] {*}$args]]
}

# same, with the folder given in SIGNOFF_DIR
proc ::harness::post_env {script folder} {
    variable meas
    return [Run [list env SIGNOFF_DIR=$folder [info nameofexecutable] [file join $meas $script]]]
}

proc ::harness::Run {command} {
    variable scratch
    set errors [file join $scratch stderr.txt]
    set status [catch {exec {*}$command 2> $errors} output options]
    set code 0
    if {$status} {
        set code -1
        lassign [dict get $options -errorcode] class pid exit
        if {$class eq "CHILDSTATUS"} {
            set code $exit
        }
    }
    set channel [open $errors]
    set message [read -nonewline $channel]
    close $channel
    return [list $code $output $message]
}

# name = number lines of a post script
proc ::harness::figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# every output line is a figure or a diagnostic
proc ::harness::stray {output} {
    set result {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line] && ![string match "# *" $line]} {
            lappend result $line
        }
    }
    return $result
}

# "ok", or what differs
proc ::harness::near {actual expected tolerance} {
    if {![string is double -strict $actual]} {
        return "not a number: '$actual'"
    }
    if {abs($actual - $expected) > $tolerance} {
        return "got $actual, expected $expected within $tolerance"
    }
    return ok
}

proc ::harness::near_all {actuals expecteds tolerance} {
    set result {}
    foreach actual $actuals expected $expecteds {
        set verdict [near $actual $expected $tolerance]
        if {$verdict ne "ok"} {
            lappend result $verdict
        }
    }
    return [expr {[llength $result] ? $result : "ok"}]
}

# figures against {name expected ...}, exactly that set of names
proc ::harness::check_figures {figures expected tolerance} {
    set result {}
    foreach {name value} $expected {
        if {![dict exists $figures $name]} {
            lappend result "$name missing"
            continue
        }
        set verdict [near [dict get $figures $name] $value $tolerance]
        if {$verdict ne "ok"} {
            lappend result "$name: $verdict"
        }
    }
    foreach name [dict keys $figures] {
        if {![dict exists $expected $name]} {
            lappend result "$name not expected"
        }
    }
    return [expr {[llength $result] ? $result : "ok"}]
}

# ngspice raw files of tests/cases/rc_line.sp, made once a run
proc ::harness::ngspice_cases {} {
    variable cases
    variable scratch
    variable ngspice_done
    set folder [file join $scratch ngspice]
    if {[info exists ngspice_done]} {
        return $folder
    }
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b [file join $cases rc_line.sp] > ngspice.log 2>@1
    } finally {
        cd $here
    }
    set ngspice_done 1
    return $folder
}

# a copy of a file cut to fraction of its length, or with a replacement made
proc ::harness::truncated {source target fraction} {
    set channel [open $source rb]
    set data [read $channel]
    close $channel
    set channel [open $target wb]
    puts -nonewline $channel [string range $data 0 [expr {int([string length $data] * $fraction) - 1}]]
    close $channel
    return $target
}

proc ::harness::edited {source target from to} {
    set channel [open $source rb]
    set data [read $channel]
    close $channel
    set at [string first $from $data]
    if {$at < 0} {
        error "'$from' not found in $source"
    }
    set data [string replace $data $at [expr {$at + [string length $from] - 1}] $to]
    set channel [open $target wb]
    puts -nonewline $channel $data
    close $channel
    return $target
}
