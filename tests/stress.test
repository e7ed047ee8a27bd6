# stress.tcl: flat device lists and worst-case voltages with known answers

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
source [file join $::harness::meas stress.tcl]

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A two-level deck: a cell with one npn13G2 and one lv MOS inside a pair,
# a logic cell, ports mapped and ground passed down.
proc small_deck {folder} {
    write_text [file join $folder cells.spice] {* cells
.subckt leg c e b g
XQ c b e 0 npn13G2 Nx=8   ; inline comment
XM e g
+ 0 0 sg13_lv_nmos w = 1u l=0.13u
R1 c mid 10
.ends leg
.subckt pair vcc inp inn bias
Xa vcc inp b bias leg
Xb vcc inn b bias leg $ the other side
Rb b 0 1k
.ends pair
.subckt ttd_ctrl vdd a y
XN y a 0 0 sg13_lv_nmos w=1u l=0.13u
XP y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends ttd_ctrl
}
    write_text [file join $folder run.sp] {* small deck
.include cells.spice
Vcc vcc 0 1.8
Xdut vcc p n nb pair
Xlogic vdd in out ttd_ctrl
.end
}
}

set small [harness::folder stress_deck]
small_deck $small

test stress-1.1 {flat device list with node names as ngspice writes them} -body {
    lassign [meas::stress::devices [file join $small run.sp] ttd_ctrl] npn mos gates
    list [lmap device $npn {lrange $device 0 2}] [lmap device $mos {lrange $device 0 2}] \
        [lmap device $gates {lindex $device 0}]
} -result {{{xdut.xa.xq npn13g2 {vcc xdut.b p 0}} {xdut.xb.xq npn13g2 {vcc xdut.b n 0}}}\
 {{xdut.xa.xm sg13_lv_nmos {p nb 0 0}} {xdut.xb.xm sg13_lv_nmos {n nb 0 0}}}\
 {xlogic.xn xlogic.xp}}

test stress-1.2 {a port count that does not match is an error} -body {
    set folder [harness::folder stress_ports]
    small_deck $folder
    write_text [file join $folder run.sp] "* bad\n.include cells.spice\nXdut vcc p n pair\n.end\n"
    meas::stress::devices [file join $folder run.sp] ttd_ctrl
} -returnCodes error -match glob -result {*xdut has 3 nodes, pair has 4 ports*}

# channel: every npn13G2 and lv MOS of the blocks, counted line by line
proc count_lines {file pattern} {
    set channel [open $file]
    set count [regexp -all -line $pattern [read $channel]]
    close $channel
    return $count
}

# the channel of the blocks' schematics, as the stress bench instantiates it
proc channel_deck {name} {
    set folder [harness::folder $name]
    set text "* channel\n"
    foreach file [glob -directory [file join $::harness::root ip] *.sp] {
        append text ".include $file\n"
    }
    append text ".subckt ttd_ctrl vdd_logic gnd coarse0 coarse1 upd rst_n h1 h1_n h2 h2_n\n.ends\n"
    append text "Xch vcc vdd_logic 0 inp inn outp outn vtune coarse0 coarse1 upd rst_n ttd_channel\n.end\n"
    write_text [file join $folder run.sp] $text
    return [file join $folder run.sp]
}

test stress-1.3 {the channel's deck finds every npn13G2 and lv MOS of its blocks} -body {
    set ip [file join $::harness::root ip]
    lassign [meas::stress::devices [channel_deck stress_channel] ttd_ctrl] npn mos

    set cells [count_lines [file join $ip ttd_channel.sp] {^X\S+ .* gmrc_cell\s*(;.*)?$}]
    set expected_npn 0
    set expected_mos 0
    foreach {file copies} [list gmrc_cell.sp $cells out_gm.sp 1 bias_banba.sp 1 lc_line.sp 1] {
        incr expected_npn [expr {$copies * [count_lines [file join $ip $file] {^X\S+ .* npn13G2\M}]}]
        incr expected_mos [expr {$copies * [count_lines [file join $ip $file] {^X\S+ .* sg13_lv_[np]mos\M}]}]
    }
    list $cells [expr {[llength $npn] == $expected_npn}] [expr {[llength $mos] == $expected_mos}] \
        [expr {$expected_npn > 0 && $expected_mos > 0}]
} -result {3 1 1 1}

test stress-1.4 {the bench saves every terminal that the post script reads} -body {
    set channel [open [file join $::harness::root benches stress.sp]]
    set saved {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^save\s+(.*)$} [string trim $line] -> names]} {
            lappend saved {*}$names
        }
    }
    close $channel
    lassign [meas::stress::devices [channel_deck stress_saved] ttd_ctrl] npn mos gates
    set missing {}
    foreach device [concat $npn $mos $gates] {
        lassign $device path model nodes
        set terminals [expr {$model eq "npn13g2" ? [list [lindex $nodes 0] [lindex $nodes 2]] : [lrange $nodes 0 3]}]
        foreach node $terminals {
            if {$node ne "0" && $node ni $saved && $node ni $missing} {
                lappend missing $node
            }
        }
    }
    set missing
} -result {}

# worst case over a synthetic transient of the small deck
proc small_run {folder {order {}}} {
    set times {0.0 1e-9 2e-9 3e-9}
    set names {time v(vcc) v(p) v(n) v(nb) v(xdut.b) v(in) v(out) v(vdd)}
    set columns [list $times {1.8 1.8 1.8 1.8} {0.3 0.1 0.3 0.3} {0.3 0.3 0.2 0.3} \
        {0.6 0.6 0.6 1.4} {1.1 1.1 1.1 1.1} {0.0 1.2 0.0 0.0} {1.2 0.0 1.3 1.2} {1.2 1.2 1.2 1.2}]
    if {$order ne ""} {
        set names [list [lindex $names 0] {*}[lmap index $order {lindex $names $index}]]
        set columns [list [lindex $columns 0] {*}[lmap index $order {lindex $columns $index}]]
    }
    foreach run [meas::stress::runs] {
        rawgen::write [file join $folder $run] binary {Transient Analysis} 0 $names $columns
    }
}

# npn: vcc less p peaks at 1.7 V at 1 ns (xa), vcc less n at 1.6 V (xb)
# lv: xb.xm spans nb less 0, 1.4 V at 3 ns, xa.xm 1.4 V too, then xa.xm
# stays the first, logic: xp spans vdd less 0 with out at 1.3 V at 2 ns
test stress-2.1 {known worst Vce and terminal span} -body {
    small_run $small
    lassign [harness::post stress.tcl $small] code output errors
    list $code [harness::check_figures [harness::figures $output] {
        npn_vce_max_v 1.7
        lv_vmax_v 1.4
        logic_vmax_v 1.3
    } 1e-9] [string match {*worst npn: xdut.xa.xq*} $output] $errors
} -result {0 ok 1 {}}

test stress-2.2 {unequal peaks in both orders pick the larger} -body {
    set verdicts {}
    foreach values {{0.5 1.25 0.75} {0.75 1.25 0.5} {1.25 0.5 0.75}} {
        set plot [dict create plotname tran complex 0 variables {time v(c) v(e)} \
            data [list {0 1 2} $values {0.0 0.0 0.0}]]
        lappend verdicts [lindex [meas::stress::worst $plot {{q npn13g2 {c b e 0}}}] 0 1]
    }
    set verdicts
} -result {1.25 1.25 1.25}

test stress-2.3 {vectors in another order give the same figures} -body {
    set folder [harness::folder stress_order]
    small_deck $folder
    small_run $folder {8 7 6 5 4 3 2 1}
    lassign [harness::post stress.tcl $folder] code output
    list $code [harness::check_figures [harness::figures $output] {
        npn_vce_max_v 1.7
        lv_vmax_v 1.4
        logic_vmax_v 1.3
    } 1e-9]
} -result {0 ok}

# A jump of 0.3 V at 0.2 ps on c is not read; the later peak of 1.25 V is.
test stress-2.4 {a transient is read from 0.1 ns} -body {
    set plot [dict create plotname {Transient Analysis} complex 0 variables {time v(c) v(e)} \
        data [list {0 0.2e-12 0.1e-9 1e-9} {0.5 2.0 0.75 1.25} {0.0 0.0 0.0 0.0}]]
    lindex [meas::stress::worst $plot {{q npn13g2 {c b e 0}}}] 0 1
} -result 1.25

test stress-2.5 {an operating point is read whole} -body {
    set plot [dict create plotname {Operating Point} complex 0 variables {v(c) v(e)} \
        data [list {1.5} {0.25}]]
    lindex [meas::stress::worst $plot {{q npn13g2 {c b e 0}}}] 0 1
} -result 1.25

test stress-2.6 {a transient that ends before 0.1 ns is an error} -body {
    set plot [dict create plotname {Transient Analysis} complex 0 variables {time v(c) v(e)} \
        data [list {0 0.05e-9} {0.5 2.0} {0.0 0.0}]]
    meas::stress::worst $plot {{q npn13g2 {c b e 0}}}
} -returnCodes error -match glob -result {*ends before 0.1 ns*}

test stress-3.1 {one run missing: no figure, exit 1} -body {
    set folder [harness::folder stress_missing]
    small_deck $folder
    small_run $folder
    file delete [file join $folder stress_codes.raw]
    lassign [harness::post stress.tcl $folder] code output errors
    list $code [harness::figures $output] [string match *stress_codes.raw* $errors]
} -result {1 {} 1}

test stress-3.2 {a device node missing from a run: no figure, exit 1} -body {
    set folder [harness::folder stress_node]
    small_deck $folder
    small_run $folder {1 2 3 5 6 7 8}
    lassign [harness::post stress.tcl $folder] code output errors
    list $code [harness::figures $output] [string match {*no vector v(nb)*} $errors]
} -result {1 {} 1}

test stress-3.3 {a run cut short: no figure, exit 1} -body {
    set folder [harness::folder stress_cut]
    small_deck $folder
    small_run $folder
    set path [file join $folder stress_drive.raw]
    harness::truncated $path $path 0.8
    lassign [harness::post stress.tcl $folder] code output errors
    list $code [harness::figures $output] [string match *truncated* $errors]
} -result {1 {} 1}

cleanupTests
