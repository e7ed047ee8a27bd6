# LC line delay, gain and match over vtune

source [file join [file dirname [file normalize [info script]]] post.tcl]

meas::post::run {
    set folder [meas::post::directory]
    set steps {0 1 2 3 4 5 6}

    set gains {}
    set s11_peak {}
    foreach step $steps {
        set path [file join $folder lcline_v${step}.raw]
        lassign [meas::post::sweep $path {h g s11} 20e9 40e9 0.25e9] frequencies vectors

        set tau [meas::group_delay $frequencies [dict get $vectors h]]
        set delay($step) [expr {1e12 * [meas::interpolate $frequencies $tau 30e9]}]
        set variation($step) [expr {1e12 * [meas::band_spread $frequencies $tau 20e9 40e9]}]

        set gain_db {}
        foreach value [dict get $vectors g] {
            lappend gain_db [meas::db $value]
        }
        lappend gains [meas::interpolate $frequencies $gain_db 30e9]
        set match {}
        foreach value [dict get $vectors s11] {
            lappend match [meas::magnitude $value]
        }
        lappend s11_peak {*}$match
        meas::post::note [format "vtune step %d: %.3f ps at 30 GHz, %.3f ps over 20 to 40 GHz, gain %.2f dB, S11 %.2f dB at %.2f GHz" \
            $step $delay($step) $variation($step) [lindex $gains end] \
            [meas::db [list [meas::largest $match] 0.0]] [expr {1e-9 * [lindex $frequencies [meas::argmax $match]]}]]
    }
    set s11_max [meas::largest $s11_peak]
    if {$s11_max == 0.0} {
        error "S11 is zero everywhere"
    }

    set last [lindex $steps end]
    meas::post::figure section_delay_ps [expr {$delay($last) / 3.0}]
    meas::post::figure line_range_ps [expr {$delay($last) - $delay(0)}]
    meas::post::figure line_var_lo_ps $variation(0)
    meas::post::figure line_var_hi_ps $variation($last)
    meas::post::figure gain_spread_db [meas::spread $gains]
    meas::post::figure s11_max_db [expr {20.0 * log10($s11_max)}]
}
