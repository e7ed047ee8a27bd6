# Channel S-parameters over coarse state and vtune

source [file join [file dirname [file normalize [info script]]] post.tcl]
source [file join [file dirname [file normalize [info script]]] squint.tcl]

meas::post::run {
    set folder [meas::post::directory]
    set codes {0 1 2 3 4}
    set steps {0 1 2 3 4 5 6 7 8}

    # every setting
    set s11_peak {}
    foreach code $codes {
        foreach step $steps {
            set path [file join $folder sparam_c${code}_v${step}.raw]
            lassign [meas::post::sweep $path {s21 s11} 20e9 40e9 0.25e9] frequencies vectors
            set s21 [dict get $vectors s21]
            set response($code,$step) $s21
            set tau [meas::group_delay $frequencies $s21]
            set delay($code,$step) [expr {1e12 * [meas::interpolate $frequencies $tau 30e9]}]
            set variation($code,$step) [expr {1e12 * [meas::band_spread $frequencies $tau 20e9 40e9]}]
            set narrow($code,$step) [expr {1e12 * [meas::band_spread $frequencies $tau 25e9 35e9]}]
            set gain_db {}
            foreach value $s21 {
                lappend gain_db [meas::db $value]
            }
            set gain($code,$step) [meas::interpolate $frequencies $gain_db 30e9]
            foreach value [dict get $vectors s11] {
                lappend s11_peak [meas::magnitude $value]
            }
        }
    }

    # relative delay against the shortest code 0 setting
    set reference_delays {}
    foreach step $steps {
        lappend reference_delays $delay(0,$step)
    }
    set reference_step [lindex $steps [meas::argmin $reference_delays]]
    set reference $delay(0,$reference_step)
    foreach code $codes {
        foreach step $steps {
            set relative($code,$step) [expr {$delay($code,$step) - $reference}]
        }
    }

    # phase delay against the reference, and the squint of a 45 deg beam
    set target [meas::array::target]
    set squints {}
    foreach code $codes {
        set curves {}
        foreach step $steps {
            set curve [meas::array::phase_delay $frequencies $response($code,$step) \
                $response(0,$reference_step) 30e9 [expr {1e-12 * $relative($code,$step)}]]
            set phase_delay($code,$step) [expr {1e12 * [meas::interpolate $frequencies $curve 30e9]}]
            lappend curves $curve
        }
        foreach curve [meas::array::steered $frequencies $curves 30e9 $target] {
            lappend squints [meas::array::squint $frequencies $curve 30e9]
        }
    }

    # range, fine range and overlap
    set coarse {}
    foreach code {4} {
        foreach step $steps {
            lappend coarse $relative($code,$step)
        }
    }
    set fine {}
    foreach code $codes {
        set row {}
        foreach step $steps {
            lappend row $relative($code,$step)
        }
        lappend fine [meas::spread $row]
        set latest($code) [meas::largest $row]
        set earliest($code) [meas::smallest $row]
    }
    set overlap {}
    foreach code {0 1 2 3} {
        lappend overlap [expr {$latest($code) - $earliest([expr {$code + 1}])}]
    }

    # each half state's place inside its hop, at vtune 0
    set positions {}
    foreach half {1 3} {
        set below $relative([expr {$half - 1}],0)
        set above $relative([expr {$half + 1}],0)
        lappend positions [expr {($relative($half,0) - $below) / ($above - $below)}]
    }

    # flatness and gain
    set variations {}
    set narrows {}
    set gains {}
    foreach code $codes {
        foreach step $steps {
            lappend variations $variation($code,$step)
            lappend narrows $narrow($code,$step)
            lappend gains $gain($code,$step)
        }
    }
    set s11_max [meas::largest $s11_peak]
    if {$s11_max == 0.0} {
        error "S11 is zero everywhere"
    }

    meas::post::note [format "reference: state 0 at vtune %.2f V, %.3f ps at 30 GHz" \
        [expr {0.15 * $reference_step}] $reference]
    meas::post::note [format "%5s %6s %12s %9s %9s %8s %11s" state vtune relative_ps phase_ps gain_db var_ps narrow_ps]
    foreach code $codes {
        foreach step $steps {
            meas::post::note [format "%5d %6.2f %12.3f %9.3f %9.3f %8.3f %11.3f" $code [expr {0.15 * $step}] \
                $relative($code,$step) $phase_delay($code,$step) $gain($code,$step) \
                $variation($code,$step) $narrow($code,$step)]
        }
    }

    meas::post::figure delay_range_ps [meas::largest $coarse]
    meas::post::figure fine_range_ps [meas::smallest $fine]
    meas::post::figure overlap_ps [meas::smallest $overlap]
    meas::post::figure delay_var_ps [meas::largest $variations]
    meas::post::figure delay_var_narrow_ps [meas::largest $narrows]
    meas::post::figure gain_spread_db [meas::spread $gains]
    meas::post::figure s11_max_db [expr {20.0 * log10($s11_max)}]
    meas::post::figure s21_min_db [meas::smallest $gains]
    meas::post::figure s21_max_db [meas::largest $gains]
    meas::post::figure half_position_min [meas::smallest $positions]
    meas::post::figure half_position_max [meas::largest $positions]
    meas::post::figure phase_range_ps [meas::largest [lmap key [array names phase_delay] {set phase_delay($key)}]]

    # The squint exists only where a setting steers the beam to 45 deg.
    if {[llength $squints] > 0} {
        meas::post::figure squint_deg [meas::largest $squints]
    } else {
        meas::post::note [format "no setting reaches a relative phase delay of %.3f ps at 30 GHz, so the squint is not measured" \
            [expr {1e12 * $target}]]
    }
}
