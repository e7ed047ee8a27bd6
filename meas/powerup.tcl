# Channel state at the end of a power-up run of the powerup bench

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval ::meas::powerup {
    # logic outputs high in each state, and the path of each cell
    variable outputs {thru1 split1 thru2 split2 en2 en3 gm1 gm2 gm3 gm4}
    variable states {
        0 {high {} paths {out off off}}
        1 {high {split1 en2 gm1} paths {split out off}}
        2 {high {thru1 en2 gm1 gm2} paths {thru out off}}
        3 {high {thru1 split2 en2 en3 gm1 gm2 gm3} paths {thru split out}}
        4 {high {thru1 thru2 en2 en3 gm1 gm2 gm3 gm4} paths {thru thru out}}
    }

    # A split cell's thru load drop as a share of a thru cell's, each side
    # on its own. The split pair's out base sits a little low, so its thru
    # collector takes 0.67 (ss_hot) to 0.88 (ff_cold) of the tail on the
    # extracted cell, against 1 in a thru cell and 0 in an out cell. The row
    # runs without mismatch, where every thru cell reads 1 to the third
    # digit, so the upper bound can sit between 0.88 and 1.
    variable split_low 0.3
    variable split_high 0.95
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
proc ::meas::powerup::check {final state logic_on} {
    variable outputs
    variable states
    variable split_low
    variable split_high
    set failures {}
    set vcc [dict get $final vcc]
    set logic [dict get $final vdd_logic]
    if {$vcc < 1.5} {
        lappend failures "VCC ends at [format %.3f $vcc] V"
    }
    if {$logic_on && $logic < 1.0} {
        lappend failures "vdd_logic ends at [format %.3f $logic] V"
    }

    # logic outputs
    # An unpowered output floats on the leakage of the gates that it drives,
    # 0.105 V at ss_cold on the largest slice switch, so low is under 0.2 V
    # as in the channel benches' operating-point checks.
    set high [dict get $states $state high]
    foreach name $outputs {
        set value [dict get $final xch.$name]
        if {$name in $high} {
            if {$value < 0.8 * $logic || $logic < 1.0} {
                lappend failures "$name is [format %.3f $value] V, expected high"
            }
        } elseif {$value > 0.2} {
            lappend failures "$name is [format %.3f $value] V, expected low"
        }
    }

    # each cell: tail on or off, and the thru load drop of each side
    set paths [dict get $states $state paths]
    set reference {}
    foreach cell {1 2 3} path $paths {
        if {$path eq "thru"} {
            set reference $cell
            break
        }
    }
    foreach cell {1 2 3} path $paths {
        set gate [dict get $final xch.xcell$cell.gmain]
        if {$path eq "off" && $gate > 0.1} {
            lappend failures "cell $cell tail gate at [format %.3f $gate] V, expected off"
        }
        if {$path ne "off" && $gate < 0.3} {
            lappend failures "cell $cell tail gate at [format %.3f $gate] V, expected on"
        }
        foreach side {ctp ctn} {
            set drop [expr {$vcc - [dict get $final xch.xcell$cell.$side]}]
            switch $path {
                thru {
                    if {$drop < 0.2} {
                        lappend failures "cell $cell $side load drops [format %.3f $drop] V, expected thru"
                    }
                }
                split {
                    if {$reference eq ""} {
                        error "state $state has a split cell and no thru cell to compare it with"
                    }
                    set full [expr {$vcc - [dict get $final xch.xcell$reference.$side]}]
                    if {$full < 0.2 || $drop < $split_low * $full || $drop > $split_high * $full} {
                        lappend failures [format "cell %d %s load drops %.3f V against %.3f V in cell %d, expected split" \
                            $cell $side $drop $full $reference]
                    }
                }
                default {
                    if {$drop > 0.05} {
                        lappend failures "cell $cell $side load drops [format %.3f $drop] V, expected no thru current"
                    }
                }
            }
        }
    }
    return $failures
}

# One run a supply order (the row's supply_order parameter). The bench
# holds code 3, so the channel must end in state 3 with the logic supply
# and in state 0 without it.
proc ::meas::powerup::main {} {
    variable outputs
    set folder [::meas::post::directory]
    set names [list vcc vdd_logic {*}[lmap name $outputs {string cat xch. $name}]]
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
    set state [expr {$logic_on ? 3 : 0}]
    set final [dict create]
    foreach name $names {
        dict set final $name [lindex [::meas::raw::vector $plot v($name)] end]
    }
    foreach cell {1 2 3} {
        ::meas::post::note [format "cell %d: tail gate %.3f V, thru loads drop %.3f and %.3f V" $cell \
            [dict get $final xch.xcell$cell.gmain] \
            [expr {[dict get $final vcc] - [dict get $final xch.xcell$cell.ctp]}] \
            [expr {[dict get $final vcc] - [dict get $final xch.xcell$cell.ctn]}]]
    }
    set failures [check $final $state $logic_on]
    ::meas::post::note "$run, state $state: [expr {[llength $failures] ? [join $failures {; }] : {every state as expected}}]"
    ::meas::post::figure state_errors [llength $failures]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    ::meas::post::run ::meas::powerup::main
}
