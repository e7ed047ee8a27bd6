# Synthetic run folders for the post scripts, each with known figures

namespace eval ::benchgen {
    variable ps 1e-12
    # ps/GHz as s/Hz
    variable ps_per_ghz 1e-21
}

# sparam: 5 states by 9 vtune steps
#
# Relative delay at 30 GHz is the state's coarse step plus a fine part that
# climbs to the state's fine range in a scrambled vtune order, so the
# shortest state 0 setting is vtune step 3. Group delay runs linearly with
# frequency at +-0.02 ps/GHz, and at -0.05 ps/GHz at state 1 step 5. With
# the default coarse steps the figures are delay_range_ps 9.22 (state 4),
# fine_range_ps 2.72, overlap_ps -0.62 (states 2 and 3), delay_var_ps
# 0.9875 (the band ends read the slope at 20.125 and 39.875 GHz),
# delay_var_narrow_ps 0.5, gain_spread_db 1.65 and s11_max_db -13.5, S21
# from -4.25 to -2.6 dB. At vtune step 0 (a quarter of the fine range) the
# half states sit at 1.525/2.52 = 0.605159 and 3.5175/3.96 = 0.888258 of
# their hops, and the phase delay equals the group delay at 30 GHz, so
# phase_range_ps is 9.22. States 3 and 4 both reach the 8.84495 ps of a 45
# deg beam; the squint of 0.184832 deg is the extractor's own reading of
# that set, whose known answers are in squint.test.
proc ::benchgen::sparam {folder {coarse {0.0 1.5 2.5 6.0 6.5}}} {
    variable ps
    variable ps_per_ghz
    set frequencies [rawgen::grid 20e9 40e9 0.25e9]
    set order {2 1 3 0 4 6 5 7 8}
    set fine {2.8 2.9 2.88 2.95 2.72}
    foreach code {0 1 2 3 4} {
        foreach step {0 1 2 3 4 5 6 7 8} {
            set relative [expr {[lindex $coarse $code] + [lindex $fine $code] * [lindex $order $step] / 8.0}]
            set slope [expr {(($code + $step) % 2 ? -0.02 : 0.02)}]
            if {$code == 1 && $step == 5} {
                set slope -0.05
            }
            set gain [expr {-3.0 + 0.1 * $code - 0.05 * $step}]
            if {$code == 2 && $step == 4} {
                set gain -4.25
            }
            set match [expr {$code == 1 && $step == 2 ? -15.5 : -18.0}]
            set s21 [rawgen::response $frequencies [expr {(20.0 + $relative) * $ps}] \
                [expr {$slope * $ps_per_ghz}] 30e9 $gain -0.03e-9 0.7]
            set s11 [rawgen::response $frequencies [expr {50.0 * $ps}] 0.0 30e9 $match 0.2e-9 -0.4]
            set format [expr {$code % 2 ? "ascii" : "binary"}]
            rawgen::write [file join $folder sparam_c${code}_v${step}.raw] $format {AC Analysis} 1 \
                {frequency s21 s11} [list $frequencies $s21 $s11]
        }
    }
}

# drift: nine points, delay at 30 GHz of 30 ps plus each offset (ps)
proc ::benchgen::drift {folder offsets} {
    variable ps
    variable ps_per_ghz
    set frequencies [rawgen::grid 29e9 31e9 0.25e9]
    set point 0
    foreach offset $offsets {
        set s21 [rawgen::response $frequencies [expr {(30.0 + $offset) * $ps}] \
            [expr {0.03 * ($point - 4) * $ps_per_ghz}] 30e9 -2.0]
        set format [expr {$point % 2 ? "ascii" : "binary"}]
        rawgen::write [file join $folder drift_p$point.raw] $format {AC Analysis} 1 \
            {frequency s21} [list $frequencies $s21]
        incr point
    }
}

# lcline: seven vtune steps from 6.0 to 11.4 ps, expanding by 0.01 ps/GHz
# at the first and 0.04 ps/GHz at the last. The gain at 30 GHz is lowest at
# step 4 and highest at step 2, 1.2 dB apart. S11 is -13 dB at 40 GHz on
# every step but step 4, which reaches -12 dB at 20 GHz.
proc ::benchgen::lcline {folder} {
    variable ps
    variable ps_per_ghz
    set frequencies [rawgen::grid 20e9 40e9 0.25e9]
    set delays {6.0 6.2 6.8 8.0 9.6 10.8 11.4}
    set slopes {0.01 0.02 -0.02 0.03 0.02 0.03 0.04}
    set gains {-1.5 -1.1 -0.9 -1.7 -2.1 -1.9 -1.8}
    foreach step {0 1 2 3 4 5 6} delay $delays slope $slopes gain $gains {
        set h [rawgen::response $frequencies [expr {$delay * $ps}] [expr {$slope * $ps_per_ghz}] 30e9 -0.5 -0.02e-9]
        set g [rawgen::response $frequencies [expr {($delay + 30.0) * $ps}] 0.0 30e9 $gain -0.03e-9]
        if {$step == 4} {
            set s11 [rawgen::response $frequencies [expr {40.0 * $ps}] 0.0 30e9 -12.5 -0.05e-9 0.3]
        } else {
            set s11 [rawgen::response $frequencies [expr {40.0 * $ps}] 0.0 30e9 -14.0 0.1e-9 0.3]
        }
        set format [expr {$step % 2 ? "ascii" : "binary"}]
        rawgen::write [file join $folder lcline_v$step.raw] $format {AC Analysis} 1 \
            {frequency h g s11} [list $frequencies $h $g $s11]
    }
}

# gmrc: the reference path is 12 ps, the hop adds 3.4 ps with a slope of
# -0.025 ps/GHz unless given (ps/GHz), and loses 2 dB
proc ::benchgen::gmrc {folder {slope -0.025}} {
    variable ps
    variable ps_per_ghz
    set frequencies [rawgen::grid 20e9 40e9 0.25e9]
    set reference [rawgen::response $frequencies [expr {12.0 * $ps}] [expr {0.01 * $ps_per_ghz}] 30e9 -3.0 -0.05e-9 1.0]
    set hop [rawgen::response $frequencies [expr {3.4 * $ps}] [expr {$slope * $ps_per_ghz}] 30e9 -2.0]
    set half [rawgen::response $frequencies [expr {1.2 * $ps}] 0.0 30e9 -1.0]
    foreach name {through split} path [list $hop $half] {
        set $name {}
        foreach a $reference b $path {
            lassign $a ar ai
            lassign $b br bi
            lappend $name [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
        }
    }
    rawgen::write [file join $folder gmrc.raw] binary {AC Analysis} 1 \
        {frequency h_hop h_ref h_half} [list $frequencies $through $reference $split]
}

# p1db: one transient file per step, with the source EMF of the available
# power (dBm) behind 100 ohm and the output at the given gain (dB), plus a
# third harmonic and an offset that the DFT must reject
proc ::benchgen::p1db {folder powers gains {stop 0.6e-9}} {
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * 30e9}]
    set times [rawgen::uneven_times $stop 0.4e-12]
    set step 0
    foreach power $powers gain $gains {
        set source [expr {sqrt(8.0 * 100.0 * 1e-3 * pow(10.0, $power / 10.0))}]
        set output [expr {$source * pow(10.0, $gain / 20.0)}]
        set vsrc {}
        set vout {}
        foreach time $times {
            lappend vsrc [expr {$source * cos($omega * $time + 0.3)}]
            lappend vout [expr {$output * cos($omega * $time + 1.1) \
                + 0.15 * $output * cos(3.0 * $omega * $time) + 0.02}]
        }
        set format [expr {$step == 2 ? "ascii" : "binary"}]
        rawgen::write [file join $folder p1db_$step.raw] $format {Transient Analysis} 0 \
            {time vsrc vout} [list $times $vsrc $vout]
        incr step
    }
}
