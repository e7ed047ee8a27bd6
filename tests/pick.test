# Worst-case picks: the right element whatever the order

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]

proc every_order {values} {
    if {[llength $values] <= 1} {
        return [list $values]
    }
    set result {}
    for {set index 0} {$index < [llength $values]} {incr index} {
        set rest [lreplace $values $index $index]
        foreach tail [every_order $rest] {
            lappend result [linsert $tail 0 [lindex $values $index]]
        }
    }
    return $result
}

proc picks {values} {
    list [meas::largest $values] [meas::smallest $values] [meas::spread $values]
}

test pick-1.1 {two unequal values in both orders} -body {
    list [picks {1.5 -2.25}] [picks {-2.25 1.5}]
} -result {{1.5 -2.25 3.75} {1.5 -2.25 3.75}}

test pick-1.2 {four values in every order} -body {
    set verdicts {}
    foreach order [every_order {0.3 -1.2 4.7 2.0}] {
        lappend verdicts [picks $order]
    }
    lsort -unique $verdicts
} -result {{4.7 -1.2 5.9}}

test pick-1.3 {all negative values} -body {
    list [picks {-3.0 -1.0 -2.0}] [picks {-1.0 -2.0 -3.0}]
} -result {{-1.0 -3.0 2.0} {-1.0 -3.0 2.0}}

test pick-1.4 {index of the largest and smallest in both orders} -body {
    list [meas::argmax {2.0 9.0 -4.0}] [meas::argmin {2.0 9.0 -4.0}] \
        [meas::argmax {-4.0 9.0 2.0}] [meas::argmin {-4.0 9.0 2.0}]
} -result {1 2 1 0}

test pick-1.5 {a tie keeps the first} -body {
    list [meas::argmax {1.0 3.0 3.0}] [meas::argmin {0.0 0.0 1.0}]
} -result {1 0}

test pick-1.6 {one value} -body {
    picks {7.25}
} -result {7.25 7.25 0.0}

test pick-2.1 {no values} -body {
    meas::largest {}
} -returnCodes error -match glob -result {*no values*}

test pick-2.2 {NaN is refused} -body {
    meas::smallest {1.0 NaN 2.0}
} -returnCodes error -match glob -result {*not a finite number*}

test pick-2.3 {text is refused} -body {
    meas::spread {1.0 high}
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
