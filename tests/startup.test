# startup.tcl: settling after the supply ramp, known answers

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
source [file join $::harness::meas startup.tcl]

# VCC ramps from 1 us to 11 us; each current rises from t0 with its own tau
proc startup_run {path supply taus {t0 5e-6} {stop 60e-6} {finals {200e-6 200e-6 200e-6 200e-6 50e-6}}} {
    set times {}
    for {set time 0.0} {$time <= $stop + 1e-12} {set time [expr {$time + 20e-9}]} {
        lappend times $time
    }
    set columns [list $times [lmap time $times {
        expr {$time < 1e-6 ? 0.0 : ($time > 11e-6 ? $supply : $supply * ($time - 1e-6) / 10e-6)}
    }]]
    foreach tau $taus final $finals {
        lappend columns [lmap time $times {
            expr {$time < $t0 ? 0.0 : $final * (1.0 - exp(-($time - $t0) / $tau))}
        }]
    }
    rawgen::write $path binary {Transient Analysis} 0 \
        {time v(vcc) i(vmeas1) i(vmeas2) i(vmeas3) i(vmeas4) i(vmeasref)} $columns
}

proc settle_of {path} {
    set plot [meas::raw::plot $path [meas::raw::read $path] {v(vcc)} real]
    meas::startup::settle $plot
}

# VCC passes 1.71 V at 10.5 us; a 2 us rise from 5 us enters the 2% band
# at 5 + 2 ln 50 = 12.824 us, 2.324 us later
test startup-1.1 {known settling time of one slow probe} -body {
    set folder [harness::folder startup_one]
    startup_run [file join $folder run.raw] 1.8 {0.5e-6 0.5e-6 2e-6 0.5e-6 0.5e-6}
    lassign [settle_of [file join $folder run.raw]] seconds failures
    list [harness::near [expr {1e6 * $seconds}] 2.324 0.005] $failures
} -result {ok {}}

test startup-1.2 {the slowest probe counts, wherever it stands} -body {
    set folder [harness::folder startup_order]
    set result {}
    foreach taus {{3e-6 1e-6 1e-6 1e-6 1e-6} {1e-6 1e-6 1e-6 1e-6 3e-6}} {
        startup_run [file join $folder run.raw] 1.8 $taus
        lappend result [format %.2f [expr {1e6 * [lindex [settle_of [file join $folder run.raw]] 0]}]]
    }
    set result
} -result {6.24 6.24}

test startup-1.3 {already settled when VCC passes 1.71 V counts as zero} -body {
    set folder [harness::folder startup_fast]
    startup_run [file join $folder run.raw] 1.8 [lrepeat 5 0.2e-6]
    lindex [settle_of [file join $folder run.raw]] 0
} -result 0.0

test startup-1.4 {at 1.71 V the ramp's end is the start} -body {
    set folder [harness::folder startup_low]
    startup_run [file join $folder run.raw] 1.71 {0.5e-6 0.5e-6 2e-6 0.5e-6 0.5e-6} 8e-6
    lassign [settle_of [file join $folder run.raw]] seconds
    # 8 + 7.824 us against 11 us less 5.8 ns
    harness::near [expr {1e6 * $seconds}] [expr {8.0 + 2.0 * log(50.0) - 11.0 + 0.0058}] 0.005
} -result ok

test startup-2.1 {a core that stays off is a failure} -body {
    set folder [harness::folder startup_off]
    startup_run [file join $folder run.raw] 1.8 [lrepeat 5 1e-6] 5e-6 60e-6 {200e-6 200e-6 50e-6 200e-6 50e-6}
    lindex [settle_of [file join $folder run.raw]] 1
} -result {{i(vmeas3) ends at 5e-05 A, under half of 0.0002 A}}

test startup-2.2 {a current still moving in the last 10 us is a failure} -body {
    set folder [harness::folder startup_slow]
    startup_run [file join $folder run.raw] 1.8 {1e-6 1e-6 1e-6 1e-6 12e-6}
    string match {*i(vmeasref) still moves*} [lindex [settle_of [file join $folder run.raw]] 1]
} -result 1

test startup-3.1 {whole post: both orders, the worse counts} -body {
    set folder [harness::folder startup_post]
    startup_run [file join $folder startup_vcc_first.raw] 1.8 {0.5e-6 0.5e-6 2e-6 0.5e-6 0.5e-6}
    startup_run [file join $folder startup_logic_first.raw] 1.8 [lrepeat 5 0.5e-6]
    lassign [harness::post startup.tcl $folder] code output errors
    list $code [harness::check_figures [harness::figures $output] {settle_us 2.324} 0.005] $errors
} -result {0 ok {}}

test startup-3.3 {a core that stays off: no figure, exit 0, the cause noted} -body {
    set folder [harness::folder startup_post_off]
    startup_run [file join $folder startup_vcc_first.raw] 1.8 [lrepeat 5 0.5e-6]
    startup_run [file join $folder startup_logic_first.raw] 1.8 [lrepeat 5 1e-6] 5e-6 60e-6 {200e-6 200e-6 50e-6 200e-6 50e-6}
    lassign [harness::post startup.tcl $folder] code output errors
    list $code [harness::figures $output] [string match {*no settling: logic_first: i(vmeas3) ends at*} $output]
} -result {0 {} 1}

test startup-3.2 {one order failing: no figure, exit 1} -body {
    set folder [harness::folder startup_post_fail]
    startup_run [file join $folder startup_vcc_first.raw] 1.8 [lrepeat 5 0.5e-6]
    startup_run [file join $folder startup_logic_first.raw] 1.8 [lrepeat 5 0.5e-6] 5e-6 40e-6
    lassign [harness::post startup.tcl $folder] code output errors
    list $code [harness::figures $output] [string match {*logic_first: run stopped*} $errors]
} -result {1 {} 1}

cleanupTests
