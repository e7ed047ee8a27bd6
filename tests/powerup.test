# powerup.tcl: channel state at the end of a run, known answers

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
source [file join $::harness::meas powerup.tcl]

# final values of a correct channel at a code, VCC 1.8 V
proc good {code logic} {
    set final [dict create vcc 1.8 vdd_logic $logic xch.h1 0.0 xch.h2 0.0]
    if {$code >= 1} {dict set final xch.h1 $logic}
    if {$code >= 2} {dict set final xch.h2 $logic}
    set paths [dict get $::meas::powerup::paths $code]
    foreach cell {1 2 3} path $paths {
        dict set final xch.xcell$cell.gmain [expr {$path eq "off" ? 0.0 : 0.55}]
        set collector [expr {$path eq "thru" ? 1.45 : 1.799}]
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
    set names {vcc vdd_logic xch.h1 xch.h2}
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
    foreach order {vcc_first logic_first logic_off} logic {1.2 1.2 0.0} expected {2 2 0} {
        set folder [folder_with powerup_good_$order $order [good $expected $logic]]
        lassign [harness::post powerup.tcl $folder] code output errors
        lappend result [list $code [harness::figures $output] [string match "*$order, code $expected: every state as expected*" $output] $errors]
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

# h1 and h2 low, cell 1 on out without thru load, cell 2 off with neither
# tail nor thru load, cell 3 off: six failed checks
test powerup-1.3 {code 0 latched after VCC first fails six checks} -body {
    set folder [folder_with powerup_stuck vcc_first [good 0 1.2]]
    lassign [harness::post powerup.tcl $folder] code output
    list $code [harness::figures $output]
} -result {0 {state_errors 6}}

test powerup-1.4 {one thru side unloaded, p or n, is caught either way} -body {
    set result {}
    foreach side {ctp ctn} {
        set final [good 2 1.2]
        dict set final xch.xcell1.$side 1.799
        lappend result [llength [meas::powerup::check $final 2 1]]
    }
    set result
} -result {1 1}

test powerup-1.5 {the order is read from the ramps} -body {
    set time {0.0 1e-6 2e-6 4e-6}
    list [meas::powerup::order $time {0.0 1.8 1.8 1.8} {0.0 0.0 1.2 1.2}] \
        [meas::powerup::order $time {0.0 0.0 1.8 1.8} {0.0 1.2 1.2 1.2}] \
        [meas::powerup::order $time {0.0 1.8 1.8 1.8} {0.0 0.0 0.0 0.0}]
} -result {vcc_first logic_first logic_off}

test powerup-2.1 {a run that stops early: no figure, exit 1} -body {
    set folder [folder_with powerup_short vcc_first [good 2 1.2] 3e-6]
    lassign [harness::post powerup.tcl $folder] code output errors
    list $code [harness::figures $output] [string match {*ends at*} $errors]
} -result {1 {} 1}

test powerup-2.2 {the run's raw file missing: no figure, exit 1} -body {
    set folder [folder_with powerup_missing vcc_first [good 2 1.2]]
    file delete [file join $folder powerup.raw]
    lassign [harness::post powerup.tcl $folder] code output errors
    list $code [harness::figures $output] [string match *powerup.raw* $errors]
} -result {1 {} 1}

cleanupTests
