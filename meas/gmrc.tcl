# Delay, compression, variation and loss of one Gm-RC hop

source [file join [file dirname [file normalize [info script]]] post.tcl]

meas::post::run {
    set folder [meas::post::directory]
    set path [file join $folder gmrc.raw]
    lassign [meas::post::sweep $path {h_hop h_ref h_half} 20e9 40e9 0.25e9] frequencies vectors

    # hop and half step, each against the direct path
    set hop {}
    set half {}
    foreach through [dict get $vectors h_hop] reference [dict get $vectors h_ref] split [dict get $vectors h_half] {
        lappend hop [meas::divide $through $reference]
        lappend half [meas::divide $split $reference]
    }
    set tau [meas::group_delay $frequencies $hop]
    set tau_half [meas::group_delay $frequencies $half]
    set loss {}
    foreach value $hop {
        lappend loss [expr {-[meas::db $value]}]
    }

    foreach frequency {20e9 30e9 40e9} {
        set delay($frequency) [expr {1e12 * [meas::interpolate $frequencies $tau $frequency]}]
        meas::post::note [format "hop at %g GHz: %.3f ps, %.3f dB loss" [expr {$frequency / 1e9}] \
            $delay($frequency) [meas::interpolate $frequencies $loss $frequency]]
    }

    # where the half step lands inside its hop
    foreach frequency {20e9 30e9 40e9} {
        set landing($frequency) [expr {[meas::interpolate $frequencies $tau_half $frequency] / \
            [meas::interpolate $frequencies $tau $frequency]}]
    }

    meas::post::figure hop_delay_ps $delay(30e9)
    meas::post::figure hop_compression_ps [expr {$delay(20e9) - $delay(40e9)}]
    meas::post::figure hop_delay_var_ps [expr {1e12 * [meas::band_spread $frequencies $tau 20e9 40e9]}]
    meas::post::figure hop_loss_db [meas::interpolate $frequencies $loss 30e9]
    meas::post::figure landing_20ghz $landing(20e9)
    meas::post::figure landing_30ghz $landing(30e9)
    meas::post::figure landing_40ghz $landing(40e9)
}
