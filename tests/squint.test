# Phase delay and the squint of a 45 deg two-channel beam, known answers

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
source [file join $::harness::meas squint.tcl]

set band [rawgen::grid 20e9 40e9 0.25e9]

# unit response with a constant phase offset (rad) on top of a pure delay
proc lagging {frequencies delay {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set result {}
    foreach frequency $frequencies {
        set phase [expr {$offset - 2.0 * $pi * $frequency * $delay}]
        lappend result [list [expr {cos($phase)}] [expr {sin($phase)}]]
    }
    return $result
}

proc curve_at {frequencies curve frequency} {
    expr {1e12 * [meas::interpolate $frequencies $curve $frequency]}
}

# 3.75 mm * sin(45 deg) / c
test squint-1.1 {a 45 deg beam needs 8.84495 ps} -body {
    harness::near [expr {1e12 * [meas::array::target]}] 8.844954 1e-6
} -result ok

test squint-1.2 {pure delays read their difference, lag positive} -body {
    set curve [meas::array::phase_delay $band [lagging $band 10e-12] [lagging $band 1e-12] 30e9 9e-12]
    list [harness::near_all [lmap value $curve {expr {1e12 * $value}}] [lrepeat 81 9.0] 1e-9] \
        [curve_at $band [meas::array::phase_delay $band [lagging $band 1e-12] [lagging $band 10e-12] 30e9 -9e-12] \
            30e9]
} -result {ok -9.0}

test squint-1.3 {40 ps turns the phase past pi, read on the anchor's turn} -body {
    set curve [meas::array::phase_delay $band [lagging $band 45e-12] [lagging $band 5e-12] 30e9 39e-12]
    harness::near_all [lmap value $curve {expr {1e12 * $value}}] [lrepeat 81 40.0] 1e-9
} -result ok

test squint-1.4 {a 5 deg phase lead reads delay less 0.694 ps at 20 GHz} -body {
    set lead [expr {5.0 * acos(-1.0) / 180.0}]
    set curve [meas::array::phase_delay $band [lagging $band 10e-12 $lead] [lagging $band 0.0] 30e9 10e-12]
    list [harness::near [curve_at $band $curve 20e9] [expr {10.0 - 0.694444}] 1e-5] \
        [harness::near [curve_at $band $curve 40e9] [expr {10.0 - 0.347222}] 1e-5]
} -result {ok ok}

# With 5 deg of lead and 8.84495 ps at 30 GHz the phase delay is 8.61347 ps
# at 20 GHz, asin(0.688615) = 43.5195 deg, so the beam moves by 1.4805 deg.
test squint-2.1 {5 deg of lead squints a 45 deg beam by 1.4805 deg} -body {
    set lead [expr {5.0 * acos(-1.0) / 180.0}]
    set delay [expr {[meas::array::target] + $lead / (2.0 * acos(-1.0) * 30e9)}]
    set curve [meas::array::phase_delay $band [lagging $band $delay $lead] [lagging $band 0.0] 30e9 $delay]
    harness::near [meas::array::squint $band $curve 30e9] 1.480526 1e-5
} -result ok

test squint-2.2 {a pure delay does not squint} -body {
    set curve [meas::array::phase_delay $band [lagging $band 8e-12] [lagging $band 0.0] 30e9 8e-12]
    harness::near [meas::array::squint $band $curve 30e9] 0.0 1e-9
} -result ok

test squint-2.3 {beyond end-fire is an error} -body {
    meas::array::angles {13e-12}
} -returnCodes error -match glob -result {*beyond end-fire*}

test squint-3.1 {steering weights the two neighbouring steps} -body {
    # 8 ps and 9.5 ps flat: the target sits 0.56330 of the way
    set curves [list [lrepeat 81 8e-12] [lrepeat 81 9.5e-12] [lrepeat 81 11e-12]]
    set found [meas::array::steered $band $curves 30e9 [meas::array::target]]
    list [llength $found] [harness::near [curve_at $band [lindex $found 0] 25e9] 8.844954 1e-6]
} -result {1 ok}

test squint-3.2 {both crossings of a curve that turns back, in either order} -body {
    set up [list [lrepeat 81 8e-12] [lrepeat 81 9.5e-12] [lrepeat 81 8.5e-12]]
    set down [lreverse $up]
    list [llength [meas::array::steered $band $up 30e9 [meas::array::target]]] \
        [llength [meas::array::steered $band $down 30e9 [meas::array::target]]]
} -result {2 2}

test squint-3.3 {a code that never reaches the target gives no curve} -body {
    meas::array::steered $band [list [lrepeat 81 2e-12] [lrepeat 81 5e-12]] 30e9 [meas::array::target]
} -result {}

test squint-4.1 {mismatched lengths are an error} -body {
    meas::array::phase_delay $band [lrange [lagging $band 1e-12] 1 end] [lagging $band 0.0] 30e9 1e-12
} -returnCodes error -match glob -result {*one value and one reference*}

cleanupTests
