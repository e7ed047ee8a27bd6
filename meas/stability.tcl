# Loop gain of the bandgap amplifier from the stability bench's two injections

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval ::meas::loop {}

proc ::meas::loop::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

# Middlebrook's combination of the voltage and current return ratios,
# T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -vx/vy and Ti = (1 - j)/j for
# the current j that the probe source carries back.
proc ::meas::loop::combine {vx vy j} {
    set result {}
    foreach x $vx y $vy current $j {
        set tv [::meas::divide [list [expr {-[lindex $x 0]}] [expr {-[lindex $x 1]}]] $y]
        set ti [::meas::divide [list [expr {1.0 - [lindex $current 0]}] [expr {-[lindex $current 1]}]] $current]
        lassign [multiply $tv $ti] pr pi
        set numerator [list [expr {$pr - 1.0}] $pi]
        set denominator [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2.0}] [expr {[lindex $tv 1] + [lindex $ti 1]}]]
        lappend result [::meas::divide $numerator $denominator]
    }
    return $result
}

# first crossing of level in ys, interpolated on log frequency; direction
# fall, rise or any
proc ::meas::loop::crossing {frequencies ys level direction} {
    for {set index 1} {$index < [llength $ys]} {incr index} {
        set y0 [expr {[lindex $ys [expr {$index - 1}]] - $level}]
        set y1 [expr {[lindex $ys $index] - $level}]
        set falls [expr {$y0 > 0.0 && $y1 <= 0.0}]
        set rises [expr {$y0 < 0.0 && $y1 >= 0.0}]
        if {($direction eq "fall" && $falls) || ($direction eq "rise" && $rises)
                || ($direction eq "any" && ($falls || $rises))} {
            set l0 [expr {log([lindex $frequencies [expr {$index - 1}]])}]
            set l1 [expr {log([lindex $frequencies $index])}]
            return [expr {exp($l0 + $y0 * ($l1 - $l0) / ($y0 - $y1))}]
        }
    }
    return {}
}

proc ::meas::loop::at {frequencies ys frequency} {
    set logs [lmap value $frequencies {expr {log($value)}}]
    return [::meas::interpolate $logs $ys [expr {log($frequency)}]]
}

# {dc_db unity_hz phase_margin gain_margin} of a loop gain over frequency
proc ::meas::loop::margins {frequencies loop} {
    set pi [expr {acos(-1.0)}]
    set gain [lmap value $loop {::meas::db $value}]
    set phase [lmap value [::meas::unwrap [::meas::phases $loop]] {expr {$value * 180.0 / $pi}}]
    set dc [lindex $gain 0]
    if {$dc < 20.0 || abs([lindex $phase 0]) > 30.0} {
        error [format "loop is not negative feedback at %g Hz: %.2f dB, %.1f deg" \
            [lindex $frequencies 0] $dc [lindex $phase 0]]
    }
    set unity [crossing $frequencies $gain 0.0 fall]
    if {$unity eq ""} {
        error "no unity-gain crossing below [format %g [lindex $frequencies end]] Hz"
    }
    set turn [crossing $frequencies $phase -180.0 any]
    if {$turn eq ""} {
        error "phase never reaches -180 deg below [format %g [lindex $frequencies end]] Hz"
    }
    return [list $dc $unity [expr {180.0 + [at $frequencies $phase $unity]}] \
        [expr {-[at $frequencies $gain $turn]}]]
}

proc ::meas::loop::main {} {
    set folder [::meas::post::directory]
    set path [file join $folder stability_voltage.raw]
    set voltage [::meas::raw::plot $path [::meas::post::load $path] {frequency v(lpa) v(lpb)} complex]
    set path [file join $folder stability_current.raw]
    set current [::meas::raw::plot $path [::meas::post::load $path] {frequency i(vprobe)} complex]
    set frequencies [::meas::raw::scale $voltage]
    if {$frequencies ne [::meas::raw::scale $current]} {
        error "the two injections were run on different frequencies"
    }
    set j [lmap value [::meas::raw::vector $current i(vprobe)] {
        list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]
    }]
    set loop [combine [::meas::raw::vector $voltage v(lpa)] [::meas::raw::vector $voltage v(lpb)] $j]
    lassign [margins $frequencies $loop] dc unity phase_margin gain_margin
    ::meas::post::figure dc_loop_gain_db $dc
    ::meas::post::figure unity_gain_mhz [expr {$unity / 1e6}]
    ::meas::post::figure phase_margin_deg $phase_margin
    ::meas::post::figure gain_margin_db $gain_margin
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    ::meas::post::run ::meas::loop::main
}
