# Mid-setting delay over supply and temperature

source [file join [file dirname [file normalize [info script]]] post.tcl]

meas::post::run {
    set folder [meas::post::directory]

    # every point must be there, or a lost corner would drop out unseen
    set delays {}
    for {set point 0} {$point < 9} {incr point} {
        set path [file join $folder drift_p$point.raw]
        lassign [meas::post::sweep $path {s21} 29e9 31e9 0.25e9] frequencies vectors
        set tau [meas::group_delay $frequencies [dict get $vectors s21]]
        set delay [expr {1e12 * [meas::interpolate $frequencies $tau 30e9]}]
        meas::post::note [format "point %d: %.3f ps at 30 GHz" $point $delay]
        lappend delays $delay
    }

    meas::post::figure mid_delay_shift_ps [meas::spread $delays]
}
