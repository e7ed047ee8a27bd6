# Largest npn13G2 Vce and sg13_lv terminal voltages over every run of the stress bench, and the line's settling

source [file join [file dirname [file normalize [info script]]] post.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval ::meas::stress {
    # A transient is read from 0.1 ns on. In its first picoseconds the
    # RF-model varactors of the line jump by up to 0.6 V with no drive at
    # all (1.81 V at tt with -6 dBm as with 10 dBm), because their
    # non-quasi-static charges start away from the operating point. The
    # first code change comes at 1 ns, and the drive's later periods are
    # as large as its first.
    variable start 0.1e-9

    # subcircuits and the top-level instance of the reference driver
    variable channel ttd_channel
    variable logic ttd_ctrl
    variable reference xreference

    # line settling, read on the line side of its output coupling, where the
    # varactors sit at vtune (xch.lop and xch.lon are cell 1's emitters at DC)
    variable line {xch.xline.n3p xch.xline.n3n}
    variable code {coarse0 coarse1 coarse2}
    variable band 5e-3
    # The line must be inside the band over the last fifth of each hold, or
    # the state was not held long enough for its settling to be measured.
    variable tail 0.2
    # Code bits that cross less than 0.5 ns apart are one code change.
    variable merge 0.5e-9

    # figure, device groups, runs
    variable figures {
        npn_vce_max_v    npn            {op codes settle drive}
        lv_op_vmax_v     {analog logic} op
        lv_signal_vmax_v analog         {codes settle}
        logic_vmax_v     logic          {codes settle}
        logic_ref_vmax_v reference      {codes settle}
        lv_vmax_v        analog         drive
    }
}

# index of the first sample read: 0 in an operating point, the first at or
# after the start time in a transient
proc ::meas::stress::first_sample {plot} {
    variable start
    if {![string match -nocase *transient* [dict get $plot plotname]]} {
        return 0
    }
    set index 0
    foreach time [::meas::raw::scale $plot] {
        if {$time >= $start} {
            return $index
        }
        incr index
    }
    error "plot '[dict get $plot plotname]' ends before [expr {$start * 1e9}] ns"
}

# The device with the largest of (highest terminal less lowest terminal)
# over every sample read: {path value}. An npn13G2 gives collector less
# emitter. Devices are taken in order of their bound, the highest maximum
# of their terminals less the lowest minimum, until no bound is left above
# the largest value found.
proc ::meas::stress::worst {plot devices} {
    set first [first_sample $plot]
    set count [expr {[llength [::meas::raw::scale $plot]] - $first}]
    set bounded {}
    foreach device $devices {
        lassign $device path model nodes
        if {$model eq "npn13g2"} {
            set terminals [list [lindex $nodes 0] [lindex $nodes 2]]
        } else {
            set terminals [lsort -unique [lrange $nodes 0 3]]
        }
        foreach node $terminals {
            if {![info exists waves($node)]} {
                if {$node eq "0"} {
                    set waves($node) [lrepeat $count 0.0]
                } else {
                    set waves($node) [lrange [::meas::raw::vector $plot v($node)] $first end]
                }
                lassign [Range $waves($node)] lowest($node) highest($node)
            }
        }
        if {$model eq "npn13g2"} {
            set bound [expr {$highest([lindex $terminals 0]) - $lowest([lindex $terminals 1])}]
        } else {
            set bound [expr {[::tcl::mathfunc::max {*}[lmap node $terminals {set highest($node)}]] \
                - [::tcl::mathfunc::min {*}[lmap node $terminals {set lowest($node)}]]}]
        }
        lappend bounded [list $path $model $terminals $bound]
    }
    set best {none -1e9}
    foreach item [lsort -real -decreasing -index 3 $bounded] {
        lassign $item path model terminals bound
        if {$bound <= [lindex $best 1]} {
            break
        }
        if {$model eq "npn13g2"} {
            set peak [Difference $waves([lindex $terminals 0]) $waves([lindex $terminals 1])]
        } else {
            # a terminal repeated leaves the span as it is
            set four [lrange [concat $terminals $terminals $terminals $terminals] 0 3]
            set peak [Span {*}[lmap node $four {set waves($node)}]]
        }
        if {$peak > [lindex $best 1]} {
            set best [list $path $peak]
        }
    }
    return $best
}

proc ::meas::stress::Range {wave} {
    set low [lindex $wave 0]
    set high $low
    foreach value $wave {
        if {$value > $high} {
            set high $value
        } elseif {$value < $low} {
            set low $value
        }
    }
    return [list $low $high]
}

proc ::meas::stress::Difference {a b} {
    set peak -1e9
    foreach x $a y $b {
        if {$x - $y > $peak} {
            set peak [expr {$x - $y}]
        }
    }
    return $peak
}

proc ::meas::stress::Span {a b c d} {
    set peak -1e9
    foreach p $a q $b r $c s $d {
        set high $p
        set low $p
        if {$q > $high} {set high $q} elseif {$q < $low} {set low $q}
        if {$r > $high} {set high $r} elseif {$r < $low} {set low $r}
        if {$s > $high} {set high $s} elseif {$s < $low} {set low $s}
        if {$high - $low > $peak} {
            set peak [expr {$high - $low}]
        }
    }
    return $peak
}

# Devices of a deck by group: every npn13G2, the lv MOS of the channel's
# analog blocks, of its logic, and of the reference driver. Other devices
# (the driver's own input stage) are left out.
proc ::meas::stress::devices {deck} {
    variable channel
    variable logic
    variable reference
    set groups [dict create npn {} analog {} logic {} reference {}]
    foreach leaf [::meas::netlist::leaves [::meas::netlist::lines $deck] \
            {npn13g2 sg13_lv_nmos sg13_lv_pmos}] {
        lassign $leaf path model nodes inside
        if {$model eq "npn13g2"} {
            dict lappend groups npn $leaf
        } elseif {$logic in $inside} {
            dict lappend groups logic $leaf
        } elseif {$channel in $inside} {
            dict lappend groups analog $leaf
        } elseif {[lindex [split $path .] 0] eq $reference} {
            dict lappend groups reference $leaf
        }
    }
    return $groups
}

# the bench's raw files by run: an operating point in every state at both
# vtune ends, code changes at -6 dBm, code changes without drive held for
# the line to settle, and the 10 dBm overdrive
proc ::meas::stress::runs {} {
    set op {}
    foreach state {0 1 2 3 4} {
        foreach tune {0 1} {
            lappend op stress_op_s${state}_v${tune}.raw
        }
    }
    return [dict create op $op codes stress_codes.raw settle stress_settle.raw drive stress_drive.raw]
}

# line settling

# Code changes from the coarse inputs: the time of the first bit crossing
# half of the logic supply, with crossings closer than merge taken as one.
proc ::meas::stress::changes {times bits threshold} {
    variable merge
    set result {}
    foreach wave $bits {
        set previous {}
        foreach time $times value $wave {
            set high [expr {$value > $threshold}]
            if {$previous ne "" && $high != [lindex $previous 1]} {
                set t0 [lindex $previous 0]
                set v0 [lindex $previous 2]
                set crossing [expr {$t0 + ($threshold - $v0) * ($time - $t0) / ($value - $v0)}]
                lappend result $crossing
            }
            set previous [list $time $high $value]
        }
    }
    set merged {}
    foreach time [lsort -real $result] {
        if {[llength $merged] == 0 || $time - [lindex $merged end] >= $merge} {
            lappend merged $time
        }
    }
    return $merged
}

# Settling time after each change: {change settle}, where settle runs until
# the level stays within band of the final level that the change is to reach.
proc ::meas::stress::settling {times level changes finals} {
    variable band
    variable tail
    if {[llength $changes] == 0} {
        error "no code change in the settling run"
    }
    set result {}
    set stop [lindex $times end]
    foreach change $changes next [lrange $changes 1 end] final $finals {
        if {$next eq ""} {
            set next [expr {$stop * (1.0 + 1e-12)}]
        }
        set hold {}
        foreach time $times value $level {
            if {$time >= $change && $time < $next} {
                lappend hold $time $value
            }
        }
        set length [expr {$next - $change}]
        set from [expr {$next - $tail * $length}]
        set last {}
        foreach {time value} $hold {
            if {$time >= $from} {
                lappend last [expr {abs($value - $final)}]
            }
        }
        if {[llength $last] < 2} {
            error [format "the hold after the change at %.3f ns has %d samples in its last fifth" \
                [expr {$change * 1e9}] [llength $last]]
        }
        set away [::tcl::mathfunc::max {*}$last]
        if {$away > $band} {
            error [format "the line is still %.2f mV from its final level in the last %.1f ns of the %.1f ns hold\
                after the change at %.3f ns: hold the state longer" [expr {$away * 1e3}] \
                [expr {$tail * $length * 1e9}] [expr {$length * 1e9}] [expr {$change * 1e9}]]
        }
        set outside -1
        set index 0
        foreach {time value} $hold {
            if {abs($value - $final) > $band} {
                set outside $index
            }
            incr index 2
        }
        set settle 0.0
        if {$outside >= 0} {
            lassign [lrange $hold $outside [expr {$outside + 3}]] t0 v0 t1 v1
            set e0 [expr {abs($v0 - $final)}]
            set e1 [expr {abs($v1 - $final)}]
            set settle [expr {$t0 + ($e0 - $band) * ($t1 - $t0) / ($e0 - $e1) - $change}]
        }
        lappend result [list $change $settle]
    }
    return $result
}

# every net that the settling reads
proc ::meas::stress::settle_nets {} {
    variable line
    variable code
    return [list vdd_logic {*}$code {*}$line]
}

# The settling run's changes, each measured against the line's level in
# the operating point of the state that it enters, at vtune 1.2 V:
# {change settle state} for each.
proc ::meas::stress::settle_run {folder path plot} {
    variable line
    variable code
    set times [::meas::raw::scale $plot]
    set first [first_sample $plot]
    set times [lrange $times $first end]
    set logic [lindex [::meas::raw::vector $plot v(vdd_logic)] end]
    if {$logic < 0.5} {
        error "$path: the logic supply ends at $logic V"
    }
    set threshold [expr {0.5 * $logic}]
    set bits {}
    foreach bit $code {
        lappend bits [lrange [::meas::raw::vector $plot v($bit)] $first end]
    }
    set level {}
    foreach p [lrange [::meas::raw::vector $plot v([lindex $line 0])] $first end] \
            n [lrange [::meas::raw::vector $plot v([lindex $line 1])] $first end] {
        lappend level [expr {0.5 * ($p + $n)}]
    }
    set changes [changes $times $bits $threshold]

    # the state at the end of each hold, codes 5 to 7 being state 4
    set finals {}
    set states {}
    set ends {}
    foreach next [lrange $changes 1 end] {
        set index [expr {[lsearch -real -sorted -bisect $times $next] - 1}]
        lappend ends $index
    }
    lappend ends [expr {[llength $times] - 1}]
    foreach index $ends {
        set value 0
        set weight 1
        foreach wave $bits {
            if {[lindex $wave $index] > $threshold} {
                incr value $weight
            }
            incr weight $weight
        }
        set state [expr {min($value, 4)}]
        lappend states $state
        set op [file join $folder stress_op_s${state}_v1.raw]
        set plots [::meas::post::load $op]
        set levels [lmap node $line {lindex [::meas::raw::vector [lindex $plots 0] v($node)] 0}]
        lappend finals [expr {0.5 * ([lindex $levels 0] + [lindex $levels 1])}]
    }
    return [lmap item [settling $times $level $changes $finals] state $states {
        linsert $item end $state
    }]
}

# the largest value of each standard cell type of the logic, as text
proc ::meas::stress::by_cell {plot devices} {
    set cells [dict create]
    foreach device $devices {
        dict lappend cells [lindex $device 3 end] $device
    }
    return [join [lmap cell [lsort [dict keys $cells]] {
        format "%s %.4f V" $cell [lindex [worst $plot [dict get $cells $cell]] 1]
    }] {, }]
}

proc ::meas::stress::main {} {
    variable figures
    set folder [::meas::post::directory]
    set groups [devices [file join $folder run.sp]]
    dict for {group list} $groups {
        if {[llength $list] == 0} {
            error "the deck has no device in group $group"
        }
    }
    ::meas::post::note [join [lmap group {npn analog logic reference} {
        string cat [llength [dict get $groups $group]] " " $group
    }] {, }]

    # the peak of each group a run needs, once a run
    foreach {figure names kinds} $figures {
        set peak($figure) {none -1e9 none}
    }
    set settle {}
    dict for {kind files} [runs] {
        foreach run $files {
            set path [file join $folder $run]
            set plots [::meas::post::load $path]
            if {[llength $plots] != 1} {
                error "$path: [llength $plots] plots, expected one"
            }
            set plot [lindex $plots 0]
            array unset group_peak
            foreach {figure names kinds} $figures {
                if {$kind ni $kinds} {
                    continue
                }
                foreach group $names {
                    if {![info exists group_peak($group)]} {
                        set group_peak($group) [worst $plot [dict get $groups $group]]
                        lassign $group_peak($group) device value
                        ::meas::post::note [format "%-22s %-9s %.4f V at %s" $run $group $value $device]
                        if {$group eq "logic" && $kind ne "op"} {
                            ::meas::post::note "$run logic by standard cell: [by_cell $plot [dict get $groups logic]]"
                        }
                    }
                    lassign $group_peak($group) device value
                    if {$value > [lindex $peak($figure) 1]} {
                        set peak($figure) [list $device $value $run]
                    }
                }
            }
            if {$kind eq "settle"} {
                set settle [settle_run $folder $path $plot]
            }
        }
    }

    foreach {figure names kinds} $figures {
        lassign $peak($figure) device value run
        ::meas::post::note "$figure: $device in $run"
        ::meas::post::figure $figure $value
    }
    set longest [lindex $settle [::meas::argmax [lmap item $settle {lindex $item 1}]]]
    foreach item $settle {
        lassign $item change time state
        ::meas::post::note [format "change at %.3f ns into state %d settles in %.3f ns" \
            [expr {$change * 1e9}] $state [expr {$time * 1e9}]]
    }
    ::meas::post::note [format "longest settling after the change at %.3f ns" [expr {[lindex $longest 0] * 1e9}]]
    ::meas::post::figure settle_ns [expr {[lindex $longest 1] * 1e9}]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    ::meas::post::run ::meas::stress::main
}
