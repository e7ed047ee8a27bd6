# ngspice raw files: ASCII and binary, real and complex, several plots, damage

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]

set ngspice [harness::ngspice_cases]
set work [harness::folder rawfile]

proc case {name} {
    file join $::ngspice $name
}

proc damaged {name} {
    file join $::work $name
}

proc flat {plot} {
    set result {}
    foreach column [dict get $plot data] {
        foreach value $column {
            lappend result {*}$value
        }
    }
    return $result
}

proc same {first second} {
    set worst 0.0
    foreach a $first b $second {
        set worst [expr {max($worst, abs($a - $b) / max(abs($a), abs($b), 1e-300))}]
    }
    expr {$worst < 1e-14 ? "ok" : "differ by $worst"}
}

# ngspice output
test rawfile-1.1 {ASCII and binary AC files from ngspice agree} -body {
    set ascii [lindex [meas::raw::read [case ac_ascii.raw]] 0]
    set binary [lindex [meas::raw::read [case ac_binary.raw]] 0]
    list [dict get $binary plotname] [dict get $binary complex] [dict get $binary points] \
        [dict get $binary variables] [llength [flat $binary]] [same [flat $ascii] [flat $binary]]
} -result {{AC Analysis} 1 81 {frequency h_rc h_line} 486 ok}

test rawfile-1.2 {ASCII and binary transient files from ngspice agree} -body {
    set ascii [lindex [meas::raw::read [case tran_ascii.raw]] 0]
    set binary [lindex [meas::raw::read [case tran_binary.raw]] 0]
    list [dict get $binary plotname] [dict get $binary complex] [dict get $binary variables] \
        [expr {[dict get $binary points] > 1000}] [same [flat $ascii] [flat $binary]]
} -result {{Transient Analysis} 0 {time v(rc_in) v(rc_out)} 1 ok}

test rawfile-1.3 {frequency scale and the first value of a complex vector} -body {
    set path [case ac_binary.raw]
    set plot [meas::raw::plot $path [meas::raw::read $path] {h_line} complex]
    set frequencies [meas::raw::scale $plot]
    lassign [lindex [meas::raw::vector $plot h_line] 0] re im
    set pi [expr {acos(-1.0)}]
    harness::near_all [list [lindex $frequencies 0] [lindex $frequencies end] [llength $frequencies] $re $im] \
        [list 20e9 40e9 81 [expr {cos(2 * $pi * 20e9 * 4e-12)}] [expr {-sin(2 * $pi * 20e9 * 4e-12)}]] 1e-6
} -result ok

test rawfile-1.4 {two plots in one file, each found by its vectors} -body {
    set path [case two_plots.raw]
    set plots [meas::raw::read $path]
    set ac [meas::raw::plot $path $plots {frequency ac1.h_line} complex]
    set tran [meas::raw::plot $path $plots {time v(tran1.v(rc_out))} real]
    list [llength $plots] [dict get $ac plotname] [dict get $ac points] \
        [dict get $tran plotname] [expr {[dict get $tran points] > 1000}]
} -result {2 {AC Analysis} 81 {Transient Analysis} 1}

test rawfile-1.5 {the same vectors in two plots are ambiguous} -body {
    set channel [open [case ac_binary.raw] rb]
    set data [read $channel]
    close $channel
    set path [damaged twice.raw]
    set channel [open $path wb]
    puts -nonewline $channel $data$data
    close $channel
    meas::raw::plot $path [meas::raw::read $path] {frequency h_rc} complex
} -returnCodes error -match glob -result {*2 plots hold*}

test rawfile-1.6 {a real plot where a complex one is needed} -body {
    set path [case tran_binary.raw]
    meas::raw::plot $path [meas::raw::read $path] {time v(rc_out)} complex
} -returnCodes error -match glob -result {*is real, expected complex*}

test rawfile-1.7 {a vector that is not there} -body {
    set path [case ac_ascii.raw]
    meas::raw::plot $path [meas::raw::read $path] {frequency s21} complex
} -returnCodes error -match glob -result {*no plot holds*s21*}

test rawfile-1.8 {a missing file} -body {
    meas::raw::read [damaged nothing.raw]
} -returnCodes error -match glob -result {*no such file*}

test rawfile-1.9 {an empty file} -body {
    close [open [damaged empty.raw] w]
    meas::raw::read [damaged empty.raw]
} -returnCodes error -match glob -result {*empty file*}

# cut short
test rawfile-2.1 {binary AC file cut to 60 percent} -body {
    meas::raw::read [harness::truncated [case ac_binary.raw] [damaged cut_ac.raw] 0.6]
} -returnCodes error -match glob -result {*truncated*}

test rawfile-2.2 {binary transient file cut to 90 percent} -body {
    meas::raw::read [harness::truncated [case tran_binary.raw] [damaged cut_tran.raw] 0.9]
} -returnCodes error -match glob -result {*truncated*}

test rawfile-2.3 {binary file one byte short} -body {
    set size [file size [case ac_binary.raw]]
    meas::raw::read [harness::truncated [case ac_binary.raw] [damaged short.raw] [expr {($size - 0.5) / $size}]]
} -returnCodes error -match glob -result {*truncated*}

test rawfile-2.4 {ASCII AC file cut to 60 percent} -body {
    meas::raw::read [harness::truncated [case ac_ascii.raw] [damaged cut_ascii.raw] 0.6]
} -returnCodes error -match glob -result {*truncated*}

test rawfile-2.5 {ASCII file cut inside its last number} -body {
    set size [file size [case ac_ascii.raw]]
    meas::raw::read [harness::truncated [case ac_ascii.raw] [damaged last.raw] [expr {($size - 1.5) / $size}]]
} -returnCodes error -match glob -result {*truncated*}

test rawfile-2.6 {file cut inside its header} -body {
    meas::raw::read [harness::truncated [case ac_binary.raw] [damaged header.raw] 0.03]
} -returnCodes error -match glob -result {*header ends*}

test rawfile-2.7 {two-plot file cut inside its second plot} -body {
    meas::raw::read [harness::truncated [case two_plots.raw] [damaged cut_two.raw] 0.8]
} -returnCodes error -match glob -result {*plot 2: truncated*}

# garbled
test rawfile-3.1 {misspelt header line} -body {
    meas::raw::read [harness::edited [case ac_binary.raw] [damaged key.raw] "No. Points:" "No. Pointz:"]
} -returnCodes error -match glob -result {*unexpected header line*}

test rawfile-3.2 {unknown flag} -body {
    meas::raw::read [harness::edited [case ac_ascii.raw] [damaged flag.raw] "Flags: complex" "Flags: compleks"]
} -returnCodes error -match glob -result {*unsupported flag*}

test rawfile-3.3 {more variables announced than listed} -body {
    meas::raw::read [harness::edited [case ac_binary.raw] [damaged count.raw] "No. Variables: 3" "No. Variables: 4"]
} -returnCodes error -match glob -result {*garbled variable line*}

test rawfile-3.4 {point count not a number} -body {
    meas::raw::read [harness::edited [case ac_binary.raw] [damaged points.raw] "No. Points: 81" "No. Points: 8l"]
} -returnCodes error -match glob -result {*bad No. Points*}

test rawfile-3.5 {more points announced than written} -body {
    meas::raw::read [harness::edited [case ac_binary.raw] [damaged more.raw] "No. Points: 81" "No. Points: 82"]
} -returnCodes error -match glob -result {*truncated*}

test rawfile-3.6 {fewer points announced than written, binary} -body {
    meas::raw::read [harness::edited [case ac_binary.raw] [damaged fewer.raw] "No. Points: 81" "No. Points: 80"]
} -returnCodes error -match glob -result {*expected Title:*}

test rawfile-3.7 {fewer points announced than written, ASCII} -body {
    meas::raw::read [harness::edited [case ac_ascii.raw] [damaged fewer_ascii.raw] "No. Points: 81" "No. Points: 80"]
} -returnCodes error -match glob -result {*data after the last of 80 points*}

test rawfile-3.8 {no Title line} -body {
    meas::raw::read [harness::edited [case ac_ascii.raw] [damaged title.raw] "Title:" "Titel:"]
} -returnCodes error -match glob -result {*expected Title:*}

test rawfile-3.9 {no data marker} -body {
    meas::raw::read [harness::edited [case ac_ascii.raw] [damaged marker.raw] "Values:" "Valuez:"]
} -returnCodes error -match glob -result {*expected Values: or Binary:*}

test rawfile-3.10 {garbled number in ASCII data} -body {
    meas::raw::read [harness::edited [case ac_ascii.raw] [damaged number.raw] "e+10," "x+10,"]
} -returnCodes error -match glob -result {*bad value*}

test rawfile-3.11 {point index out of order in ASCII data} -body {
    meas::raw::read [harness::edited [case ac_ascii.raw] [damaged index.raw] "\n 5\t" "\n 6\t"]
} -returnCodes error -match glob -result {*expected point 5*}

test rawfile-3.12 {NaN in ASCII data} -body {
    meas::raw::read [harness::edited [case tran_ascii.raw] [damaged nan.raw] "\t0.000000000000000e+00\n" "\tnan\n"]
} -returnCodes error -match glob -result {*bad value 'nan'*}

test rawfile-3.13 {NaN in binary data} -body {
    set path [damaged nan.raw]
    rawgen::write $path binary {AC Analysis} 1 {frequency s21} [list {20e9 30e9 40e9} {{1.0 0.0} {NaN 0.0} {1.0 0.0}}]
    meas::raw::read $path
} -returnCodes error -match glob -result {*value NaN at point 1*}

test rawfile-3.14 {header line given twice} -body {
    meas::raw::read [harness::edited [case ac_ascii.raw] [damaged twice_header.raw] "Flags: complex\n" "Flags: complex\nFlags: complex\n"]
} -returnCodes error -match glob -result {*appears twice*}

test rawfile-3.15 {trailing bytes after the data} -body {
    set path [damaged trailing.raw]
    file copy -force [case ac_binary.raw] $path
    set channel [open $path ab]
    puts -nonewline $channel "\x01\x02\x03"
    close $channel
    meas::raw::read $path
} -returnCodes error -match glob -result {*plot 2: expected Title:*}

# written by the test generator
test rawfile-4.1 {generated ASCII and binary files read back the same} -body {
    set columns [list {1e9 2e9 3e9} {{0.5 -0.25} {1.0 2.0} {-3.0 1e-3}}]
    rawgen::write [damaged generated_ascii.raw] ascii {AC Analysis} 1 {frequency s21} $columns
    rawgen::write [damaged generated_binary.raw] binary {AC Analysis} 1 {frequency s21} $columns
    set result {}
    foreach name {generated_ascii.raw generated_binary.raw} {
        set plot [lindex [meas::raw::read [damaged $name]] 0]
        lappend result [meas::raw::scale $plot] [meas::raw::vector $plot s21]
    }
    set result
} -result {{1000000000.0 2000000000.0 3000000000.0} {{0.5 -0.25} {1.0 2.0} {-3.0 0.001}} {1000000000.0 2000000000.0 3000000000.0} {{0.5 -0.25} {1.0 2.0} {-3.0 0.001}}}

cleanupTests
