# Runs every tests/*.test in one interpreter and exits 1 if any test failed

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
source [file join $here cases harness.tcl]
tcltest::configure -testdir $here {*}$argv

# Each file's own cleanupTests only keeps count here, and the summary is
# printed once at the end so that it is the last line of the run.
set tcltest::testSingleFile false
foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "[file tail $file] stopped: $message"
        incr tcltest::numTests(Total)
        incr tcltest::numTests(Failed)
    }
}

set failed $tcltest::numTests(Failed)
set tcltest::testSingleFile true
tcltest::cleanupTests
exit [expr {$failed > 0}]
