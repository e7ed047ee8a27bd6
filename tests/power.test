# Time average and power.tcl, known answers

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]

set pi [expr {acos(-1.0)}]

test average-1.1 {a constant plus whole periods of a sine on uneven steps} -body {
    set times [rawgen::uneven_times 100e-9 0.1e-9]
    set values [lmap time $times {expr {2.5 + 0.8 * sin(2.0 * $pi * 0.1e9 * $time)}}]
    harness::near [meas::average $times $values 50e-9 100e-9] 2.5 1e-4
} -result ok

test average-1.2 {a ramp averages to its midpoint, the window cutting between samples} -body {
    set times {0.0 1.0 3.0 4.0 10.0}
    harness::near [meas::average $times [lmap time $times {expr {2.0 * $time}}] 0.5 8.5] 9.0 1e-12
} -result ok

test average-1.3 {a step late in the window weighs by its share} -body {
    harness::near [meas::average {0.0 3.0 3.0001 4.0} {1.0 1.0 5.0 5.0} 0.0 4.0] 1.99995 1e-9
} -result ok

test average-2.1 {a window outside the samples is an error} -body {
    meas::average {0.0 1.0 2.0} {1.0 1.0 1.0} 0.5 2.5
} -returnCodes error -match glob -result {*outside the samples*}

# 1.8 V at 36 mA and 1.2 V at 2 uA, with a ripple of whole periods
proc power_run {folder stop} {
    set times [rawgen::uneven_times $stop 0.1e-9]
    set ripple [lmap time $times {expr {1e-3 * sin(2.0 * $::pi * 0.2e9 * $time)}}]
    rawgen::write [file join $folder power.raw] binary {Transient Analysis} 0 \
        {time v(vcc) v(vdd_logic) i(vcc) i(vlog)} [list $times [lrepeat [llength $times] 1.8] \
        [lrepeat [llength $times] 1.2] [lmap value $ripple {expr {-36e-3 + $value}}] \
        [lrepeat [llength $times] -2e-6]]
}

test power-1.1 {known supply power and currents} -body {
    set folder [harness::folder power]
    power_run $folder 100e-9
    lassign [harness::post power.tcl $folder] code output errors
    list $code [harness::check_figures [harness::figures $output] {
        power_mw 64.8024
        vcc_ma 36.0
        logic_ua 2.0
    } 1e-3] $errors
} -result {0 ok {}}

test power-2.1 {a transient that stops early: no figure, exit 1} -body {
    set folder [harness::folder power_short]
    power_run $folder 80e-9
    lassign [harness::post power.tcl $folder] code output errors
    list $code [harness::figures $output] [string match {*outside the samples*} $errors]
} -result {1 {} 1}

test power-2.2 {the file missing: no figure, exit 1} -body {
    lassign [harness::post power.tcl [harness::folder power_missing]] code output errors
    list $code [harness::figures $output] [string match *power.raw* $errors]
} -result {1 {} 1}

cleanupTests
