# Timing constraints of ttd_ctrl
current_design ttd_ctrl

# upd is the update strobe of the beam-steering register bank, which runs at
# up to 100 MHz and holds upd high for half a cycle. The latch is therefore
# timed on a 10 ns period that closes 5 ns after it opens.
set clk_period 10.0
create_clock -name upd -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports upd]
set_clock_uncertainty -setup 0.2 [get_clocks upd]
set_clock_uncertainty -hold 0.05 [get_clocks upd]

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The register bank moves the code and the reset on the edge that closes the
# latch, so they must settle before upd opens it again and hold past the
# close. Outputs settle within 8 ns of the opening edge, long before the RF
# path needs them.
set code_inputs [get_ports {coarse[*] rst_n}]
set_input_delay -clock upd -clock_fall -max 3.0 $code_inputs
set_input_delay -clock upd -clock_fall -min 0.3 $code_inputs
set_output_delay -clock upd -max 2.0 [all_outputs]
set_output_delay -clock upd -min 0.0 [all_outputs]

set_max_fanout 8 [current_design]

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
