# powerup.tcl: channel state at the end of a run, known answers

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
source [file join $::harness::meas powerup.tcl]

# final values of a correct channel in a state, VCC 1.8 V: a thru load
# drops 0.35 V, a split one 0.62 of that
proc good {state logic} {
    set final [dict create vcc 1.8 vdd_logic $logic]
    foreach name $::meas::powerup::outputs {
        set high [expr {$name in [dict get $::meas::powerup::states $state high]}]
        dict set final xch.$name [expr {$high ? $logic : 0.0}]
    }
    foreach cell {1 2 3} path [dict get $::meas::powerup::states $state paths] {
        dict set final xch.xcell$cell.gmain [expr {$path eq "off" ? 0.0 : 0.55}]
        set collector [dict get {thru 1.45 split 1.583 out 1.799 off 1.799} $path]
        dict set final xch.xcell$cell.ctp $collector
        dict set final xch.xcell$cell.ctn $collector
    }
    return $final
}

# A run folder with one run, 4 us long unless told: the supply that comes
# first reaches its final value at 1 us, the other at 2 us (vdd_logic
# stays at 0 V with the logic supply off), and every other node holds its
# final value from 1 us on.
proc folder_with {name order final {stop 4e-6}} {
    set folder [harness::folder $name]
    set names [list vcc vdd_logic {*}[lmap name $::meas::powerup::outputs {string cat xch. $name}]]
    foreach cell {1 2 3} {
        lappend names xch.xcell$cell.gmain xch.xcell$cell.ctp xch.xcell$cell.ctn
    }
    set time [list 0.0 1e-6 2e-6 $stop]
    set columns [list $time]
    foreach name $names {
        set value [dict get $final $name]
        if {($name eq "vcc" && $order eq "logic_first") || ($name eq "vdd_logic" && $order ne "logic_first")} {
            lappend columns [list 0.0 0.0 $value $value]
        } else {
            lappend columns [list 0.0 $value $value $value]
        }
    }
    rawgen::write [file join $folder powerup.raw] binary {Transient Analysis} 0 \
        [linsert [lmap name $names {string cat v( $name )}] 0 time] $columns
    return $folder
}

test powerup-1.1 {every state as expected reads zero errors in each order} -body {
    set result {}
    foreach order {vcc_first logic_first logic_off} logic {1.2 1.2 0.0} expected {3 3 0} {
        set folder [folder_with powerup_good_$order $order [good $expected $logic]]
        lassign [harness::post powerup.tcl $folder] code output errors
        lappend result [list $code [harness::figures $output] [string match "*$order, state $expected: every state as expected*" $output] $errors]
    }
    set result
} -result {{0 {state_errors 0} 1 {}} {0 {state_errors 0} 1 {}} {0 {state_errors 0} 1 {}}}

test powerup-1.2 {cell 2 left on with the logic supply off is one error} -body {
    set off [good 0 0.0]
    dict set off xch.xcell2.gmain 0.55
    set folder [folder_with powerup_cell2 logic_off $off]
    lassign [harness::post powerup.tcl $folder] code output
    list $code [harness::figures $output] [string match {*cell 2 tail gate at 0.550 V, expected off*} $output]
} -result {0 {state_errors 1} 1}

# Seven outputs low that state 3 wants high, cell 1 on out without thru
# load (two sides), cell 2 off where it should split (its tail, and each
# side against cell 1's missing thru drop), cell 3 off: 13 failed checks
test powerup-1.3 {state 0 latched after VCC first fails thirteen checks} -body {
    set folder [folder_with powerup_stuck vcc_first [good 0 1.2]]
    lassign [harness::post powerup.tcl $folder] code output
    list $code [harness::figures $output]
} -result {0 {state_errors 13}}

test powerup-1.4 {each logic output high or low against state 3, one at a time} -body {
    set result {}
    foreach name $::meas::powerup::outputs {
        set final [good 3 1.2]
        set wrong [expr {[dict get $final xch.$name] > 0.6 ? 0.9 : 0.25}]
        dict set final xch.$name $wrong
        lappend result [llength [meas::powerup::check $final 3 1]]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1}

test powerup-1.5 {one side of cell 2 thru or unloaded, p or n, is caught either way} -body {
    set result {}
    foreach side {ctp ctn} {
        foreach collector {1.45 1.799} {
            set final [good 3 1.2]
            dict set final xch.xcell2.$side $collector
            lappend result [llength [meas::powerup::check $final 3 1]]
        }
    }
    set result
} -result {1 1 1 1}

# The split drop against cell 1's 0.35 V, just inside and just outside each bound.
test powerup-1.6 {the split share is held between its bounds} -body {
    set result {}
    foreach share [list [expr {$meas::powerup::split_low - 0.01}] [expr {$meas::powerup::split_low + 0.01}] \
            [expr {$meas::powerup::split_high - 0.01}] [expr {$meas::powerup::split_high + 0.01}]] {
        set final [good 3 1.2]
        dict set final xch.xcell2.ctp [expr {1.8 - $share * 0.35}]
        dict set final xch.xcell2.ctn [expr {1.8 - $share * 0.35}]
        lappend result [llength [meas::powerup::check $final 3 1]]
    }
    set result
} -result {2 0 0 2}

test powerup-1.7 {a split cell with no thru cell to compare is an error} -body {
    meas::powerup::check [good 1 1.2] 1 1
} -returnCodes error -match glob -result {*state 1 has a split cell and no thru cell*}

test powerup-1.8 {the order is read from the ramps} -body {
    set time {0.0 1e-6 2e-6 4e-6}
    list [meas::powerup::order $time {0.0 1.8 1.8 1.8} {0.0 0.0 1.2 1.2}] \
        [meas::powerup::order $time {0.0 0.0 1.8 1.8} {0.0 1.2 1.2 1.2}] \
        [meas::powerup::order $time {0.0 1.8 1.8 1.8} {0.0 0.0 0.0 0.0}]
} -result {vcc_first logic_first logic_off}

# an unpowered output floats a little on the leakage of the gates it drives
test powerup-1.9 {a low output reads low under 0.2 V and fails over it} -body {
    set result {}
    foreach value {0.15 0.25} {
        set final [good 0 0.0]
        dict set final xch.gm3 $value
        lappend result [llength [meas::powerup::check $final 0 0]]
    }
    set result
} -result {0 1}

test powerup-2.1 {a run that stops early: no figure, exit 1} -body {
    set folder [folder_with powerup_short vcc_first [good 3 1.2] 3e-6]
    lassign [harness::post powerup.tcl $folder] code output errors
    list $code [harness::figures $output] [string match {*ends at*} $errors]
} -result {1 {} 1}

test powerup-2.2 {the run's raw file missing: no figure, exit 1} -body {
    set folder [folder_with powerup_missing vcc_first [good 3 1.2]]
    file delete [file join $folder powerup.raw]
    lassign [harness::post powerup.tcl $folder] code output errors
    list $code [harness::figures $output] [string match *powerup.raw* $errors]
} -result {1 {} 1}

test powerup-2.3 {a logic output or cell net missing, or the file cut short: no figure, exit 1} -body {
    set result {}
    foreach {edit pattern} {gm4 {*no plot holds*xch.gm4*} xch.xcell2.ctn {*no plot holds*xch.xcell2.ctn*} cut *truncated*} {
        set folder [folder_with powerup_garbled vcc_first [good 3 1.2]]
        set path [file join $folder powerup.raw]
        if {$edit eq "cut"} {
            harness::truncated $path $path 0.7
        } else {
            harness::edited $path $path "\tv([expr {$edit eq "gm4" ? "xch.gm4" : $edit}])\t" "\tv(other)\t"
        }
        lassign [harness::post powerup.tcl $folder] code output errors
        lappend result [list $code [harness::figures $output] [string match $pattern $errors]]
    }
    set result
} -result {{1 {} 1} {1 {} 1} {1 {} 1}}

cleanupTests
