# Group delay, worst-case picks, single-frequency DFT, time average and compression point

namespace eval ::meas {
    variable pi [expr {acos(-1.0)}]
}

# complex helpers, values as {re im}

proc ::meas::magnitude {value} {
    lassign $value re im
    return [expr {hypot($re, $im)}]
}

proc ::meas::divide {numerator denominator} {
    lassign $numerator a b
    lassign $denominator c d
    set norm [expr {$c * $c + $d * $d}]
    if {$norm == 0.0} {
        error "division by a zero complex value"
    }
    return [list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]]
}

proc ::meas::db {value} {
    set magnitude [magnitude $value]
    if {$magnitude == 0.0} {
        error "zero magnitude has no dB value"
    }
    return [expr {20.0 * log10($magnitude)}]
}

proc ::meas::phases {values} {
    set result {}
    foreach value $values {
        lassign $value re im
        if {$re == 0.0 && $im == 0.0} {
            error "zero complex value has no phase"
        }
        lappend result [expr {atan2($im, $re)}]
    }
    return $result
}

proc ::meas::unwrap {phases} {
    variable pi
    set result {}
    set offset 0.0
    set previous {}
    foreach phase $phases {
        if {$previous ne ""} {
            set jump [expr {$phase - $previous}]
            set offset [expr {$offset - 2.0 * $pi * round($jump / (2.0 * $pi))}]
        }
        set previous $phase
        lappend result [expr {$phase + $offset}]
    }
    return $result
}

# group delay

# tau = -d(phase)/d(omega), so a pure delay reads positive. Central
# differences inside the grid, one-sided at both ends.
proc ::meas::group_delay_phase {frequencies phases} {
    variable pi
    set count [llength $frequencies]
    if {$count < 2 || [llength $phases] != $count} {
        error "group delay needs at least two points and one phase per frequency"
    }
    CheckIncreasing $frequencies frequency
    set phase [unwrap $phases]
    set last [expr {$count - 1}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set low [expr {max($index - 1, 0)}]
        set high [expr {min($index + 1, $last)}]
        set dphase [expr {[lindex $phase $high] - [lindex $phase $low]}]
        set domega [expr {2.0 * $pi * ([lindex $frequencies $high] - [lindex $frequencies $low])}]
        lappend result [expr {-$dphase / $domega}]
    }
    return $result
}

proc ::meas::group_delay {frequencies values} {
    return [group_delay_phase $frequencies [phases $values]]
}

# interpolation and band spread

proc ::meas::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || [llength $ys] != $count} {
        error "interpolation needs at least two points and one value per point"
    }
    CheckIncreasing $xs abscissa
    set first [lindex $xs 0]
    set last [lindex $xs end]
    set slack [expr {1e-9 * max(abs($first), abs($last))}]
    if {$x < $first - $slack || $x > $last + $slack} {
        error "$x lies outside $first to $last"
    }
    set x [expr {min(max($x, $first), $last)}]
    for {set index 1} {$index < $count} {incr index} {
        if {$x <= [lindex $xs $index]} {
            break
        }
    }
    set index [expr {min($index, $count - 1)}]
    set x0 [lindex $xs [expr {$index - 1}]]
    set x1 [lindex $xs $index]
    set y0 [lindex $ys [expr {$index - 1}]]
    set y1 [lindex $ys $index]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# max minus min of ys over the points with low <= x <= high
proc ::meas::band_spread {xs ys low high} {
    set slack [expr {1e-9 * max(abs($low), abs($high))}]
    set inside {}
    foreach x $xs y $ys {
        if {$x >= $low - $slack && $x <= $high + $slack} {
            lappend inside $y
        }
    }
    if {[llength $inside] < 2} {
        error "fewer than two points between $low and $high"
    }
    return [spread $inside]
}

# worst-case picks

proc ::meas::argmax {values} {
    CheckValues $values
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $best]} {
            set best $index
        }
    }
    return $best
}

proc ::meas::argmin {values} {
    CheckValues $values
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] < [lindex $values $best]} {
            set best $index
        }
    }
    return $best
}

proc ::meas::largest {values} {
    return [lindex $values [argmax $values]]
}

proc ::meas::smallest {values} {
    return [lindex $values [argmin $values]]
}

proc ::meas::spread {values} {
    return [expr {[largest $values] - [smallest $values]}]
}

# single-frequency DFT

# Complex peak amplitude at f0 over the last whole number of periods that
# fit between start and the last sample. The window start falls between
# samples, so its value is interpolated, and the non-uniform steps are
# integrated by the trapezoidal rule.
proc ::meas::dft {times values f0 start {minimum 1}} {
    variable pi
    set count [llength $times]
    if {$count < 2 || [llength $values] != $count} {
        error "DFT needs at least two samples and one value per time"
    }
    CheckValues $times
    CheckValues $values
    set previous [lindex $times 0]
    foreach time $times {
        if {$time < $previous} {
            error "time runs backwards at $time"
        }
        set previous $time
    }
    set end [lindex $times end]
    set periods [expr {int(floor(($end - $start) * $f0 * (1.0 + 1e-12)))}]
    if {$periods < $minimum} {
        error "only $periods whole periods of [format %g $f0] Hz between $start and $end, need $minimum"
    }
    set begin [expr {$end - $periods / $f0}]
    if {$begin < [lindex $times 0]} {
        error "DFT window starts before the first sample"
    }

    set omega [expr {2.0 * $pi * $f0}]
    set first [lsearch -sorted -real -bisect $times $begin]
    set first [expr {max($first, 0)}]
    set time0 $begin
    if {$first + 1 < $count && [lindex $times $first] < $begin} {
        set value0 [interpolate [lrange $times $first [expr {$first + 1}]] \
            [lrange $values $first [expr {$first + 1}]] $begin]
    } else {
        set value0 [lindex $values $first]
    }

    set re 0.0
    set im 0.0
    set re0 [expr {$value0 * cos($omega * $time0)}]
    set im0 [expr {-$value0 * sin($omega * $time0)}]
    for {set index [expr {$first + 1}]} {$index < $count} {incr index} {
        set time1 [lindex $times $index]
        set value1 [lindex $values $index]
        if {$time1 <= $time0} {
            continue
        }
        set re1 [expr {$value1 * cos($omega * $time1)}]
        set im1 [expr {-$value1 * sin($omega * $time1)}]
        set width [expr {$time1 - $time0}]
        set re [expr {$re + 0.5 * $width * ($re0 + $re1)}]
        set im [expr {$im + 0.5 * $width * ($im0 + $im1)}]
        set time0 $time1
        set re0 $re1
        set im0 $im1
    }
    set scale [expr {2.0 / ($end - $begin)}]
    return [list [expr {$scale * $re}] [expr {$scale * $im}]]
}

# time average

# Mean of values from start to stop by the trapezoidal rule over the
# samples, with the window's ends interpolated.
proc ::meas::average {times values start stop} {
    set count [llength $times]
    if {$count < 2 || [llength $values] != $count} {
        error "an average needs at least two samples and one value per time"
    }
    CheckIncreasing $times time
    CheckValues $values
    if {$stop <= $start} {
        error "average window from $start to $stop is empty"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "average window $start to $stop lies outside the samples, [lindex $times 0] to [lindex $times end]"
    }
    set points [list [list $start [interpolate $times $values $start]]]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend points [list $time $value]
        }
    }
    lappend points [list $stop [interpolate $times $values $stop]]
    set area 0.0
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] t0 v0
        lassign [lindex $points $index] t1 v1
        set area [expr {$area + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
    }
    return [expr {$area / ($stop - $start)}]
}

# compression point

# Input power where the gain first falls 1 dB below the gain at the lowest
# power, interpolated between the two steps around that crossing.
proc ::meas::compression {powers gains {drop 1.0}} {
    set count [llength $powers]
    if {$count < 2 || [llength $gains] != $count} {
        error "compression needs at least two steps and one gain per power"
    }
    CheckValues $powers
    CheckValues $gains
    set order [lsort -real -indices $powers]
    set power {}
    set gain {}
    foreach index $order {
        lappend power [lindex $powers $index]
        lappend gain [lindex $gains $index]
    }
    CheckIncreasing $power power

    set target [expr {[lindex $gain 0] - $drop}]
    for {set index 1} {$index < $count} {incr index} {
        set g1 [lindex $gain $index]
        if {$g1 <= $target} {
            set p0 [lindex $power [expr {$index - 1}]]
            set p1 [lindex $power $index]
            set g0 [lindex $gain [expr {$index - 1}]]
            return [expr {$p0 + ($target - $g0) * ($p1 - $p0) / ($g1 - $g0)}]
        }
    }
    error "gain never falls $drop dB below [format %.3f [lindex $gain 0]] dB\
        up to [format %.3f [lindex $power end]] dBm"
}

# checks

proc ::meas::CheckValues {values} {
    if {[llength $values] == 0} {
        error "no values to pick from"
    }
    foreach value $values {
        if {![string is double -strict $value] || [regexp {[nNiI]} $value]} {
            error "not a finite number: '$value'"
        }
    }
}

proc ::meas::CheckIncreasing {values what} {
    CheckValues $values
    set previous {}
    foreach value $values {
        if {$previous ne "" && $value <= $previous} {
            error "$what does not increase at $value"
        }
        set previous $value
    }
}
