# Largest npn13G2 Vce and sg13_lv terminal voltage over every run of the stress bench

source [file join [file dirname [file normalize [info script]]] post.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval ::meas::stress {
    # A transient is read from 0.1 ns on. In its first picoseconds the
    # RF-model varactors of the line jump by up to 0.6 V with no drive at
    # all (1.81 V at tt with -6 dBm as with 10 dBm), because their
    # non-quasi-static charges start away from the operating point. The
    # first code change comes at 2 ns, and the drive's later periods are
    # as large as its first.
    variable settle 0.1e-9
}

# index of the first sample read: 0 in an operating point, the first at or
# after the settling time in a transient
proc ::meas::stress::first_sample {plot} {
    variable settle
    if {![string match -nocase *transient* [dict get $plot plotname]]} {
        return 0
    }
    set index 0
    foreach time [::meas::raw::scale $plot] {
        if {$time >= $settle} {
            return $index
        }
        incr index
    }
    error "plot '[dict get $plot plotname]' ends before [expr {$settle * 1e9}] ns"
}

# the voltage of a node over the last count samples of a plot
proc ::meas::stress::node {plot node count} {
    if {$node eq "0"} {
        return [lrepeat $count 0.0]
    }
    return [lrange [::meas::raw::vector $plot v($node)] end-[expr {$count - 1}] end]
}

# Largest of (highest terminal less lowest terminal) over every sample read,
# for each device: {path value}. An npn13G2 gives collector less emitter.
proc ::meas::stress::worst {plot devices} {
    set count [expr {[llength [::meas::raw::scale $plot]] - [first_sample $plot]}]
    set result {}
    foreach device $devices {
        lassign $device path model nodes
        set waves {}
        if {$model eq "npn13g2"} {
            set collector [node $plot [lindex $nodes 0] $count]
            set emitter [node $plot [lindex $nodes 2] $count]
            set peak -1e9
            foreach c $collector e $emitter {
                set peak [expr {max($peak, $c - $e)}]
            }
        } else {
            foreach terminal [lrange $nodes 0 3] {
                lappend waves [node $plot $terminal $count]
            }
            set peak -1e9
            foreach a [lindex $waves 0] b [lindex $waves 1] c [lindex $waves 2] d [lindex $waves 3] {
                set peak [expr {max($peak, max($a, $b, $c, $d) - min($a, $b, $c, $d))}]
            }
        }
        lappend result [list $path $peak]
    }
    return $result
}

# devices of a deck by kind: npn, lv MOS of the analog blocks, lv MOS of the logic
proc ::meas::stress::devices {deck logic} {
    set npn {}
    set mos {}
    set gates {}
    foreach leaf [::meas::netlist::leaves [::meas::netlist::lines $deck] \
            {npn13g2 sg13_lv_nmos sg13_lv_pmos}] {
        lassign $leaf path model nodes inside
        if {$model eq "npn13g2"} {
            lappend npn $leaf
        } elseif {[lsearch -exact $inside $logic] >= 0} {
            lappend gates $leaf
        } else {
            lappend mos $leaf
        }
    }
    return [list $npn $mos $gates]
}

# the bench's runs: an operating point at every code and both vtune ends,
# a sequence of code changes, and the largest drive of the p1db bench
proc ::meas::stress::runs {} {
    set result {}
    foreach code {0 1 2 3} {
        foreach tune {0 1} {
            lappend result stress_op_c${code}_v${tune}.raw
        }
    }
    return [linsert $result end stress_codes.raw stress_drive.raw]
}

proc ::meas::stress::main {} {
    set folder [::meas::post::directory]
    lassign [devices [file join $folder run.sp] ttd_ctrl] npn mos gates
    if {[llength $npn] == 0 || [llength $mos] == 0} {
        error "the deck has [llength $npn] npn13G2 and [llength $mos] lv MOS outside the logic"
    }
    ::meas::post::note "[llength $npn] npn13G2, [llength $mos] lv MOS, [llength $gates] lv MOS in the logic"

    foreach group {npn mos gates} {
        set peak($group) {none -1e9 none}
    }
    foreach run [runs] {
        set path [file join $folder $run]
        set plots [::meas::post::load $path]
        if {[llength $plots] != 1} {
            error "$path: [llength $plots] plots, expected one"
        }
        set plot [lindex $plots 0]
        foreach group {npn mos gates} {
            if {[llength [set $group]] == 0} {
                continue
            }
            set values [worst $plot [set $group]]
            set pick [lindex $values [::meas::argmax [lmap value $values {lindex $value 1}]]]
            lassign $pick device value
            ::meas::post::note [format "%-22s %-5s %.4f V at %s" $run $group $value $device]
            if {$value > [lindex $peak($group) 1]} {
                set peak($group) [list $device $value $run]
            }
        }
    }
    foreach group {npn mos gates} {
        lassign $peak($group) device value run
        ::meas::post::note "worst $group: $device in $run"
    }
    ::meas::post::figure npn_vce_max_v [lindex $peak(npn) 1]
    ::meas::post::figure lv_vmax_v [lindex $peak(mos) 1]
    if {[llength $gates] > 0} {
        ::meas::post::figure logic_vmax_v [lindex $peak(gates) 1]
    }
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    ::meas::post::run ::meas::stress::main
}
