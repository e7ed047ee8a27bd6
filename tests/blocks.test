# lcline.tcl and gmrc.tcl on synthetic responses with known figures

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]

test lcline-1.1 {known delay, range, variation, gain spread and match} -body {
    set folder [harness::folder lcline]
    benchgen::lcline $folder
    lassign [harness::post lcline.tcl $folder] code output errors
    list $code [harness::check_figures [harness::figures $output] {
        section_delay_ps 3.8
        line_range_ps 5.4
        line_var_lo_ps 0.1975
        line_var_hi_ps 0.79
        gain_spread_db 1.2
        s11_max_db -12.0
    } 1e-4] [harness::stray $output] $errors
} -result {0 ok {} {}}

test lcline-2.1 {no raw file: no figure, exit 1} -body {
    lassign [harness::post lcline.tcl [harness::folder lcline_missing]] code output errors
    list $code [harness::figures $output] [string match *lcline_v0.raw* $errors]
} -result {1 {} 1}

test lcline-2.2 {last vtune step missing: no figure, exit 1} -body {
    set folder [harness::folder lcline_step]
    benchgen::lcline $folder
    file delete [file join $folder lcline_v6.raw]
    lassign [harness::post lcline.tcl $folder] code output errors
    list $code [harness::figures $output] [string match *lcline_v6.raw* $errors]
} -result {1 {} 1}

test lcline-2.3 {gain vector missing in one step: no figure, exit 1} -body {
    set folder [harness::folder lcline_vector]
    set frequencies [rawgen::grid 20e9 40e9 0.25e9]
    set response [rawgen::response $frequencies 6e-12 0.0 30e9 -1.0]
    benchgen::lcline $folder
    rawgen::write [file join $folder lcline_v3.raw] binary {AC Analysis} 1 \
        {frequency h gain s11} [list $frequencies $response $response $response]
    lassign [harness::post lcline.tcl $folder] code output errors
    list $code [harness::figures $output] [string match {*lcline_v3.raw*s11*} $errors]
} -result {1 {} 1}

test gmrc-1.1 {known hop delay, compression, variation and loss} -body {
    set folder [harness::folder gmrc]
    benchgen::gmrc $folder
    lassign [harness::post gmrc.tcl $folder] code output errors
    # the band ends use one-sided differences, so 20 and 40 GHz read the
    # delay at 20.125 and 39.875 GHz: 0.025 ps/GHz * 19.75 GHz, and the flat
    # 1.2 ps half step lands at 1.2 / 3.646875, 1.2 / 3.4 and 1.2 / 3.153125
    list $code [harness::check_figures [harness::figures $output] {
        hop_delay_ps 3.4
        hop_compression_ps 0.49375
        hop_delay_var_ps 0.49375
        hop_loss_db 2.0
        landing_20ghz 0.329049
        landing_30ghz 0.352941
        landing_40ghz 0.380575
    } 1e-4] [harness::stray $output] $errors
} -result {0 ok {} {}}

test gmrc-1.2 {expanding hop: variation positive, compression negative} -body {
    set folder [harness::folder gmrc_expanding]
    benchgen::gmrc $folder 0.02
    lassign [harness::post gmrc.tcl $folder] code output errors
    # 0.02 ps/GHz * 19.75 GHz; the hop is shortest at 20 GHz, so the half step lands furthest there
    list $code [harness::check_figures [harness::figures $output] {
        hop_delay_ps 3.4
        hop_compression_ps -0.395
        hop_delay_var_ps 0.395
        hop_loss_db 2.0
        landing_20ghz 0.374707
        landing_30ghz 0.352941
        landing_40ghz 0.333565
    } 1e-4] [harness::stray $output] $errors
} -result {0 ok {} {}}

test gmrc-2.1 {file cut short: no figure, exit 1} -body {
    set folder [harness::folder gmrc_cut]
    benchgen::gmrc $folder
    set path [file join $folder gmrc.raw]
    harness::truncated $path $path 0.9
    lassign [harness::post gmrc.tcl $folder] code output errors
    list $code [harness::figures $output] [string match *truncated* $errors]
} -result {1 {} 1}

test gmrc-2.2 {reference path zero: no figure, exit 1} -body {
    set folder [harness::folder gmrc_zero]
    set frequencies [rawgen::grid 20e9 40e9 0.25e9]
    set response [rawgen::response $frequencies 6e-12 0.0 30e9 -1.0]
    rawgen::write [file join $folder gmrc.raw] binary {AC Analysis} 1 \
        {frequency h_hop h_ref} [list $frequencies $response [lrepeat 81 {0.0 0.0}]]
    lassign [harness::post gmrc.tcl $folder] code output errors
    list $code [harness::figures $output] [string match *zero* $errors]
} -result {1 {} 1}

cleanupTests
