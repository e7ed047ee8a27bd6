# stress bench: its device lists name every npn13G2 and sg13_lv device of the channel

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]

namespace eval ::stresslist {}

# subcircuits of a SPICE file: name -> {ports instances}
proc ::stresslist::parse {path} {
    set lines {}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set line [string tolower [string trim [lindex [split $line ";"] 0]]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
                dict set result $name [list $ports {}]
            }
            .ends {set name ""}
            default {
                if {[info exists name] && $name ne "" && [string index $line 0] eq "x"} {
                    set bare [lsearch -all -inline -not $words *=*]
                    set instance [list [lindex $bare 0] [lrange $bare 1 end-1] [lindex $bare end]]
                    lassign [dict get $result $name] ports instances
                    dict set result $name [list $ports [linsert $instances end $instance]]
                }
            }
        }
    }
    return $result
}

# the lists the channel needs, as the bench names its nodes
proc ::stresslist::expected {} {
    set cells {}
    foreach file [glob -directory [file join $::harness::root ip] *.sp] {
        set cells [dict merge $cells [parse $file]]
    }
    lassign [dict get $cells ttd_channel] channel_ports channel_instances
    set bench_nets {vcc vdd_logic ground inp inn outp outn vtune coarse0 coarse1 upd rst_n}
    foreach port $channel_ports net $bench_nets {dict set top $port $net}
    set npn {}
    set mos {}
    foreach instance $channel_instances {
        lassign $instance block nodes cell
        if {![dict exists $cells $cell] || $cell eq "ttd_ctrl"} continue
        lassign [dict get $cells $cell] ports devices
        set map {}
        foreach port $ports node $nodes {
            dict set map $port [expr {[dict exists $top $node] ? [dict get $top $node] : "xch.$node"}]
        }
        foreach device $devices {
            lassign $device name pins model
            set named {}
            foreach pin $pins {
                lappend named [expr {[dict exists $map $pin] ? [dict get $map $pin] : "xch.$block.$pin"}]
            }
            switch -- $model {
                npn13g2 {lappend npn [list xch.$block.$name [lindex $named 0] [lindex $named 2]]}
                sg13_lv_nmos - sg13_lv_pmos {lappend mos [list xch.$block.$name {*}$named]}
            }
        }
    }
    return [list [lsort $npn] [lsort $mos]]
}

# the lists written in the bench
proc ::stresslist::listed {} {
    set handle [open [file join $::harness::root benches stress.sp]]
    set npn {}
    set mos {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^set (npn|mos) = \( \$(?:npn|mos) (.*) \)$} [string trim $line] -> kind entry]} {
            lappend $kind [regexp -all -inline {\S+} $entry]
        }
    }
    close $handle
    return [list [lsort $npn] [lsort $mos]]
}

test stress-1.1 {every npn13G2 of the channel is listed with its collector and emitter} -body {
    lassign [stresslist::expected] npn
    lassign [stresslist::listed] listed
    list [llength $npn] [expr {$npn eq $listed}]
} -match glob -result {[1-9]* 1}

test stress-1.2 {every sg13_lv device of the channel is listed with its four nodes} -body {
    lassign [stresslist::expected] npn mos
    lassign [stresslist::listed] listed_npn listed
    set missing [lmap device $mos {expr {$device in $listed ? [continue] : $device}}]
    set extra [lmap device $listed {expr {$device in $mos ? [continue] : $device}}]
    list [llength $mos] $missing $extra
} -match glob -result {[1-9]* {} {}}

cleanupTests
