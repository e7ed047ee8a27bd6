# Group delay from phase: sign, wrapping, end points, interpolation, band spread

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]

set pi [expr {acos(-1.0)}]

proc ramp {frequencies delay {phase0 0.0}} {
    global pi
    set result {}
    foreach frequency $frequencies {
        set phase [expr {$phase0 - 2.0 * $pi * $frequency * $delay}]
        lappend result [list [expr {cos($phase)}] [expr {sin($phase)}]]
    }
    return $result
}

# phase of exp(-j omega delay), folded into (-pi, pi]
proc wrapped_ramp {frequencies delay {phase0 0.0}} {
    global pi
    set result {}
    foreach frequency $frequencies {
        set phase [expr {$phase0 - 2.0 * $pi * $frequency * $delay}]
        set phase [expr {$phase - 2.0 * $pi * ceil(($phase - $pi) / (2.0 * $pi))}]
        lappend result $phase
    }
    return $result
}

proc scaled {values factor} {
    set result {}
    foreach value $values {
        lappend result [expr {$value * $factor}]
    }
    return $result
}

set band [rawgen::grid 20e9 40e9 0.25e9]
set wide [rawgen::grid 20e9 1000e9 0.5e9]

# pure delay
test delay-1.1 {4 ps ramp reads +4 ps at every point} -body {
    harness::near_all [scaled [meas::group_delay $band [ramp $band 4e-12]] 1e12] \
        [lrepeat [llength $band] 4.0] 1e-9
} -result ok

test delay-1.2 {sign-flipped ramp reads -4 ps} -body {
    harness::near_all [scaled [meas::group_delay $band [ramp $band -4e-12]] 1e12] \
        [lrepeat [llength $band] -4.0] 1e-9
} -result ok

test delay-1.3 {phase wrapped to (-pi, pi] over 20 to 1000 GHz reads +4 ps} -body {
    set phases [wrapped_ramp $wide 4e-12 2.5]
    set folded 0
    foreach phase $phases {
        if {$phase <= -$pi || $phase > $pi} {
            error "phase $phase not wrapped"
        }
    }
    for {set index 1} {$index < [llength $phases]} {incr index} {
        if {[lindex $phases $index] > [lindex $phases [expr {$index - 1}]]} {
            incr folded
        }
    }
    if {$folded < 3} {
        error "only $folded wraps in the case"
    }
    harness::near_all [scaled [meas::group_delay_phase $wide $phases] 1e12] \
        [lrepeat [llength $wide] 4.0] 1e-9
} -result ok

test delay-1.4 {wrapped sign-flipped ramp reads -4 ps} -body {
    harness::near_all [scaled [meas::group_delay_phase $wide [wrapped_ramp $wide -4e-12 -1.0]] 1e12] \
        [lrepeat [llength $wide] -4.0] 1e-9
} -result ok

test delay-1.5 {complex values wrapping inside the band read +30 ps} -body {
    # 30 ps from 20 to 40 GHz turns the phase through 3.8 rad
    harness::near [expr {1e12 * [meas::interpolate $band [meas::group_delay $band [ramp $band 30e-12 3.0]] 30e9]}] \
        30.0 1e-9
} -result ok

test delay-1.6 {unwrap removes each jump of 2 pi} -body {
    harness::near_all [meas::unwrap [list 3.0 -3.0 3.1 -3.1 -2.9]] \
        [list 3.0 [expr {2 * $pi - 3.0}] 3.1 [expr {2 * $pi - 3.1}] [expr {2 * $pi - 2.9}]] 1e-12
} -result ok

# end points
test delay-2.1 {linear delay slope: exact inside, one-sided at both ends} -body {
    # delay 10 ps + 0.02 ps/GHz (f - 30 GHz)
    set tau [scaled [meas::group_delay $band [rawgen::response $band 10e-12 2e-23 30e9 0.0]] 1e12]
    set expected {}
    foreach frequency $band {
        lappend expected [expr {10.0 + 0.02 * ($frequency - 30e9) / 1e9}]
    }
    # the end points see the slope half a step inside the band
    lset expected 0 [expr {10.0 + 0.02 * (20.125 - 30.0)}]
    lset expected end [expr {10.0 + 0.02 * (39.875 - 30.0)}]
    harness::near_all $tau $expected 1e-9
} -result ok

test delay-2.2 {non-uniform grid} -body {
    set frequencies {20e9 20.5e9 21e9 22e9 22.25e9 24e9}
    harness::near_all [scaled [meas::group_delay $frequencies [ramp $frequencies 4e-12]] 1e12] \
        [lrepeat 6 4.0] 1e-9
} -result ok

test delay-2.3 {a single point has no group delay} -body {
    meas::group_delay {30e9} {{1.0 0.0}}
} -returnCodes error -match glob -result {*at least two points*}

test delay-2.4 {frequencies must increase} -body {
    meas::group_delay {20e9 30e9 30e9} [ramp {20e9 30e9 30e9} 4e-12]
} -returnCodes error -match glob -result {*does not increase*}

test delay-2.5 {a zero value has no phase} -body {
    meas::group_delay {20e9 30e9 40e9} {{1.0 0.0} {0.0 0.0} {1.0 0.0}}
} -returnCodes error -match glob -result {*no phase*}

# interpolation and band spread
test delay-3.1 {interpolation on and between grid points} -body {
    set xs {1.0 2.0 4.0}
    set ys {10.0 20.0 0.0}
    harness::near_all [list [meas::interpolate $xs $ys 1.0] [meas::interpolate $xs $ys 1.5] \
        [meas::interpolate $xs $ys 2.0] [meas::interpolate $xs $ys 3.5] [meas::interpolate $xs $ys 4.0]] \
        {10.0 15.0 20.0 5.0 0.0} 1e-12
} -result ok

test delay-3.2 {no extrapolation} -body {
    meas::interpolate {1.0 2.0} {0.0 1.0} 2.5
} -returnCodes error -match glob -result {*outside*}

test delay-3.3 {band spread over 20 to 40 and 25 to 35 GHz} -body {
    set tau [meas::group_delay $band [rawgen::response $band 10e-12 -5e-23 30e9 0.0]]
    harness::near_all [list [expr {1e12 * [meas::band_spread $band $tau 20e9 40e9]}] \
        [expr {1e12 * [meas::band_spread $band $tau 25e9 35e9]}]] \
        [list [expr {0.05 * 19.75}] [expr {0.05 * 10.0}]] 1e-9
} -result ok

test delay-3.4 {band spread needs two points in the band} -body {
    meas::band_spread {20e9 30e9 40e9} {1.0 2.0 3.0} 31e9 39e9
} -returnCodes error -match glob -result {*fewer than two points*}

test delay-4.1 {real ngspice line of 4 ps reads +4 ps, ASCII and binary} -body {
    set folder [harness::ngspice_cases]
    set result {}
    foreach name {ac_ascii.raw ac_binary.raw} {
        set path [file join $folder $name]
        set plot [meas::raw::plot $path [meas::raw::read $path] {frequency h_line} complex]
        set frequencies [meas::raw::scale $plot]
        set tau [meas::group_delay $frequencies [meas::raw::vector $plot h_line]]
        lappend result [harness::near_all [scaled $tau 1e12] [lrepeat 81 4.0] 1e-6]
    }
    set result
} -result {ok ok}

test delay-4.2 {real ngspice RC of 5 ps reads RC / (1 + (omega RC)^2) at 30 GHz} -body {
    set path [file join [harness::ngspice_cases] ac_binary.raw]
    set plot [meas::raw::plot $path [meas::raw::read $path] {frequency h_rc} complex]
    set frequencies [meas::raw::scale $plot]
    set tau [meas::group_delay $frequencies [meas::raw::vector $plot h_rc]]
    set x [expr {2.0 * $pi * 30e9 * 5e-12}]
    harness::near [expr {1e12 * [meas::interpolate $frequencies $tau 30e9]}] \
        [expr {5.0 / (1.0 + $x * $x)}] 2e-3
} -result ok

cleanupTests
