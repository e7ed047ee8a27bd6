# Channel state at the end of a power-up run of the powerup bench

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval ::meas::powerup {
    # path of each cell: thru, out or off, by code
    variable paths {
        0 {out off off}
        1 {thru out off}
        2 {thru thru out}
        3 {thru thru out}
    }
}

# the first time at which a wave reaches half of its final value, or {}
proc ::meas::powerup::half_time {time wave} {
    set half [expr {0.5 * [lindex $wave end]}]
    foreach t $time v $wave {
        if {$v >= $half} {
            return $t
        }
    }
    return {}
}

# the supply order of a run from its ramps: vcc_first, logic_first or
# logic_off (logic supply under 0.5 V at the end)
proc ::meas::powerup::order {time vcc logic} {
    if {[lindex $logic end] < 0.5} {
        return logic_off
    }
    set t_vcc [half_time $time $vcc]
    set t_logic [half_time $time $logic]
    if {$t_vcc eq "" || $t_logic eq ""} {
        error "a supply never reaches half its final value"
    }
    return [expr {$t_vcc <= $t_logic ? "vcc_first" : "logic_first"}]
}

# the failed checks of one run's final values, as text
proc ::meas::powerup::check {final code logic_on} {
    variable paths
    set failures {}
    set vcc [dict get $final vcc]
    set logic [dict get $final vdd_logic]
    if {$vcc < 1.5} {
        lappend failures "VCC ends at [format %.3f $vcc] V"
    }
    if {$logic_on && $logic < 1.0} {
        lappend failures "vdd_logic ends at [format %.3f $logic] V"
    }

    # logic outputs, h1 from one hop, h2 from two
    set hops [expr {$code == 3 ? 2 : $code}]
    foreach name {h1 h2} need {1 2} {
        set value [dict get $final xch.$name]
        if {$hops >= $need} {
            if {$value < 0.8 * $logic || $logic < 1.0} {
                lappend failures "$name is [format %.3f $value] V, expected high"
            }
        } elseif {$value > 0.1} {
            lappend failures "$name is [format %.3f $value] V, expected low"
        }
    }

    # each cell: tail on or off, and the thru collectors loaded or not
    foreach cell {1 2 3} path [dict get $paths $code] {
        set gate [dict get $final xch.xcell$cell.gmain]
        set drop [expr {$vcc - max([dict get $final xch.xcell$cell.ctp], [dict get $final xch.xcell$cell.ctn])}]
        set low [expr {$vcc - min([dict get $final xch.xcell$cell.ctp], [dict get $final xch.xcell$cell.ctn])}]
        if {$path eq "off" && $gate > 0.1} {
            lappend failures "cell $cell tail gate at [format %.3f $gate] V, expected off"
        }
        if {$path ne "off" && $gate < 0.3} {
            lappend failures "cell $cell tail gate at [format %.3f $gate] V, expected on"
        }
        if {$path eq "thru" && $drop < 0.2} {
            lappend failures "cell $cell thru load drops [format %.3f $drop] V, expected thru"
        }
        if {$path ne "thru" && $low > 0.05} {
            lappend failures "cell $cell thru load drops [format %.3f $low] V, expected no thru current"
        }
    }
    return $failures
}

# One run a supply order (the row's supply_order parameter); the expected
# state follows from the logic supply: code 2 with it, code 0 without it.
proc ::meas::powerup::main {} {
    set folder [::meas::post::directory]
    set names {vcc vdd_logic xch.h1 xch.h2}
    foreach cell {1 2 3} {
        lappend names xch.xcell$cell.gmain xch.xcell$cell.ctp xch.xcell$cell.ctn
    }
    set path [file join $folder powerup.raw]
    set plot [::meas::raw::plot $path [::meas::post::load $path] [lmap name $names {string cat v( $name )}] real]
    set time [::meas::raw::scale $plot]
    if {[lindex $time end] < 3.99e-6} {
        error "$path ends at [lindex $time end] s"
    }
    set vcc [::meas::raw::vector $plot v(vcc)]
    set logic [::meas::raw::vector $plot v(vdd_logic)]
    if {abs([lindex $vcc 0]) > 1e-3} {
        error "$path: VCC starts at [lindex $vcc 0] V, not from a dead supply"
    }
    set run [order $time $vcc $logic]
    set logic_on [expr {$run ne "logic_off"}]
    set code [expr {$logic_on ? 2 : 0}]
    set final [dict create]
    foreach name $names {
        dict set final $name [lindex [::meas::raw::vector $plot v($name)] end]
    }
    set failures [check $final $code $logic_on]
    ::meas::post::note "$run, code $code: [expr {[llength $failures] ? [join $failures {; }] : {every state as expected}}]"
    ::meas::post::figure state_errors [llength $failures]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    ::meas::post::run ::meas::powerup::main
}
