# LC line group delay at least and most capacitance

source [file join [file dirname [file normalize [info script]]] post.tcl]

meas::post::run {
    set folder [meas::post::directory]
    set path [file join $folder lcline.raw]
    lassign [meas::post::sweep $path {h_lo h_hi} 20e9 40e9 0.25e9] frequencies vectors

    foreach name {h_lo h_hi} {
        set tau [meas::group_delay $frequencies [dict get $vectors $name]]
        set delay($name) [expr {1e12 * [meas::interpolate $frequencies $tau 30e9]}]
        set variation($name) [expr {1e12 * [meas::band_spread $frequencies $tau 20e9 40e9]}]
        meas::post::note [format "%s: %.3f ps at 30 GHz, %.3f ps over 20 to 40 GHz" \
            $name $delay($name) $variation($name)]
    }

    meas::post::figure section_delay_ps [expr {$delay(h_hi) / 3.0}]
    meas::post::figure line_range_ps [expr {$delay(h_hi) - $delay(h_lo)}]
    meas::post::figure line_var_lo_ps $variation(h_lo)
    meas::post::figure line_var_hi_ps $variation(h_hi)
}
