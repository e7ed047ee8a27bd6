# Single-frequency DFT over whole periods on non-uniform steps

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]

set pi [expr {acos(-1.0)}]

# amplitude cos(omega t + phase) at f0, a second harmonic and an offset
proc wave {times f0 amplitude phase} {
    global pi
    set result {}
    foreach time $times {
        set angle [expr {2.0 * $pi * $f0 * $time}]
        lappend result [expr {$amplitude * cos($angle + $phase) + 0.3 * cos(2.0 * $angle) + 0.1}]
    }
    return $result
}

proc polar {value} {
    lassign $value re im
    list [expr {hypot($re, $im)}] [expr {atan2($im, $re)}]
}

# ends 0.537 ns, so the window of 13 periods starts between samples
set times [rawgen::uneven_times 0.537e-9 0.4e-12]

test dft-1.1 {amplitude and phase of a known sine on uneven steps} -body {
    harness::near_all [polar [meas::dft $times [wave $times 30e9 0.7 0.4] 30e9 0.1e-9]] {0.7 0.4} 2e-4
} -result ok

test dft-1.2 {a sine returns its peak, not its rms or half of it} -body {
    harness::near [meas::magnitude [meas::dft $times [wave $times 30e9 2.0 -1.0] 30e9 0.1e-9]] 2.0 5e-4
} -result ok

test dft-1.3 {a signal at another harmonic is rejected} -body {
    harness::near [meas::magnitude [meas::dft $times [wave $times 30e9 0.0 0.0] 30e9 0.1e-9]] 0.0 2e-4
} -result ok

test dft-1.4 {a window starting exactly on a sample} -body {
    set even {}
    for {set index 0} {$index <= 400} {incr index} {
        lappend even [expr {$index * 1e-12}]
    }
    # 0.4 ns is 12 whole periods, so the window starts on the first sample
    harness::near_all [polar [meas::dft $even [wave $even 30e9 1.5 1.2] 30e9 0.0]] {1.5 1.2} 5e-4
} -result ok

test dft-1.5 {the window ends at the last sample} -body {
    # the sine is there only in the last 10 periods
    set values {}
    foreach time $times {
        if {$time < 0.537e-9 - 10.0 / 30e9} {
            lappend values 0.0
        } else {
            lappend values [expr {cos(2.0 * $pi * 30e9 * $time)}]
        }
    }
    set ten [meas::magnitude [meas::dft $times $values 30e9 [expr {0.537e-9 - 10.0 / 30e9}]]]
    set all [meas::magnitude [meas::dft $times $values 30e9 0.1e-9]]
    harness::near_all [list $ten $all] [list 1.0 [expr {10.0 / 13.0}]] 2e-3
} -result ok

test dft-2.1 {too few periods} -body {
    meas::dft $times [wave $times 30e9 1.0 0.0] 30e9 0.2e-9 11
} -returnCodes error -match glob -result {*only 10 whole periods*}

test dft-2.2 {time running backwards} -body {
    meas::dft {0.0 1e-12 0.5e-12 2e-12} {0.0 1.0 0.0 -1.0} 30e9 0.0
} -returnCodes error -match glob -result {*backwards*}

test dft-2.3 {a NaN sample} -body {
    meas::dft {0.0 1e-11 2e-11 3e-11 4e-11} {0.0 1.0 NaN -1.0 0.0} 30e9 0.0
} -returnCodes error -match glob -result {*not a finite number*}

test dft-3.1 {real ngspice transient of the RC: output over input at 30 GHz} -body {
    set path [file join [harness::ngspice_cases] tran_binary.raw]
    set plot [meas::raw::plot $path [meas::raw::read $path] {time v(rc_in) v(rc_out)} real]
    set times [meas::raw::scale $plot]
    set input [meas::dft $times [meas::raw::vector $plot v(rc_in)] 30e9 0.2e-9 10]
    set output [meas::dft $times [meas::raw::vector $plot v(rc_out)] 30e9 0.2e-9 10]
    lassign [polar $input] input_magnitude input_phase
    lassign [polar $output] output_magnitude output_phase
    set x [expr {2.0 * $pi * 30e9 * 5e-12}]
    harness::near_all [list $input_magnitude [expr {$output_magnitude / $input_magnitude}] \
        [expr {$output_phase - $input_phase}]] \
        [list 1.0 [expr {1.0 / sqrt(1.0 + $x * $x)}] [expr {-atan($x)}]] 2e-3
} -result ok

cleanupTests
