# Logic outputs of the channel drive gates only: no resistive path to a supply or ground

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
source [file join $::harness::meas netlist.tcl]

set resistors {rppd rhigh rsil}
set rails {vcc vdd_logic 0}

# the nets reached from a net through resistors alone
proc reached {lines start} {
    set neighbours [dict create]
    foreach leaf [meas::netlist::leaves $lines $::resistors] {
        lassign [lindex $leaf 2] a b
        dict lappend neighbours $a $b
        dict lappend neighbours $b $a
    }
    set seen [list $start]
    set queue [list $start]
    while {[llength $queue] > 0} {
        set queue [lassign $queue net]
        foreach next [expr {[dict exists $neighbours $net] ? [dict get $neighbours $net] : {}}] {
            if {$next ni $seen} {
                lappend seen $next
                lappend queue $next
            }
        }
    }
    return $seen
}

# each output that reaches a rail, as "output rail"
proc loaded {lines outputs} {
    set result {}
    foreach output $outputs {
        foreach rail $::rails {
            if {$rail in [reached $lines $output]} {
                lappend result "$output $rail"
            }
        }
    }
    return $result
}

# the channel with its blocks and the logic's transistor netlist
proc channel_lines {} {
    set logic [file join $::harness::root build logic ttd_ctrl.sp]
    if {![file exists $logic]} {
        error "$logic is missing; run make logic-netlist first"
    }
    set folder [harness::folder logic_outputs]
    set text "* channel\n"
    foreach file [glob -directory [file join $::harness::root ip] *.sp] {
        append text ".include $file\n"
    }
    append text ".include $logic\n"
    append text "Xch vcc vdd_logic 0 inp inn outp outn vtune coarse0 coarse1 coarse2 upd rst_n ttd_channel\n.end\n"
    set path [file join $folder run.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [meas::netlist::lines $path]
}

# the logic's outputs, from the port order of its instance in the channel
proc logic_outputs {} {
    foreach line [split [read [set channel [open [file join $::harness::root ip ttd_channel.sp]]]] \n] {
        if {[regexp -nocase {^Xctrl\s+(.*\S)\s+ttd_ctrl\s*$} $line -> nodes]} {
            close $channel
            return [lmap node [lrange $nodes 7 end] {string cat xch. $node}]
        }
    }
    close $channel
    error "no ttd_ctrl instance in ip/ttd_channel.sp"
}

test logic-outputs-1.1 {no logic output of the channel has a resistive path to a rail} -body {
    loaded [channel_lines] [logic_outputs]
} -result {}

test logic-outputs-1.2 {the ten outputs are found and each reaches a gate behind its resistors} -body {
    set lines [channel_lines]
    set gates {}
    foreach leaf [meas::netlist::leaves $lines {sg13_lv_nmos sg13_hv_nmos}] {
        if {"ttd_ctrl" ni [lindex $leaf 3]} {
            lappend gates [lindex $leaf 2 1]
        }
    }
    set outputs [logic_outputs]
    set driven 0
    foreach output $outputs {
        foreach net [reached $lines $output] {
            if {$net in $gates} {
                incr driven
                break
            }
        }
    }
    list [llength $outputs] $driven
} -result {10 10}

test logic-outputs-2.1 {a divider to ground and a pull-up to vcc are caught, a series gate resistor is not} -body {
    loaded [meas::netlist::lines [file join $::harness::root tests cases logic_divider.sp]] {a b c}
} -result {{b 0} {c vcc}}

cleanupTests
