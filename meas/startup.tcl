# Bias settling after the supply ramp, both supply orders of the startup bench

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval ::meas::startup {
    # probe and its design current
    variable probes {i(vmeas1) 200e-6 i(vmeas2) 200e-6 i(vmeas3) 200e-6 i(vmeas4) 200e-6 i(vmeasref) 50e-6}
    variable stop 60e-6
    variable band 0.02
}

# first time the supply reaches 1.71 V, or its end value less 1 mV when lower
proc ::meas::startup::valid {times supply} {
    set level [expr {min(1.71, [lindex $supply end] - 1e-3)}]
    set t0 [lindex $times 0]
    set v0 [lindex $supply 0]
    foreach time $times value $supply {
        if {$value >= $level} {
            if {$time == $t0} {
                return $time
            }
            return [expr {$t0 + ($level - $v0) * ($time - $t0) / ($value - $v0)}]
        }
        set t0 $time
        set v0 $value
    }
    error "the supply never reaches [format %.3f $level] V"
}

# Time of the last entry into the band around the final value. A current
# that never leaves the band entered it at the first sample.
proc ::meas::startup::entry {times current band} {
    set final [lindex $current end]
    if {$final == 0.0} {
        error "current ends at zero"
    }
    set last -1
    for {set index 0} {$index < [llength $current]} {incr index} {
        if {abs([lindex $current $index] / $final - 1.0) > $band} {
            set last $index
        }
    }
    if {$last < 0} {
        return [lindex $times 0]
    }
    if {$last == [llength $current] - 1} {
        error "current is outside the band at the last sample"
    }
    set next [expr {$last + 1}]
    set e0 [expr {abs([lindex $current $last] / $final - 1.0)}]
    set e1 [expr {abs([lindex $current $next] / $final - 1.0)}]
    set t0 [lindex $times $last]
    set t1 [lindex $times $next]
    return [expr {$t0 + ($e0 - $band) * ($t1 - $t0) / ($e0 - $e1)}]
}

# settling of one run: {seconds failures}
proc ::meas::startup::settle {plot} {
    variable probes
    variable stop
    variable band
    set times [::meas::raw::scale $plot]
    set supply [::meas::raw::vector $plot v(vcc)]
    set failures {}
    if {[lindex $times end] < 0.999 * $stop} {
        lappend failures "run stopped at [lindex $times end] s"
        return [list 0.0 $failures]
    }
    if {abs([lindex $supply 0]) > 1e-3} {
        lappend failures "run does not start from a dead supply"
    }
    set start [valid $times $supply]
    set worst 0.0
    foreach {probe design} $probes {
        set current [::meas::raw::vector $plot $probe]
        set final [lindex $current end]
        if {$final < 0.5 * $design} {
            lappend failures "$probe ends at [format %.4g $final] A, under half of [format %.4g $design] A"
            continue
        }

        # the last 10 us must be flat, so the end value is a true final value
        set late 0.0
        foreach time $times value $current {
            if {$time > $stop - 10e-6} {
                set late [expr {max($late, abs($value / $final - 1.0))}]
            }
        }
        if {$late > 0.005} {
            lappend failures "$probe still moves by [format %.4f $late] in the last 10 us"
            continue
        }
        set worst [expr {max($worst, [entry $times $current $band] - $start)}]
    }
    return [list $worst $failures]
}

proc ::meas::startup::main {} {
    variable probes
    set folder [::meas::post::directory]
    set worst 0.0
    set failed {}
    foreach order {vcc_first logic_first} {
        set path [file join $folder startup_$order.raw]
        set names [linsert [dict keys $probes] 0 v(vcc)]
        set plot [::meas::raw::plot $path [::meas::post::load $path] $names real]
        lassign [settle $plot] seconds failures
        foreach failure $failures {
            lappend failed "$order: $failure"
        }
        ::meas::post::note [format "%s: in the %g%% band %.3f us after VCC passes 1.71 V" \
            $order [expr {100 * $::meas::startup::band}] [expr {1e6 * $seconds}]]
        set worst [expr {max($worst, $seconds)}]
    }
    # A bias that never settles is a result of the circuit, so it leaves the
    # figure unprinted and exits 0; a broken run is an error.
    if {[llength $failed] > 0} {
        foreach failure $failed {
            if {[string match "*run stopped*" $failure] || [string match "*dead supply*" $failure]} {
                error [join $failed "; "]
            }
        }
        foreach failure $failed {
            ::meas::post::note "no settling: $failure"
        }
        flush stdout
        exit 0
    }
    ::meas::post::figure settle_us [expr {1e6 * $worst}]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    ::meas::post::run ::meas::startup::main
}
