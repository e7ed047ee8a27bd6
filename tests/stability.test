# stability.tcl: loop gain from two injections and its margins, known answers

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
source [file join $::harness::meas stability.tcl]

# T(s) = 1000 / ((1 + s/2pi 1 kHz) (1 + s/2pi 2 MHz)^2): unity gain at
# 847.707 kHz with 44.128 deg of margin, -180 deg at 2.001 MHz with
# 12.050 dB of margin, and 60.0 dB at 10 Hz
proc loop_of {frequency} {
    set pi [expr {acos(-1.0)}]
    set a [list 1.0 [expr {$frequency / 1e3}]]
    set b [list 1.0 [expr {$frequency / 2e6}]]
    set denominator [meas::loop::multiply $a [meas::loop::multiply $b $b]]
    meas::divide {1000.0 0.0} $denominator
}

proc grid {} {
    set result {}
    for {set index 0} {$index <= 400} {incr index} {
        lappend result [expr {10.0 * pow(10.0, $index / 40.0)}]
    }
    return $result
}

# Tv = 1.25 T, and the Ti that Middlebrook's formula then needs,
# Ti = (1 + T Tv + 2T) / (Tv - T), written as the bench writes them:
# v(lpa) = -Tv, v(lpb) = 1 and i(vprobe) = -1 / (1 + Ti)
proc injections {frequencies} {
    set vx {}
    set vy {}
    set probe {}
    foreach frequency $frequencies {
        set t [loop_of $frequency]
        set tv [meas::loop::multiply $t {1.25 0.0}]
        lassign [meas::loop::multiply $t $tv] pr pi
        set numerator [list [expr {1.0 + $pr + 2.0 * [lindex $t 0]}] [expr {$pi + 2.0 * [lindex $t 1]}]]
        set ti [meas::divide $numerator [list [expr {0.25 * [lindex $t 0]}] [expr {0.25 * [lindex $t 1]}]]]
        set j [meas::divide {1.0 0.0} [list [expr {1.0 + [lindex $ti 0]}] [lindex $ti 1]]]
        lappend vx [list [expr {-[lindex $tv 0]}] [expr {-[lindex $tv 1]}]]
        lappend vy {1.0 0.0}
        lappend probe [list [expr {-[lindex $j 0]}] [expr {-[lindex $j 1]}]]
    }
    list $vx $vy $probe
}

test loop-1.1 {the combination gives back the loop at every frequency} -body {
    set frequencies {100.0 1e5 1e6 1e8}
    lassign [injections $frequencies] vx vy probe
    set j [lmap value $probe {list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]}]
    set errors {}
    foreach value [meas::loop::combine $vx $vy $j] frequency $frequencies {
        lappend errors [expr {[meas::magnitude [meas::divide $value [loop_of $frequency]]] - 1.0 < 1e-9}]
    }
    set errors
} -result {1 1 1 1}

proc stability_folder {name {current_grid {}}} {
    set folder [harness::folder $name]
    set frequencies [grid]
    lassign [injections $frequencies] vx vy probe
    rawgen::write [file join $folder stability_voltage.raw] binary {AC Analysis} 1 \
        {frequency v(lpa) v(lpb)} [list $frequencies $vx $vy]
    if {$current_grid ne ""} {
        set frequencies $current_grid
        set probe [lrange $probe 0 [expr {[llength $frequencies] - 1}]]
    }
    rawgen::write [file join $folder stability_current.raw] binary {AC Analysis} 1 \
        {frequency i(vprobe)} [list $frequencies $probe]
    return $folder
}

test loop-2.1 {known margins, crossover and low-frequency gain} -body {
    lassign [harness::post stability.tcl [stability_folder stability]] code output errors
    list $code [harness::check_figures [harness::figures $output] {
        dc_loop_gain_db 59.9996
        unity_gain_mhz 0.847707
        phase_margin_deg 44.1279
        gain_margin_db 12.0499
    } 0.02] $errors
} -result {0 ok {}}

test loop-2.2 {positive feedback at low frequency: no figure, exit 1} -body {
    set folder [harness::folder stability_sign]
    set frequencies [grid]
    lassign [injections $frequencies] vx vy probe
    # the voltage return ratio with its sign flipped
    set vx [lmap value $vx {list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]}]
    rawgen::write [file join $folder stability_voltage.raw] binary {AC Analysis} 1 \
        {frequency v(lpa) v(lpb)} [list $frequencies $vx $vy]
    rawgen::write [file join $folder stability_current.raw] binary {AC Analysis} 1 \
        {frequency i(vprobe)} [list $frequencies $probe]
    lassign [harness::post stability.tcl $folder] code output errors
    list $code [harness::figures $output] [string match {*not negative feedback*} $errors]
} -result {1 {} 1}

test loop-2.3 {the injections on different grids: no figure, exit 1} -body {
    set folder [stability_folder stability_grid [lrange [grid] 0 399]]
    lassign [harness::post stability.tcl $folder] code output errors
    list $code [harness::figures $output] [string match {*different frequencies*} $errors]
} -result {1 {} 1}

test loop-2.4 {a crossing is found falling, not rising} -body {
    list [format %.4f [meas::loop::crossing {1.0 10.0 100.0} {-1.0 1.0 -1.0} 0.0 fall]] \
        [format %.4f [meas::loop::crossing {1.0 10.0 100.0} {-1.0 1.0 -1.0} 0.0 rise]]
} -result {31.6228 3.1623}

cleanupTests
