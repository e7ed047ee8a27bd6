# Noise figure at 30 GHz from the input noise of the noise bench

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval ::meas::noise {
    variable boltzmann 1.380649e-23
}

# F = input noise density squared over the 100 ohm source's own 4kTR
proc ::meas::noise::figure_db {density celsius resistance} {
    variable boltzmann
    if {$density <= 0.0 || $resistance <= 0.0} {
        error "noise density and source resistance must be positive"
    }
    set kelvin [expr {$celsius + 273.15}]
    if {$kelvin <= 0.0} {
        error "temperature $celsius C is below absolute zero"
    }
    return [expr {10.0 * log10($density * $density / (4.0 * $boltzmann * $kelvin * $resistance))}]
}

proc ::meas::noise::main {} {
    set folder [::meas::post::directory]
    foreach code {0 4} {
        set path [file join $folder noise_c$code.raw]
        set plot [::meas::raw::plot $path [::meas::post::load $path] {frequency inoise_spectrum} real]
        set density [::meas::interpolate [::meas::raw::scale $plot] [::meas::raw::vector $plot inoise_spectrum] 30e9]
        set path [file join $folder noise_temp_c$code.raw]
        set celsius [lindex [::meas::raw::vector [::meas::raw::plot $path [::meas::post::load $path] v(celsius) real] v(celsius)] 0]
        ::meas::post::note [format "state %d: %.4g V/rtHz at the source, %.1f C" $code $density $celsius]
        ::meas::post::figure nf_state${code}_db [figure_db $density $celsius 100.0]
    }
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    ::meas::post::run ::meas::noise::main
}
