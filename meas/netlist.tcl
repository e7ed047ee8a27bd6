# Flat device list of a SPICE deck, with node names as ngspice writes them

namespace eval ::meas::netlist {}

# Logical lines of a deck and of the files it includes, in lower case with
# comments and continuations resolved. A deck's first line is its title.
proc ::meas::netlist::lines {path {title 1}} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [lrange [split $text \n] $title end] {
        set line [string tolower [string trim $line]]
        foreach mark {; $} {
            set cut [string first $mark $line]
            if {$cut >= 0} {
                set line [string trim [string range $line 0 [expr {$cut - 1}]]]
            }
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "$path: continuation before any line"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
            continue
        }
        if {[regexp {^\.include\s+"?([^"]+)"?$} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            lappend result {*}[lines $name 0]
            continue
        }
        lappend result $line
    }
    return $result
}

# subcircuits {name {ports instances}} and the top level's instances, each
# instance {name nodes cell}
proc ::meas::netlist::parse {lines} {
    set cells [dict create]
    set top {}
    set name ""
    foreach line $lines {
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        set bare [lsearch -all -inline -not $words *=*]
        switch -glob -- [lindex $words 0] {
            .subckt {
                if {$name ne ""} {
                    error "subcircuit [lindex $bare 1] opens inside $name"
                }
                set name [lindex $bare 1]
                dict set cells $name [list [lrange $bare 2 end] {}]
            }
            .ends {
                if {$name eq ""} {
                    error ".ends without .subckt"
                }
                set name ""
            }
            x* {
                if {[llength $bare] < 3} {
                    error "instance line without nodes: $line"
                }
                set instance [list [lindex $bare 0] [lrange $bare 1 end-1] [lindex $bare end]]
                if {$name eq ""} {
                    lappend top $instance
                } else {
                    lassign [dict get $cells $name] ports instances
                    dict set cells $name [list $ports [linsert $instances end $instance]]
                }
            }
        }
    }
    if {$name ne ""} {
        error "subcircuit $name has no .ends"
    }
    return [list $cells $top]
}

# Every instance of a cell in models, found through the subcircuits that
# the deck defines: {path model nodes inside}, where inside is the list of
# subcircuits that it sits in. Top-level nodes keep their names, inner ones
# get their instance path, as in v(xch.xcell1.ctp).
proc ::meas::netlist::leaves {lines models} {
    lassign [parse $lines] cells top
    set result {}
    foreach instance $top {
        Expand $cells $instance {} {} {} $models result
    }
    return $result
}

proc ::meas::netlist::Expand {cells instance prefix map inside models resultName} {
    upvar 1 $resultName result
    lassign $instance name nodes cell
    set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
    set named {}
    foreach node $nodes {
        if {$node eq "0" || $node eq "gnd!"} {
            lappend named 0
        } elseif {[dict exists $map $node]} {
            lappend named [dict get $map $node]
        } elseif {$prefix eq ""} {
            lappend named $node
        } else {
            lappend named $prefix.$node
        }
    }
    if {[lsearch -exact $models $cell] >= 0} {
        lappend result [list $path $cell $named $inside]
        return
    }
    if {![dict exists $cells $cell]} {
        return
    }
    lassign [dict get $cells $cell] ports instances
    if {[llength $ports] != [llength $named]} {
        error "$path has [llength $named] nodes, $cell has [llength $ports] ports"
    }
    set inner [dict create]
    foreach port $ports node $named {
        dict set inner $port $node
    }
    foreach child $instances {
        Expand $cells $child $path $inner [linsert $inside end $cell] $models result
    }
}
