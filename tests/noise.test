# noise.tcl: noise figure from the input noise density, known answers

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
source [file join $::harness::meas noise.tcl]

# density whose power is factor times 4kTR of 100 ohm at celsius
proc density {factor celsius} {
    expr {sqrt($factor * 4.0 * 1.380649e-23 * ($celsius + 273.15) * 100.0)}
}

test noise-1.1 {twice the source noise reads 3.0103 dB, ten times 10 dB} -body {
    list [harness::near [meas::noise::figure_db [density 2.0 16.85] 16.85 100.0] 3.0103 1e-4] \
        [harness::near [meas::noise::figure_db [density 10.0 -40.0] -40.0 100.0] 10.0 1e-9]
} -result {ok ok}

test noise-1.2 {the source alone is 0 dB, a density twice as high 6.02 dB} -body {
    list [harness::near [meas::noise::figure_db [density 1.0 105.0] 105.0 100.0] 0.0 1e-9] \
        [harness::near [meas::noise::figure_db [expr {2.0 * [density 1.0 27.0]}] 27.0 100.0] 6.0206 1e-4]
} -result {ok ok}

test noise-1.3 {a zero density is an error} -body {
    meas::noise::figure_db 0.0 27.0 100.0
} -returnCodes error -match glob -result {*must be positive*}

proc noise_folder {name {codes {0 4}}} {
    set folder [harness::folder $name]
    set frequencies {29e9 30e9 31e9}
    foreach code $codes factor {10.0 100.0} {
        set value [density $factor 105.0]
        rawgen::write [file join $folder noise_c$code.raw] binary {Noise Spectral Density Curves} 0 \
            {frequency inoise_spectrum onoise_spectrum} [list $frequencies \
            [list [expr {0.5 * $value}] $value [expr {1.5 * $value}]] {1e-9 1e-9 1e-9}]
        rawgen::write [file join $folder noise_temp_c$code.raw] binary {Operating Point} 0 \
            {v(celsius)} [list {105.0}]
    }
    return $folder
}

test noise-2.1 {states 0 and 4 at 105 C read 10 and 20 dB} -body {
    lassign [harness::post noise.tcl [noise_folder noise]] code output errors
    list $code [harness::check_figures [harness::figures $output] {nf_state0_db 10.0 nf_state4_db 20.0} 1e-9] $errors
} -result {0 ok {}}

test noise-2.2 {state 4 missing: no figure, exit 1} -body {
    lassign [harness::post noise.tcl [noise_folder noise_missing {0}]] code output errors
    list $code [harness::figures $output] [string match *noise_c4.raw* $errors]
} -result {1 {} 1}

test noise-2.3 {temperature missing: no figure, exit 1} -body {
    set folder [noise_folder noise_temperature]
    file delete [file join $folder noise_temp_c0.raw]
    lassign [harness::post noise.tcl $folder] code output errors
    list $code [harness::figures $output] [string match *noise_temp_c0.raw* $errors]
} -result {1 {} 1}

cleanupTests
