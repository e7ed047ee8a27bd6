Raw-file cases: RC low-pass and a matched 4 ps line

* RC low-pass, 5 ps time constant
vrc rc_in 0 dc 0 ac 1 sin(0 1 30g)
rrc rc_in rc_out 50
crc rc_out 0 100f

* matched 4 ps line
vline source 0 dc 0 ac 2
rline source line_in 50
tline line_in 0 line_out 0 z0=50 td=4p
rload line_out 0 50

.control
set num_threads=1
ac lin 81 20g 40g
let h_rc = v(rc_out)/v(rc_in)
let h_line = v(line_out)/v(line_in)
write ac_binary.raw frequency h_rc h_line
set filetype=ascii
write ac_ascii.raw frequency h_rc h_line
tran 0.5p 1n
write tran_ascii.raw v(rc_in) v(rc_out)
set filetype=binary
write tran_binary.raw v(rc_in) v(rc_out)
write two_plots.raw ac1.h_line tran1.v(rc_out)
.endc
.end
