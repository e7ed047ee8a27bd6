# Relative phase delay and the squint of a two-channel array

namespace eval ::meas::array {
    variable light 299792458.0
    variable pitch 3.75e-3
    variable angle_deg 45.0
}

# delay that steers the array to angle_deg
proc ::meas::array::target {} {
    variable light
    variable pitch
    variable angle_deg
    return [expr {$pitch * sin($angle_deg * acos(-1.0) / 180.0) / $light}]
}

# Phase delay of values against references, -phase/omega at each frequency.
# The phase of the ratio is unwrapped over the band, and its whole turn is
# the one that puts the phase delay at centre nearest to anchor (the
# relative group delay), since the turns lie 1/f apart.
proc ::meas::array::phase_delay {frequencies values references centre anchor} {
    set pi [expr {acos(-1.0)}]
    if {[llength $values] != [llength $frequencies] || [llength $references] != [llength $frequencies]} {
        error "phase delay needs one value and one reference per frequency"
    }
    ::meas::CheckIncreasing $frequencies frequency
    if {[lindex $frequencies 0] <= 0.0} {
        error "phase delay needs positive frequencies"
    }
    set ratios {}
    foreach value $values reference $references {
        lappend ratios [::meas::divide $value $reference]
    }
    set phase [::meas::unwrap [::meas::phases $ratios]]
    set at_centre [::meas::interpolate $frequencies $phase $centre]
    set turns [expr {round((-2.0 * $pi * $centre * $anchor - $at_centre) / (2.0 * $pi))}]
    set result {}
    foreach frequency $frequencies value $phase {
        lappend result [expr {-($value + 2.0 * $pi * $turns) / (2.0 * $pi * $frequency)}]
    }
    return $result
}

# beam angle in degrees, sin(angle) = c * phase delay / pitch
proc ::meas::array::angles {delays} {
    variable light
    variable pitch
    set result {}
    foreach delay $delays {
        set sine [expr {$light * $delay / $pitch}]
        if {abs($sine) > 1.0} {
            error "phase delay [format %.4g $delay] s is beyond end-fire at a [format %g $pitch] m pitch"
        }
        lappend result [expr {asin($sine) * 180.0 / acos(-1.0)}]
    }
    return $result
}

# largest change of the beam angle from its value at centre, in degrees
proc ::meas::array::squint {frequencies delays centre} {
    set angle [angles $delays]
    set at_centre [::meas::interpolate $frequencies $angle $centre]
    set result 0.0
    foreach value $angle {
        set result [expr {max($result, abs($value - $at_centre))}]
    }
    return $result
}

# Phase-delay curves of one code at the target, one for each place where
# the delay at centre passes the target between neighbouring vtune steps.
# Between the two steps the curves are weighted as vtune would be.
proc ::meas::array::steered {frequencies curves centre target} {
    set levels {}
    foreach curve $curves {
        lappend levels [::meas::interpolate $frequencies $curve $centre]
    }
    set result {}
    for {set index 1} {$index < [llength $curves]} {incr index} {
        set low [lindex $levels [expr {$index - 1}]]
        set high [lindex $levels $index]
        if {($low - $target) * ($high - $target) > 0.0 || $low == $high} {
            continue
        }
        set weight [expr {($target - $low) / ($high - $low)}]
        set curve {}
        foreach a [lindex $curves [expr {$index - 1}]] b [lindex $curves $index] {
            lappend curve [expr {$a + $weight * ($b - $a)}]
        }
        lappend result $curve
    }
    return $result
}
