# stress.tcl: device groups, worst-case voltages and line settling with known answers

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
source [file join $::harness::meas stress.tcl]

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A two-level deck: a channel with one npn13G2 and one lv MOS in each of
# two legs and a logic cell, ports mapped and ground passed down, and a
# reference buffer behind a driver at the top.
proc small_deck {folder} {
    write_text [file join $folder cells.spice] {* cells
.subckt leg c e b g
XQ c b e 0 npn13G2 Nx=8   ; inline comment
XM e g
+ 0 0 sg13_lv_nmos w = 1u l=0.13u
R1 c mid 10
.ends leg
.subckt ttd_ctrl vdd a y
XN y a 0 0 sg13_lv_nmos w=1u l=0.13u
XP y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends ttd_ctrl
.subckt buffer y a vdd vss
XN y a vss vss sg13_lv_nmos w=1u l=0.13u
XP y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends buffer
.subckt ttd_channel vcc inp inn bias vdd in out
Xa vcc inp b bias leg
Xb vcc inn b bias leg $ the other side
Xlogic vdd in out ttd_ctrl
Rb b 0 1k
.ends ttd_channel
}
    write_text [file join $folder run.sp] {* small deck
.include cells.spice
Vcc vcc 0 1.8
Xdut vcc p n nb vdd in out ttd_channel
Xdriver rin din vdd 0 buffer
Xreference rout rin vdd 0 buffer
.end
}
}

set small [harness::folder stress_deck]
small_deck $small

test stress-1.1 {devices by group with node names as ngspice writes them} -body {
    set groups [meas::stress::devices [file join $small run.sp]]
    list [lmap device [dict get $groups npn] {lrange $device 0 2}] \
        [lmap device [dict get $groups analog] {lrange $device 0 2}] \
        [lmap device [dict get $groups logic] {lindex $device 0}] \
        [lmap device [dict get $groups reference] {lindex $device 0}]
} -result {{{xdut.xa.xq npn13g2 {vcc xdut.b p 0}} {xdut.xb.xq npn13g2 {vcc xdut.b n 0}}}\
 {{xdut.xa.xm sg13_lv_nmos {p nb 0 0}} {xdut.xb.xm sg13_lv_nmos {n nb 0 0}}}\
 {xdut.xlogic.xn xdut.xlogic.xp} {xreference.xn xreference.xp}}

test stress-1.2 {a port count that does not match is an error} -body {
    set folder [harness::folder stress_ports]
    small_deck $folder
    write_text [file join $folder run.sp] "* bad\n.include cells.spice\nXdut vcc p n nb vdd in ttd_channel\n.end\n"
    meas::stress::devices [file join $folder run.sp]
} -returnCodes error -match glob -result {*xdut has 6 nodes, ttd_channel has 7 ports*}

test stress-1.3 {a deck without a reference buffer is an error} -body {
    set folder [harness::folder stress_noref]
    small_deck $folder
    write_text [file join $folder run.sp] "* no reference\n.include cells.spice\nXdut vcc p n nb vdd in out ttd_channel\n.end\n"
    rawgen::write [file join $folder stress_codes.raw] binary {Transient Analysis} 0 {time v(p)} {{0 1e-9} {0 0}}
    lassign [harness::post stress.tcl $folder] code output errors
    list $code [harness::figures $output] [string match {*no device in group reference*} $errors]
} -result {1 {} 1}

# channel: every npn13G2 and lv MOS of the blocks and the logic, counted line by line
proc count_lines {file pattern} {
    set channel [open $file]
    set count [regexp -all -line $pattern [read $channel]]
    close $channel
    return $count
}

# The blocks' schematics and the logic's netlist, with the stress bench's
# own top level (its sources, the channel and the reference driver).
proc channel_deck {name} {
    set folder [harness::folder $name]
    set text "* channel\n"
    foreach file [lsort [glob -directory [file join $::harness::root ip] *.sp]] {
        append text ".include $file\n"
    }
    append text ".include [file join $::harness::root build logic ttd_ctrl.sp]\n"
    set channel [open [file join $::harness::root benches stress.sp]]
    set bench [read $channel]
    close $channel
    set bench [string range $bench 0 [string first "\n.control" $bench]]
    foreach line [lrange [split $bench \n] 1 end] {
        if {![string match -nocase .include* $line]} {
            append text $line\n
        }
    }
    write_text [file join $folder run.sp] $text
    return [file join $folder run.sp]
}

test stress-1.4 {the channel's deck finds every npn13G2 and lv MOS of its blocks and logic} -body {
    set ip [file join $::harness::root ip]
    set logic [file join $::harness::root build logic ttd_ctrl.sp]
    set groups [meas::stress::devices [channel_deck stress_channel]]

    set cells [count_lines [file join $ip ttd_channel.sp] {^X\S+ .* gmrc_cell\s*(;.*)?$}]
    set expected_npn 0
    set expected_mos 0
    foreach {file copies} [list gmrc_cell.sp $cells out_gm.sp 1 bias_banba.sp 1 lc_line.sp 1] {
        incr expected_npn [expr {$copies * [count_lines [file join $ip $file] {^X\S+ .* npn13G2\M}]}]
        incr expected_mos [expr {$copies * [count_lines [file join $ip $file] {^X\S+ .* sg13_lv_[np]mos\M}]}]
    }
    # every standard cell instance of the logic, times the devices of its cell
    set channel [open $logic]
    set text [read $channel]
    close $channel
    set expected_logic 0
    foreach {- cell} [regexp -all -inline -line {^x\S+ .* (sg13g2_\w+)\s*$} $text] {
        regexp "\\.subckt $cell .*?\\.ends" $text body
        incr expected_logic [regexp -all -line {^X\S+ .* sg13_lv_[np]mos\M} $body]
    }
    list $cells [expr {[llength [dict get $groups npn]] == $expected_npn}] \
        [expr {[llength [dict get $groups analog]] == $expected_mos}] \
        [expr {[llength [dict get $groups logic]] == $expected_logic}] \
        [llength [dict get $groups reference]] \
        [expr {$expected_npn > 0 && $expected_mos > 0 && $expected_logic > 0}]
} -result {3 1 1 1 4 1}

test stress-1.5 {the bench saves every terminal and net that the post script reads} -body {
    set channel [open [file join $::harness::root benches stress.sp]]
    set saved {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^save\s+(.*)$} [string trim $line] -> names]} {
            lappend saved {*}$names
        }
    }
    close $channel
    set groups [meas::stress::devices [channel_deck stress_saved]]
    set missing {}
    set read [meas::stress::settle_nets]
    dict for {group devices} $groups {
        foreach device $devices {
            lassign $device path model nodes
            lappend read {*}[expr {$model eq "npn13g2" ? [list [lindex $nodes 0] [lindex $nodes 2]] : [lrange $nodes 0 3]}]
        }
    }
    foreach node $read {
        if {$node ne "0" && $node ni $saved && $node ni $missing} {
            lappend missing $node
        }
    }
    set missing
} -result {}

# synthetic runs of the small deck

# Waves of the small deck, each group at its peak on sample at and below
# 1.3 V elsewhere: npn Vce is vcc less p (xa) or n (xb, 0.1 V less), the
# analog span is nb, and the logic and reference spans are out and rout
# while in and rin are low.
proc small_waves {count at peaks} {
    lassign $peaks npn analog logic reference
    set waves [dict create]
    foreach {name rest top} [list vcc 1.8 1.8 p 0.5 [expr {1.8 - $npn}] n 0.5 [expr {1.9 - $npn}] \
            nb 0.6 $analog xdut.b 1.1 1.1 in 1.2 0.0 out 0.0 $logic vdd 1.2 1.2 \
            rin 1.2 0.0 rout 0.0 $reference] {
        set wave [lrepeat $count $rest]
        lset wave $at $top
        dict set waves $name $wave
    }
    return $waves
}

proc write_waves {path plotname times waves} {
    set names [lmap name [dict keys $waves] {string cat v( $name )}]
    set columns [dict values $waves]
    if {$times ne ""} {
        set names [linsert $names 0 time]
        set columns [linsert $columns 0 $times]
    }
    rawgen::write $path binary $plotname 0 $names $columns
}

# Line level for the settling run: 1.2 V, a step of each amplitude at each
# change decaying with tau, and a differential part that the common mode
# must not see.
proc line_waves {times changes amplitudes tau} {
    set p {}
    set n {}
    foreach time $times {
        set level 1.2
        foreach change $changes amplitude $amplitudes {
            if {$time >= $change} {
                set level [expr {$level + $amplitude * exp(-($time - $change) / $tau)}]
            }
        }
        set differential [expr {$time > 150e-9 ? 0.1 : 0.0}]
        lappend p [expr {$level + $differential}]
        lappend n [expr {$level - $differential}]
    }
    return [list $p $n]
}

proc common {p n} {
    lmap a $p b $n {expr {0.5 * ($a + $b)}}
}

# A bit that steps from 0 to 1.2 V over 0.1 ns at the first time in edges,
# back at the second, and so on.
proc bit_wave {times edges} {
    set wave {}
    foreach time $times {
        set value 0.0
        foreach edge $edges {
            set ramp [expr {min(max(($time - $edge) / 0.1e-9, 0.0), 1.0)}]
            set value [expr {abs(1.2 * $ramp - $value)}]
        }
        lappend wave $value
    }
    return $wave
}

proc uniform_times {stop step} {
    set times {}
    for {set index 0} {$index * $step <= $stop * (1 + 1e-12)} {incr index} {
        lappend times [expr {$index * $step}]
    }
    return $times
}

# Every run of the bench. Peaks {npn analog logic reference}: the operating
# points peak at 1.45 V npn and 1.37 V analog (state 1, vtune 0) and 1.22 V
# logic (state 3, vtune 1), with 1.45 V on the reference that they must not
# read; codes at 1.50, 1.36, 1.38, 1.31; settling at 1.48, 1.33, 1.36, 1.33;
# the overdrive at 1.55, 1.90, 1.45, 1.45. The settling run enters state 1
# at 100 ns and state 3 at 200 ns, where the line steps by 50 mV and -20 mV
# and decays with 10 ns towards 1.2 V. The operating points put the line at
# 1.2 V in state 1 and 1.203 V in state 3 at vtune 1.2 V, and 50 mV away in
# every other one, so both steps settle in 10 ns ln(10) = 23.026 ns.
proc small_run {folder {op_peaks {}} {steps {0.05 -0.02}} {tau 10e-9}} {
    foreach run [dict get [meas::stress::runs] op] {
        set peaks {1.40 1.20 1.20 1.45}
        if {[string match *s1_v0* $run]} {
            set peaks {1.45 1.37 1.20 1.45}
        }
        if {[string match *s3_v1* $run]} {
            set peaks {1.40 1.20 1.22 1.45}
        }
        if {[dict exists $op_peaks $run]} {
            set peaks [dict get $op_peaks $run]
        }
        set waves [small_waves 1 0 $peaks]
        set levels {stress_op_s1_v1.raw 1.2 stress_op_s3_v1.raw 1.203}
        set line [expr {[dict exists $levels $run] ? [dict get $levels $run] : 1.25}]
        dict set waves xch.xline.n3p [expr {$line + 0.1}]
        dict set waves xch.xline.n3n [expr {$line - 0.1}]
        write_waves [file join $folder $run] {Operating Point} {} $waves
    }
    set times {0.0 1e-9 2e-9 3e-9}
    write_waves [file join $folder stress_codes.raw] {Transient Analysis} $times \
        [small_waves 4 2 {1.50 1.36 1.38 1.31}]
    write_waves [file join $folder stress_drive.raw] {Transient Analysis} $times \
        [small_waves 4 3 {1.55 1.90 1.45 1.45}]

    set times [uniform_times 300e-9 0.1e-9]
    set waves [small_waves [llength $times] 1500 {1.48 1.33 1.36 1.33}]
    lassign [line_waves $times {100.05e-9 200.05e-9} $steps $tau] p n
    dict set waves xch.xline.n3p $p
    dict set waves xch.xline.n3n $n
    dict set waves coarse0 [bit_wave $times 100e-9]
    dict set waves coarse1 [bit_wave $times 200e-9]
    dict set waves coarse2 [lrepeat [llength $times] 0.0]
    dict set waves vdd_logic [lrepeat [llength $times] 1.2]
    write_waves [file join $folder stress_settle.raw] {Transient Analysis} $times $waves
}

set expected {
    npn_vce_max_v 1.55
    lv_op_vmax_v 1.37
    lv_signal_vmax_v 1.36
    logic_vmax_v 1.38
    logic_ref_vmax_v 1.33
    lv_vmax_v 1.90
    settle_ns 23.0259
}

test stress-2.1 {known peaks, each from its own runs, and the settling time} -body {
    small_run $small
    lassign [harness::post stress.tcl $small] code output errors
    list $code [harness::check_figures [harness::figures $output] $expected 1e-3] \
        [string match {*npn_vce_max_v: xdut.xa.xq in stress_drive.raw*} $output] \
        [string match {*lv_op_vmax_v: xdut.xa.xm in stress_op_s1_v0.raw*} $output] \
        [string match {*longest settling after the change at 100.050 ns*} $output] $errors
} -result {0 ok 1 1 1 {}}

test stress-2.2 {the operating points' peak from the logic when it is the larger} -body {
    set folder [harness::folder stress_logic_op]
    small_deck $folder
    small_run $folder {stress_op_s4_v0.raw {1.40 1.20 1.40 1.45}}
    lassign [harness::post stress.tcl $folder] code output
    set figures [harness::figures $output]
    list $code [dict get $figures lv_op_vmax_v] [dict get $figures logic_vmax_v] \
        [string match {*lv_op_vmax_v: xdut.xlogic.x* in stress_op_s4_v0.raw*} $output]
} -result {0 1.4 1.38 1}

test stress-2.3 {unequal peaks in both orders pick the larger} -body {
    set verdicts {}
    foreach values {{0.5 1.25 0.75} {0.75 1.25 0.5} {1.25 0.5 0.75}} {
        set plot [dict create plotname tran complex 0 variables {time v(c) v(e)} \
            data [list {0 1 2} $values {0.0 0.0 0.0}]]
        lappend verdicts [lindex [meas::stress::worst $plot {{q npn13g2 {c b e 0}}}] 1]
    }
    set verdicts
} -result {1.25 1.25 1.25}

# Device a spans 1.4 V from its highest to its lowest terminal value, but
# only 0.7 V at any one time; device c spans 1.0 V at once.
test stress-2.9 {the worst device by its span at one time, not by its terminals' extremes, in both orders} -body {
    set plot [dict create plotname {Transient Analysis} complex 0 variables {time v(a) v(b) v(c) v(d)} \
        data [list {0 1e-9 2e-9} {1.4 0.7 0.7} {0.7 0.7 0.0} {1.0 1.0 1.0} {0.0 0.0 0.0}]]
    set first {m1 sg13_lv_nmos {a b a b}}
    set second {m2 sg13_lv_nmos {c d d d}}
    list [meas::stress::worst $plot [list $first $second]] [meas::stress::worst $plot [list $second $first]]
} -result {{m2 1.0} {m2 1.0}}

test stress-2.4 {the span of a device takes the highest less the lowest terminal, either sign} -body {
    set plot [dict create plotname {Operating Point} complex 0 variables {v(d) v(g) v(s)} \
        data [list {0.2} {-0.3} {1.1}]]
    list [format %.3f [lindex [meas::stress::worst $plot {{m sg13_lv_nmos {d g s 0}}}] 1]] \
        [format %.3f [lindex [meas::stress::worst $plot {{m sg13_lv_nmos {s d g s}}}] 1]]
} -result {1.400 1.400}

# A jump of 0.3 V at 0.2 ps on c is not read; the later peak of 1.25 V is.
test stress-2.5 {a transient is read from 0.1 ns} -body {
    set plot [dict create plotname {Transient Analysis} complex 0 variables {time v(c) v(e)} \
        data [list {0 0.2e-12 0.1e-9 1e-9} {0.5 2.0 0.75 1.25} {0.0 0.0 0.0 0.0}]]
    lindex [meas::stress::worst $plot {{q npn13g2 {c b e 0}}}] 1
} -result 1.25

test stress-2.6 {an operating point is read whole} -body {
    set plot [dict create plotname {Operating Point} complex 0 variables {v(c) v(e)} \
        data [list {1.5} {0.25}]]
    lindex [meas::stress::worst $plot {{q npn13g2 {c b e 0}}}] 1
} -result 1.25

test stress-2.7 {a transient that ends before 0.1 ns is an error} -body {
    set plot [dict create plotname {Transient Analysis} complex 0 variables {time v(c) v(e)} \
        data [list {0 0.05e-9} {0.5 2.0} {0.0 0.0}]]
    meas::stress::worst $plot {{q npn13g2 {c b e 0}}}
} -returnCodes error -match glob -result {*ends before 0.1 ns*}

test stress-2.8 {vectors in another order give the same figures} -body {
    set folder [harness::folder stress_order]
    small_deck $folder
    small_run $folder
    foreach run [concat {*}[dict values [meas::stress::runs]]] {
        set plot [lindex [meas::raw::read [file join $folder $run]] 0]
        set names [dict get $plot variables]
        set columns [dict get $plot data]
        set order [lreverse [lrange [lsort -integer [lsearch -all $names *]] 1 end]]
        if {[dict get $plot plotname] eq "Operating Point"} {
            set order [lreverse [lsearch -all $names *]]
            rawgen::write [file join $folder $run] ascii {Operating Point} 0 \
                [lmap index $order {lindex $names $index}] [lmap index $order {lindex $columns $index}]
        } else {
            rawgen::write [file join $folder $run] ascii {Transient Analysis} 0 \
                [list time {*}[lmap index $order {lindex $names $index}]] \
                [list [lindex $columns 0] {*}[lmap index $order {lindex $columns $index}]]
        }
    }
    lassign [harness::post stress.tcl $folder] code output
    list $code [harness::check_figures [harness::figures $output] $expected 1e-3]
} -result {0 ok}

# line settling

# Against a final level of 1.2 V a step of 50 mV settles in 10 ns ln(10) =
# 23.026 ns and one of 20 mV in 10 ns ln(4) = 13.863 ns.
test stress-3.1 {settling after steps of either sign, in both orders, picks the longer} -body {
    set times [uniform_times 300e-9 0.1e-9]
    set result {}
    foreach steps {{0.05 -0.02} {-0.02 0.05} {-0.05 0.02}} expected {
        {23.026 13.863} {13.863 23.026} {23.026 13.863}
    } {
        set level [common {*}[line_waves $times {100.05e-9 200.05e-9} $steps 10e-9]]
        set settle [meas::stress::settling $times $level {100.05e-9 200.05e-9} {1.2 1.2}]
        lappend result [harness::near_all [lmap item $settle {expr {[lindex $item 1] * 1e9}}] $expected 0.002]
    }
    set result
} -result {ok ok ok}

# A level 3 mV under its final one leaves 2 mV of the band: the 20 mV step
# then takes 10 ns ln(10) as well.
test stress-3.2 {settling is measured against the final level given} -body {
    set times [uniform_times 300e-9 0.1e-9]
    set level [common {*}[line_waves $times {100.05e-9 200.05e-9} {0.05 -0.02} 10e-9]]
    set settle [meas::stress::settling $times $level {100.05e-9 200.05e-9} {1.2 1.203}]
    harness::near_all [lmap item $settle {expr {[lindex $item 1] * 1e9}}] {23.026 23.026} 0.002
} -result ok

test stress-3.3 {a level that never leaves the band settles at once} -body {
    set times [uniform_times 100e-9 0.1e-9]
    set level [common {*}[line_waves $times {50e-9} {0.004} 10e-9]]
    lindex [meas::stress::settling $times $level {50e-9} {1.2}] 0 1
} -result 0.0

# With 40 ns the 50 mV step is still 50 mV exp(-80.05/40) = 6.76 mV away
# 80 ns after its change.
test stress-3.4 {a hold too short for the line to settle is an error} -body {
    set times [uniform_times 300e-9 0.1e-9]
    set level [common {*}[line_waves $times {100.05e-9 200.05e-9} {0.05 -0.02} 40e-9]]
    meas::stress::settling $times $level {100.05e-9 200.05e-9} {1.2 1.2}
} -returnCodes error -match glob -result {*still 6.76 mV from its final level in the last 20.0 ns of the 100.0 ns hold after the change at 100.050 ns*}

test stress-3.5 {a run with no code change is an error} -body {
    set times [uniform_times 100e-9 0.1e-9]
    set bits [list [bit_wave $times {}] [bit_wave $times {}] [bit_wave $times {}]]
    meas::stress::settling $times [lrepeat [llength $times] 1.2] [meas::stress::changes $times $bits 0.6] {}
} -returnCodes error -match glob -result {*no code change*}

test stress-3.6 {bits crossing within 0.5 ns are one change, 1 ns apart two} -body {
    set times [uniform_times 10e-9 0.01e-9]
    lmap changes [list \
        [meas::stress::changes $times [list [bit_wave $times 2e-9] [bit_wave $times 2.01e-9]] 0.6] \
        [meas::stress::changes $times [list [bit_wave $times {2e-9 6e-9}] [bit_wave $times 3e-9]] 0.6]] {
        lmap change $changes {format %.3f [expr {$change * 1e9}]}
    }
} -result {2.050 {2.050 3.050 6.050}}

test stress-3.7 {a settling run held too short: no figure, exit 1} -body {
    set folder [harness::folder stress_short]
    small_deck $folder
    small_run $folder {} {0.05 -0.02} 40e-9
    lassign [harness::post stress.tcl $folder] code output errors
    list $code [harness::figures $output] [string match {*hold the state longer*} $errors]
} -result {1 {} 1}

# missing and garbled input

test stress-4.1 {one run missing: no figure, exit 1} -body {
    set result {}
    foreach run {stress_op_s2_v1.raw stress_codes.raw stress_settle.raw stress_drive.raw} {
        set folder [harness::folder stress_missing]
        small_deck $folder
        small_run $folder
        file delete [file join $folder $run]
        lassign [harness::post stress.tcl $folder] code output errors
        lappend result [list $code [harness::figures $output] [string match *$run* $errors]]
    }
    set result
} -result {{1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1}}

test stress-4.2 {a device node or line net missing from a run: no figure, exit 1} -body {
    set result {}
    foreach {run name} {stress_codes.raw nb stress_settle.raw xch.xline.n3n stress_settle.raw coarse1} {
        set folder [harness::folder stress_node]
        small_deck $folder
        small_run $folder
        set path [file join $folder $run]
        harness::edited $path $path "\tv($name)\t" "\tv(${name}x)\t"
        lassign [harness::post stress.tcl $folder] code output errors
        lappend result [list $code [harness::figures $output] [string match "*no vector v($name)*" $errors]]
    }
    set result
} -result {{1 {} 1} {1 {} 1} {1 {} 1}}

test stress-4.3 {a run cut short or garbled: no figure, exit 1} -body {
    set result {}
    foreach {run edit} {stress_drive.raw cut stress_op_s0_v0.raw cut stress_settle.raw garble} {
        set folder [harness::folder stress_cut]
        small_deck $folder
        small_run $folder
        set path [file join $folder $run]
        if {$edit eq "cut"} {
            harness::truncated $path $path 0.8
            set pattern *truncated*
        } else {
            harness::edited $path $path "Flags: real" "Flags: rea1"
            set pattern *unsupported*
        }
        lassign [harness::post stress.tcl $folder] code output errors
        lappend result [list $code [harness::figures $output] [string match $pattern $errors]]
    }
    set result
} -result {{1 {} 1} {1 {} 1} {1 {} 1}}

cleanupTests
