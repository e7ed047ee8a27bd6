# drift.tcl: spread of the 30 GHz delay over nine supply and temperature points

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]

# spread 0.8 ps, from point 1 (-0.3) to point 3 (+0.5)
set offsets {0.1 -0.3 0.2 0.5 0.0 0.25 -0.1 0.4 0.05}

test drift-1.1 {known spread of nine points} -body {
    set folder [harness::folder drift]
    benchgen::drift $folder $offsets
    lassign [harness::post drift.tcl $folder] code output errors
    list $code [harness::check_figures [harness::figures $output] {mid_delay_shift_ps 0.8} 1e-6] \
        [harness::stray $output] $errors
} -result {0 ok {} {}}

test drift-1.2 {the same points in reverse order} -body {
    set folder [harness::folder drift_reverse]
    benchgen::drift $folder [lreverse $offsets]
    lassign [harness::post drift.tcl $folder] code output
    list $code [harness::check_figures [harness::figures $output] {mid_delay_shift_ps 0.8} 1e-6]
} -result {0 ok}

test drift-2.1 {one point missing: no figure, exit 1} -body {
    set folder [harness::folder drift_missing]
    benchgen::drift $folder $offsets
    file delete [file join $folder drift_p6.raw]
    lassign [harness::post drift.tcl $folder] code output errors
    list $code [harness::figures $output] [string match *drift_p6.raw* $errors]
} -result {1 {} 1}

test drift-2.2 {eight points written: no figure, exit 1} -body {
    set folder [harness::folder drift_eight]
    benchgen::drift $folder [lrange $offsets 0 7]
    lassign [harness::post drift.tcl $folder] code output errors
    list $code [harness::figures $output] [string match *drift_p8.raw* $errors]
} -result {1 {} 1}

test drift-2.3 {one point on the wide grid: no figure, exit 1} -body {
    set folder [harness::folder drift_grid]
    benchgen::drift $folder $offsets
    set frequencies [rawgen::grid 20e9 40e9 0.25e9]
    rawgen::write [file join $folder drift_p0.raw] binary {AC Analysis} 1 {frequency s21} \
        [list $frequencies [rawgen::response $frequencies 30e-12 0.0 30e9 -2.0]]
    lassign [harness::post drift.tcl $folder] code output errors
    list $code [harness::figures $output] [string match {*81 frequency points, expected 9*} $errors]
} -result {1 {} 1}

test drift-2.4 {one point cut short: no figure, exit 1} -body {
    set folder [harness::folder drift_cut]
    benchgen::drift $folder $offsets
    set path [file join $folder drift_p4.raw]
    harness::truncated $path $path 0.5
    lassign [harness::post drift.tcl $folder] code output errors
    list $code [harness::figures $output] [string match *truncated* $errors]
} -result {1 {} 1}

test drift-2.5 {a point left from an earlier run: no figure, exit 1} -body {
    set folder [harness::folder drift_stale]
    benchgen::drift $folder $offsets
    close [open [file join $folder run.sp] w]
    set now [clock seconds]
    foreach point {0 1 2 3 4 5 6 7 8} {
        file mtime [file join $folder drift_p$point.raw] $now
    }
    file mtime [file join $folder drift_p2.raw] [expr {$now - 3600}]
    lassign [harness::post drift.tcl $folder] code output errors
    list $code [harness::figures $output] [string match {*drift_p2.raw is older than run.sp*} $errors]
} -result {1 {} 1}

test drift-2.6 {points written after the deck are measured} -body {
    set folder [harness::folder drift_fresh]
    benchgen::drift $folder $offsets
    close [open [file join $folder run.sp] w]
    file mtime [file join $folder run.sp] [expr {[clock seconds] - 3600}]
    lassign [harness::post drift.tcl $folder] code output
    list $code [harness::check_figures [harness::figures $output] {mid_delay_shift_ps 0.8} 1e-6]
} -result {0 ok}

cleanupTests
