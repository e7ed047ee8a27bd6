# Relative group delay and input match against frequency from a sparam run folder
#   tclsh scripts/plot_delay.tcl RUNDIR OUTDIR
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas rawfile.tcl]
source [file join $here .. meas signal.tcl]

lassign $argv run out
if {$run eq "" || $out eq ""} {
    puts stderr "usage: tclsh scripts/plot_delay.tcl RUNDIR OUTDIR"
    exit 2
}
file mkdir $out
set work [file join [pwd] build plots]
file mkdir $work

# delay of every setting
set reference {}
foreach code {0 1 2 3 4} {
    foreach index {0 1 2 3 4 5 6 7 8} {
        set plot [lindex [::meas::raw::read [file join $run sparam_c${code}_v${index}.raw]] 0]
        set frequency [::meas::raw::scale $plot]
        set s21 [::meas::raw::vector $plot s21]
        set s11 [::meas::raw::vector $plot s11]
        set delay($code,$index) [::meas::group_delay $frequency $s21]
        set match($code,$index) [lmap value $s11 {::meas::db $value}]
        set at30 [::meas::interpolate $frequency $delay($code,$index) 30e9]
        if {$code == 0 && ($reference eq "" || $at30 < $reference)} {
            set reference $at30
        }
    }
}

# data blocks, one per setting
set data [open [file join $work delay.dat] w]
foreach code {0 1 2 3 4} {
    foreach index {0 1 2 3 4 5 6 7 8} {
        foreach f $frequency d $delay($code,$index) m $match($code,$index) {
            puts $data [format "%.4f %.4f %.3f" [expr {$f / 1e9}] [expr {($d - $reference) * 1e12}] $m]
        }
        puts $data "\n"
    }
}
close $data

set script [open [file join $work delay.gp] w]
puts $script "set terminal pngcairo size 640,400 font ',10'
set datafile separator whitespace
set xlabel 'Frequency (GHz)'
set grid
set key off
set output '[file join $out delay_tt.png]'
set ylabel 'Relative group delay (ps)'
set title 'States 0 to 4, vtune 0 to 1.2 V in 0.15 V steps (extracted Gm-RC cell, tt)'
plot for \[block=0:44\] '[file join $work delay.dat]' index block using 1:2 with lines lc (block / 9 + 1)
set output '[file join $out s11_tt.png]'
set ylabel '|S11| (dB)'
set title 'Input match, every setting (extracted Gm-RC cell, tt)'
plot for \[block=0:44\] '[file join $work delay.dat]' index block using 1:3 with lines lc (block / 9 + 1)"
close $script
exec gnuplot [file join $work delay.gp]
puts "wrote [file join $out delay_tt.png] and [file join $out s11_tt.png]"
