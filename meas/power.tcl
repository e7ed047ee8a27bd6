# Supply power of the power bench, averaged over the second half of its transient

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval ::meas::power {
    variable window {50e-9 100e-9}
}

# average power delivered by a source whose branch current flows into its + node
proc ::meas::power::delivered {times volts amperes start stop} {
    set power {}
    foreach voltage $volts current $amperes {
        lappend power [expr {-$voltage * $current}]
    }
    return [::meas::average $times $power $start $stop]
}

proc ::meas::power::main {} {
    variable window
    lassign $window start stop
    set folder [::meas::post::directory]
    set path [file join $folder power.raw]
    set names {v(vcc) v(vdd_logic) i(vcc) i(vlog)}
    set plot [::meas::raw::plot $path [::meas::post::load $path] $names real]
    set times [::meas::raw::scale $plot]
    foreach name $names {
        set $name [::meas::raw::vector $plot $name]
    }
    set analog [delivered $times ${v(vcc)} ${i(vcc)} $start $stop]
    set logic [delivered $times ${v(vdd_logic)} ${i(vlog)} $start $stop]
    if {$analog <= 0.0} {
        error "VCC delivers no power"
    }
    ::meas::post::figure power_mw [expr {1e3 * ($analog + $logic)}]
    ::meas::post::figure vcc_ma [expr {-1e3 * [::meas::average $times ${i(vcc)} $start $stop]}]
    ::meas::post::figure logic_ua [expr {-1e6 * [::meas::average $times ${i(vlog)} $start $stop]}]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    ::meas::post::run ::meas::power::main
}
