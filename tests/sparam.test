# sparam.tcl on a synthetic set of 45 settings with known figures

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]

set expected {
    delay_range_ps 9.22
    fine_range_ps 2.72
    overlap_ps -0.62
    delay_var_ps 0.9875
    delay_var_narrow_ps 0.5
    gain_spread_db 1.65
    s11_max_db -13.5
    s21_min_db -4.25
    s21_max_db -2.6
    half_position_min 0.605159
    half_position_max 0.888258
    phase_range_ps 9.22
    squint_deg 0.184832
}

# a complete set, and a copy of it to damage
proc fresh {name} {
    set folder [harness::folder $name]
    benchgen::sparam $folder
    return $folder
}

set complete [fresh sparam]

test sparam-1.1 {known figures from the complete set} -body {
    lassign [harness::post sparam.tcl $complete] code output errors
    list $code [harness::check_figures [harness::figures $output] $expected 1e-4] [harness::stray $output] $errors
} -result {0 ok {} {}}

test sparam-1.2 {a table row for every setting} -body {
    lassign [harness::post sparam.tcl $complete] code output
    set rows 0
    foreach line [split $output \n] {
        if {[regexp {^#\s+\d+\s+[0-9.]+\s+-?[0-9.]+\s+-?[0-9.]+\s+-?[0-9.]+\s+[0-9.]+\s+[0-9.]+$} $line]} {
            incr rows
        }
    }
    set rows
} -result 45

test sparam-1.3 {the run folder from SIGNOFF_DIR} -body {
    lassign [harness::post_env sparam.tcl $complete] code output
    list $code [harness::check_figures [harness::figures $output] $expected 1e-4]
} -result {0 ok}

test sparam-1.4 {delay range is state 4's even when state 3 reaches further} -body {
    set folder [harness::folder sparam_order]
    benchgen::sparam $folder {0.0 1.0 2.0 8.0 6.5}
    lassign [harness::post sparam.tcl $folder] code output
    list $code [harness::near [dict get [harness::figures $output] delay_range_ps] [expr {6.5 + 2.72}] 1e-4]
} -result {0 ok}

test sparam-1.5 {no setting reaches a 45 deg beam: every figure but the squint} -body {
    set folder [harness::folder sparam_short]
    benchgen::sparam $folder {0.0 0.5 1.0 1.5 2.0}
    lassign [harness::post sparam.tcl $folder] code output errors
    list $code [lsort [dict keys [harness::figures $output]]] [string match {*no setting reaches*} $output]
} -result {0 {delay_range_ps delay_var_narrow_ps delay_var_ps fine_range_ps gain_spread_db half_position_max half_position_min overlap_ps phase_range_ps s11_max_db s21_max_db s21_min_db} 1}

test sparam-1.6 {half positions picked in both orders} -body {
    set folder [harness::folder sparam_halves]
    benchgen::sparam $folder {0.0 2.0 2.5 3.0 6.5}
    lassign [harness::post sparam.tcl $folder] code output
    set figures [harness::figures $output]
    # (2.0 + 0.725 - 0.7) / 2.52 and (3.0 + 0.7375 - 3.22) / 3.96
    list $code [harness::near [dict get $figures half_position_max] [expr {2.025 / 2.52}] 1e-4] \
        [harness::near [dict get $figures half_position_min] [expr {0.5175 / 3.96}] 1e-4]
} -result {0 ok ok}

test sparam-2.1 {one setting missing: no figure, exit 1} -body {
    set folder [fresh sparam_missing]
    file delete [file join $folder sparam_c2_v5.raw]
    lassign [harness::post sparam.tcl $folder] code output errors
    list $code [harness::figures $output] [string match *sparam_c2_v5.raw* $errors]
} -result {1 {} 1}

test sparam-2.2 {one setting cut short: no figure, exit 1} -body {
    set folder [fresh sparam_cut]
    set path [file join $folder sparam_c0_v3.raw]
    harness::truncated $path $path 0.7
    lassign [harness::post sparam.tcl $folder] code output errors
    list $code [harness::figures $output] [string match *truncated* $errors]
} -result {1 {} 1}

test sparam-2.3 {one setting on a short grid: no figure, exit 1} -body {
    set folder [fresh sparam_grid]
    set frequencies [rawgen::grid 20e9 39.75e9 0.25e9]
    set response [rawgen::response $frequencies 25e-12 0.0 30e9 -3.0]
    rawgen::write [file join $folder sparam_c2_v8.raw] binary {AC Analysis} 1 \
        {frequency s21 s11} [list $frequencies $response $response]
    lassign [harness::post sparam.tcl $folder] code output errors
    list $code [harness::figures $output] [string match {*80 frequency points, expected 81*} $errors]
} -result {1 {} 1}

test sparam-2.4 {NaN in one setting: no figure, exit 1} -body {
    set folder [fresh sparam_nan]
    set frequencies [rawgen::grid 20e9 40e9 0.25e9]
    set response [rawgen::response $frequencies 25e-12 0.0 30e9 -3.0]
    lset response 80 {NaN NaN}
    rawgen::write [file join $folder sparam_c1_v0.raw] binary {AC Analysis} 1 \
        {frequency s21 s11} [list $frequencies $response $response]
    lassign [harness::post sparam.tcl $folder] code output errors
    list $code [harness::figures $output] [string match *NaN* $errors]
} -result {1 {} 1}

test sparam-2.5 {a setting without s21: no figure, exit 1} -body {
    set folder [fresh sparam_vector]
    set frequencies [rawgen::grid 20e9 40e9 0.25e9]
    set response [rawgen::response $frequencies 25e-12 0.0 30e9 -3.0]
    rawgen::write [file join $folder sparam_c0_v0.raw] binary {AC Analysis} 1 \
        {frequency s12 s11} [list $frequencies $response $response]
    lassign [harness::post sparam.tcl $folder] code output errors
    list $code [harness::figures $output] [string match *s21* $errors]
} -result {1 {} 1}

test sparam-2.6 {a run folder that does not exist} -body {
    lassign [harness::post sparam.tcl [file join $complete nowhere]] code output errors
    list $code [harness::figures $output] [string match {*does not exist*} $errors]
} -result {1 {} 1}

test sparam-2.7 {no run folder at all} -body {
    lassign [harness::Run [list env -u SIGNOFF_DIR [info nameofexecutable] \
        [file join $harness::meas sparam.tcl]]] code output errors
    list $code [harness::figures $output] [string match {*no run folder*} $errors]
} -result {1 {} 1}

cleanupTests
