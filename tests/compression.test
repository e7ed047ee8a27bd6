# Input power at 1 dB compression

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]

# gain falls 1 dB below 10 dB between -8 dBm (9.4 dB) and -5 dBm (8.6 dB), at -6.5 dBm
set powers {-20.0 -17.0 -14.0 -11.0 -8.0 -5.0 -2.0 1.0}
set gains {10.0 10.0 9.9 9.7 9.4 8.6 7.6 6.5}

test compression-1.1 {known gain curve} -body {
    harness::near [meas::compression $powers $gains] -6.5 1e-9
} -result ok

test compression-1.2 {steps given from the highest power down} -body {
    harness::near [meas::compression [lreverse $powers] [lreverse $gains]] -6.5 1e-9
} -result ok

test compression-1.3 {steps given in a shuffled order} -body {
    set order {3 7 0 5 1 6 2 4}
    set p {}
    set g {}
    foreach index $order {
        lappend p [lindex $powers $index]
        lappend g [lindex $gains $index]
    }
    harness::near [meas::compression $p $g] -6.5 1e-9
} -result ok

test compression-1.4 {small-signal gain is the gain at the lowest power, not the largest} -body {
    # expansion first: 1 dB below 10 dB is reached between -5 and -2 dBm
    harness::near [meas::compression $powers {10.0 10.3 10.5 10.2 9.6 9.2 8.6 7.0}] \
        [expr {-5.0 + 3.0 * 0.2 / 0.6}] 1e-9
} -result ok

test compression-1.5 {the first crossing counts} -body {
    harness::near [meas::compression {0.0 1.0 2.0 3.0} {5.0 3.5 5.0 3.0}] \
        [expr {0.0 + 1.0 / 1.5}] 1e-9
} -result ok

test compression-1.6 {a crossing exactly on a step} -body {
    harness::near [meas::compression {0.0 2.0 4.0} {5.0 4.5 4.0}] 4.0 1e-9
} -result ok

test compression-2.1 {no compression in the sweep} -body {
    meas::compression {0.0 2.0 4.0 6.0} {5.0 4.9 4.6 4.2}
} -returnCodes error -match glob -result {*never falls*}

test compression-2.2 {a power twice} -body {
    meas::compression {0.0 2.0 2.0 6.0} {5.0 4.9 4.6 3.0}
} -returnCodes error -match glob -result {*does not increase*}

test compression-2.3 {one step} -body {
    meas::compression {0.0} {5.0}
} -returnCodes error -match glob -result {*at least two steps*}

test compression-2.4 {a NaN gain} -body {
    meas::compression {0.0 2.0 4.0} {5.0 NaN 3.0}
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
