# Device rules of the blocks: RF model on signal nets, junction areas, line capacitors

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]

# signal nets of each block, those that carry the 30 GHz signal
set signal_nets {
    lc_line {inp inn n1p n2p n3p n1n n2n n3n outp outn}
    gmrc_cell {inp inn ctp ctn cxp cxn thrup thrun outp outn}
    out_gm {inp inn outp outn e0p e0n e1p e1n e2p e2n e3p e3n e4p e4n t1p t1n t2p t2n t3p t3n t4p t4n}
    ttd_channel {inp inn lip lin lop lon e1p e1n e2p e2n e3p e3n e4p e4n sump sumn outp outn}
}

# device lines of one block: {name nodes model parameters}
proc devices {block} {
    set path [file join $::harness::root ip $block.sp]
    set inside 0
    set result {}
    foreach line [split [read [set channel [open $path]]] \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {[regexp -nocase "^\\.subckt\\s+$block\\M" $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^x} $line]} {
            set words [regexp -all -inline {\S+} $line]
            set bare [lsearch -all -inline -not $words *=*]
            lappend result [list [lindex $bare 0] [lrange $bare 1 end-1] [lindex $bare end] \
                [lsearch -all -inline $words *=*]]
        }
    }
    close $channel
    return $result
}

proc is_mos {model} {
    string match -nocase {sg13_[lh]v_[np]mos} $model
}

test devices-1.1 {every MOS with a terminal on a signal net carries the RF model} -body {
    set missing {}
    foreach {block nets} $signal_nets {
        foreach device [devices $block] {
            lassign $device name nodes model parameters
            if {![is_mos $model]} continue
            set on [lmap node [lrange $nodes 0 2] {expr {$node in $nets ? $node : [continue]}}]
            if {[llength $on] > 0 && "rfmode=1" ni $parameters} {
                lappend missing "$block $name on [join $on ,]"
            }
        }
    }
    set missing
} -result {}

test devices-1.2 {the list of signal nets names real nets of each block} -body {
    set unknown {}
    foreach {block nets} $signal_nets {
        set used {}
        foreach device [devices $block] {
            lappend used {*}[lindex $device 1]
        }
        foreach net $nets {
            if {$net ni $used} {
                lappend unknown "$block $net"
            }
        }
    }
    set unknown
} -result {}

test devices-1.3 {every MOS has its junction areas and perimeters} -body {
    set missing {}
    foreach block {lc_line gmrc_cell out_gm bias_banba} {
        foreach device [devices $block] {
            lassign $device name nodes model parameters
            if {![is_mos $model]} continue
            foreach key {as ad ps pd} {
                if {[lsearch -glob $parameters $key=*] < 0} {
                    lappend missing "$block $name $key"
                }
            }
        }
    }
    set missing
} -result {}

test devices-2.1 {every line node carries a cap_cmim beside its varactors} -body {
    set bare {}
    foreach node {inp inn n1p n2p n3p n1n n2n n3n} {
        set found 0
        foreach device [devices lc_line] {
            lassign $device name nodes model
            if {[string match -nocase cap_*cmim $model] && $node in [lrange $nodes 0 1]} {
                set found 1
            }
        }
        if {!$found} {
            lappend bare $node
        }
    }
    set bare
} -result {}

cleanupTests
