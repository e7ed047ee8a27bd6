# p1db.tcl on synthetic transient steps with a known compression point

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]

# 1 dB below 10 dB between -8 dBm (9.4 dB) and -5 dBm (8.6 dB), at -6.5 dBm
set powers {-20.0 -17.0 -14.0 -11.0 -8.0 -5.0 -2.0 1.0}
set gains {10.0 10.0 9.9 9.7 9.4 8.6 7.6 6.5}

set complete [harness::folder p1db]
benchgen::p1db $complete $powers $gains

test p1db-1.1 {known compression point and small-signal gain} -body {
    lassign [harness::post p1db.tcl $complete] code output errors
    list $code [harness::check_figures [harness::figures $output] {ip1db_dbm -6.5 gain_ss_db 10.0} 2e-3] \
        [harness::stray $output] $errors
} -result {0 ok {} {}}

test p1db-1.2 {power and gain of each step in the diagnostics} -body {
    lassign [harness::post p1db.tcl $complete] code output
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^# step (\d+): (\S+) dBm available, gain (\S+) dB$} $line -> step power gain]} {
            lappend found [harness::near $power [lindex $powers $step] 2e-3] \
                [harness::near $gain [lindex $gains $step] 2e-3]
        }
    }
    list [llength $found] [lsort -unique $found]
} -result {16 ok}

test p1db-2.1 {nine periods after the settling time: no figure, exit 1} -body {
    set folder [harness::folder p1db_short]
    benchgen::p1db $folder $powers $gains 0.5e-9
    lassign [harness::post p1db.tcl $folder] code output errors
    list $code [harness::figures $output] [string match {*only 9 whole periods*} $errors]
} -result {1 {} 1}

test p1db-2.2 {a step missing from the numbering: no figure, exit 1} -body {
    set folder [harness::folder p1db_gap]
    benchgen::p1db $folder $powers $gains
    file delete [file join $folder p1db_3.raw]
    lassign [harness::post p1db.tcl $folder] code output errors
    list $code [harness::figures $output] [string match {*without gaps*} $errors]
} -result {1 {} 1}

test p1db-2.3 {three steps: no figure, exit 1} -body {
    set folder [harness::folder p1db_three]
    benchgen::p1db $folder {-10.0 -5.0 0.0} {10.0 9.5 8.0}
    lassign [harness::post p1db.tcl $folder] code output errors
    list $code [harness::figures $output] [string match {*need at least 4*} $errors]
} -result {1 {} 1}

test p1db-2.4 {no compression in the sweep: no figure, exit 1} -body {
    set folder [harness::folder p1db_linear]
    benchgen::p1db $folder {-20.0 -15.0 -10.0 -5.0} {10.0 10.0 9.8 9.3}
    lassign [harness::post p1db.tcl $folder] code output errors
    list $code [harness::figures $output] [string match {*never falls*} $errors]
} -result {1 {} 1}

test p1db-2.5 {a step cut short: no figure, exit 1} -body {
    set folder [harness::folder p1db_cut]
    benchgen::p1db $folder $powers $gains
    set path [file join $folder p1db_5.raw]
    harness::truncated $path $path 0.95
    lassign [harness::post p1db.tcl $folder] code output errors
    list $code [harness::figures $output] [string match *truncated* $errors]
} -result {1 {} 1}

test p1db-2.6 {a badly numbered step: no figure, exit 1} -body {
    set folder [harness::folder p1db_name]
    benchgen::p1db $folder $powers $gains
    file copy [file join $folder p1db_1.raw] [file join $folder p1db_01.raw]
    lassign [harness::post p1db.tcl $folder] code output errors
    list $code [harness::figures $output] [string match *p1db_01.raw* $errors]
} -result {1 {} 1}

test p1db-2.7 {no output vector: no figure, exit 1} -body {
    set folder [harness::folder p1db_vector]
    benchgen::p1db $folder $powers $gains
    set times [rawgen::uneven_times 0.6e-9 0.4e-12]
    rawgen::write [file join $folder p1db_0.raw] binary {Transient Analysis} 0 \
        {time vsrc v(out)} [list $times [lrepeat [llength $times] 0.1] [lrepeat [llength $times] 0.1]]
    lassign [harness::post p1db.tcl $folder] code output errors
    list $code [harness::figures $output] [string match *vout* $errors]
} -result {1 {} 1}

test p1db-2.8 {a step left from an earlier run: no figure, exit 1} -body {
    set folder [harness::folder p1db_stale]
    benchgen::p1db $folder $powers $gains
    close [open [file join $folder run.sp] w]
    file mtime [file join $folder run.sp] [expr {[clock seconds] + 60}]
    lassign [harness::post p1db.tcl $folder] code output errors
    list $code [harness::figures $output] [string match {*older than run.sp*} $errors]
} -result {1 {} 1}

cleanupTests
