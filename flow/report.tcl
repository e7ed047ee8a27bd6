# Worst slack of the routed ttd_ctrl at one corner, on its own extraction
set corner $::env(REPORT_CORNER)
set rc_factor $::env(REPORT_RC_FACTOR)

read_liberty $::env(REPORT_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(REPORT_SDC)
source $::env(PLATFORM_DIR)/setRC.tcl

# Parasitics. The rules hold one nominal model, so it is scaled by 11% up
# for the slow corner and down for the fast one.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $rc_factor -cc_factor $rc_factor -gndc_factor $rc_factor
write_spef $::env(REPORT_DIR)/$corner.spef
read_spef $::env(REPORT_DIR)/$corner.spef
set_propagated_clock [all_clocks]

# Every endpoint must be constrained, or a slack could come from a path
# that is not timed at all.
if {![check_setup -verbose]} {
    puts "corner $corner: check_setup found unconstrained or unclocked paths"
    exit 1
}

report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "corner $corner setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "corner $corner hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
